from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rumpa import spice
from rumpa.equations.stages import NODES, SWITCHES, precharge
from rumpa.errors import RumpaError

# A switch law whose current at zero bias is eps / (2 r); with eps at 10 uV it is an ideal
# switch of resistance r to within a few nanoamperes, and its smooth corner keeps Newton steps small.
SWITCH_EPS = 10e-6


@dataclass(frozen=True)
class Solve:
    """Steady state of the four-stage ladder with ideal switches of equal resistance."""

    vpeak: float
    storage: float
    switch: float
    current: float
    levels: dict
    peak: float
    moment: float
    slope: float
    duty: float
    time: np.ndarray = field(compare=False, repr=False)
    waves: dict = field(compare=False, repr=False)

    @property
    def drop(self):
        """Conduction energy over forward charge of the lowest switch, V."""
        return self.switch * self.moment

    def voltage(self, node):
        """A node's waveform over the window, V above VSS."""
        if node == "vss":
            return np.zeros_like(self.time)
        if node == "vst":
            return np.full_like(self.time, self.storage)
        return self.waves[node]

    def across(self, switch):
        """Anode less cathode voltage of one switch of SWITCHES over the window; negative in reverse."""
        anode, cathode = SWITCHES[switch]
        return self.voltage(anode) - self.voltage(cathode)


def solve(vpeak, storage, switch, folder, source=250.0, capacitance=100e-6, period=10e-3, settle=60, window=10):
    """Run the ideal-switch ladder in ngspice to steady state and read the lowest switch's current
    and every node's waveform over the window.

    The ladder starts from the equal-step levels, and the run fails if its measured levels stray more
    than 2 mV from them, since the benches pre-charge to the same levels."""
    if not (vpeak > 0 and storage > 0 and switch > 0):
        raise RumpaError(f"the ladder solve needs a positive peak, storage and switch resistance, "
                         f"not {vpeak}, {storage}, {switch}")
    folder = Path(folder)
    spice.run(folder, "ladder", deck(vpeak, storage, switch, source, capacitance, period, settle, window))
    data = folder / "ladder.txt"
    if not data.is_file():
        raise RumpaError(f"{folder}: the ladder solve wrote no waveforms; see ladder.log")

    # waveforms over the window
    columns = np.loadtxt(data, skiprows=1)
    time, current = columns[:, 0], columns[:, 1]
    levels = dict(zip(NODES + ("in",), columns[:, 2:3 + len(NODES)].T))
    start = settle * period
    inside = time >= start
    time, current = time[inside], current[inside]
    span = time[-1] - time[0]
    forward = np.maximum(current, 0)
    charge = np.trapezoid(forward, time)
    if charge <= 0 or span < 0.99 * window * period:
        raise RumpaError(f"{folder}: the ladder solve carried no forward current over its window")

    # turn-off slope of the forward voltage, between 30% and 5% of the peak on each falling edge
    slopes = []
    for high_time, low_time in zip(falling_crossings(time, forward, 0.3 * forward.max()),
                                   falling_crossings(time, forward, 0.05 * forward.max())):
        if low_time > high_time:
            slopes.append(switch * 0.25 * forward.max() / (low_time - high_time))
    mean_levels = {node: float(np.trapezoid(levels[node][inside], time) / span) for node in NODES}
    expected = precharge(storage)
    for node, level in mean_levels.items():
        if abs(level - expected[node]) > 2e-3:
            raise RumpaError(f"{folder}: node {node} settled at {level:.4f} V, not the {expected[node]:.4f} V of the "
                             "equal-step pre-charge")

    return Solve(
        vpeak=vpeak, storage=storage, switch=switch,
        current=float(np.trapezoid(current, time) / span),
        levels=mean_levels,
        peak=float(forward.max()),
        moment=float(np.trapezoid(forward * forward, time) / charge),
        slope=float(np.median(slopes)) if slopes else float("nan"),
        duty=float(np.trapezoid((forward > 0.01 * forward.max()).astype(float), time) / span),
        time=time,
        waves={node: values[inside] for node, values in levels.items()},
    )


def falling_crossings(time, wave, level):
    """Times at which a waveform falls through a level, interpolated."""
    above = wave >= level
    index = np.flatnonzero(above[:-1] & ~above[1:])
    share = (wave[index] - level) / (wave[index] - wave[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def deck(vpeak, storage, switch, source, capacitance, period, settle, window):
    levels = precharge(storage)
    law = "i={{(v({a},{k})+sqrt(v({a},{k})*v({a},{k})+{eps}*{eps}))/(2*{r})}}"
    lines = [
        "* ideal-switch ladder",
        f"vstore vst 0 {storage}",
        "vvss vss 0 0",
        f"vsrc in0 ref sin(0 {vpeak} {1 / period})",
        f"rsrc in0 in {source}",
        f"cx1p in x1p {capacitance} ic={levels['ref'] - levels['x1p']}",
        f"cx2p x1p x2p {capacitance} ic={levels['x1p'] - levels['x2p']}",
        f"cy1p ref y1p {capacitance} ic={levels['ref'] - levels['y1p']}",
        f"cy2p y1p vst {capacitance} ic={levels['y1p'] - storage}",
        f"cx1n in x1n {capacitance} ic={levels['ref'] - levels['x1n']}",
        f"cx2n x1n x2n {capacitance} ic={levels['x1n'] - levels['x2n']}",
        f"cy1n ref y1n {capacitance} ic={levels['ref'] - levels['y1n']}",
        f"cy2n y1n 0 {capacitance} ic={levels['y1n']}",
        f".ic v(ref)={levels['ref']} v(x2n)={levels['x2n']}",
    ]
    for name, (anode, cathode) in SWITCHES.items():
        lines.append(f"bs{name} {anode} {cathode} " + law.format(a=anode, k=cathode, eps=SWITCH_EPS, r=switch))
    lines += [
        ".save all @bs4n[i]",
        ".option method=gear",
        f".tran {period / 200} {(settle + window) * period} uic",
        ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
        "let lowest = @bs4n[i]",
        "wrdata ladder.txt lowest " + " ".join(f"v({node})" for node in NODES + ("in",)),
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


class Ladder:
    """Solves of the ideal-switch ladder at one operating point, each switch resistance run once."""

    def __init__(self, vpeak, storage, work, source, capacitance, period):
        self.vpeak, self.storage, self.work = vpeak, storage, Path(work)
        self.source, self.capacitance, self.period = source, capacitance, period
        self.solves = {}

    def solve(self, switch):
        switch = round(switch, 3)
        if switch not in self.solves:
            self.solves[switch] = solve(self.vpeak, self.storage, switch, self.work / f"solve_{switch:.3f}",
                                        source=self.source, capacitance=self.capacitance, period=self.period)
        return self.solves[switch]
