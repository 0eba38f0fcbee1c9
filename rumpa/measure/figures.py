import math
from dataclasses import dataclass

import numpy as np

from rumpa.errors import RumpaError
from rumpa.measure.bench import END_TOLERANCE, read_lines, span
from rumpa.measure.devices import device_terminals, greatest_voltage, netlist_files
from rumpa.measure.raw import read
from rumpa.measure.waveform import cut, forward, integral, mean

# Two windows of a run still settling with time constant tau differ by the remaining error times
# (1 - a) / a, with a = exp(-window / tau), so the spread limit tightens for shorter windows to hold the
# remaining error to what 1% allows at 40 cycles (DR-25). The slowest storage charge of the pump's
# steady bench fell with tau = 42 cycles.
AGREEMENT_PCT = 1.0
AGREEMENT_WINDOW = 40
SETTLING_CYCLES = 42

# a phase edge counts once it has crossed both levels, which keeps slow edges from counting twice
LOW = 0.3
HIGH = 0.7

# gate on above half supply
GATE_ON = 0.5

VSS = "0"

# well junctions as (name, p side, n side)
# The extracted netlist has no well diodes, so each junction's bias comes from its node voltages.
JUNCTIONS = (
    ("d4n_pwell", VSS, "xdut.xd4n.xswitch.w"),
    ("d4n_dnw", VSS, "xdut.xd4n.xswitch.w"),
    ("d3n_pwell", "x2n", "xdut.xd3n.xswitch.w"),
    ("d3n_dnw", VSS, "xdut.xd3n.xswitch.w"),
    ("d2n_pwell", "y1n", "xdut.xd2n.w"),
    ("d2n_dnw", VSS, "xdut.xd2n.w"),
    ("d1n_pwell", "x1n", "xdut.xd1n.w"),
    ("d1n_dnw", VSS, "xdut.xd1n.w"),
    ("d1p_pwell", "ref", "xdut.xd1p.w"),
    ("d1p_dnw", VSS, "xdut.xd1p.w"),
    ("d2p_dnw", VSS, "y1p"),
    ("d3p_dnw", VSS, "x2p"),
    ("d4p_dnw", VSS, "vst"),
)


def conduction(directory, bench):
    """Forward drop and reverse share of each pass device and the worst of them, over both windows."""
    path = directory / "conduction.raw"
    return switching(path, read(path, ["istore"]), bench)


def switching(path, waves, bench):
    """The conduction figures of one run's vectors."""
    names = devices(path, waves)
    storage, spread = storage_charge(path, waves, bench)
    start, _, end = span(path, waves["time"], bench)

    # each device
    drops = {}
    reverses = {}
    for name in names:
        time, (current, voltage) = cut(waves["time"], [waves[f"i_{name}"], waves[f"vf_{name}"]], start, end)
        charge, energy = forward(time, current, voltage)
        if charge <= 0:
            raise RumpaError(f"{path}: device {name} carries no forward charge over the windows, so it has no drop")
        reverse, _ = forward(time, -current, voltage)
        drops[name] = 1000 * energy / charge
        reverses[name] = 100 * reverse / charge

    # each device, then the worst
    figures = {}
    for name in names:
        figures[f"drop_mv_{name}"] = drops[name]
        figures[f"reverse_pct_{name}"] = reverses[name]
    figures["drop_mv"] = max(drops.values())
    figures["reverse_pct"] = max(reverses.values())
    figures["storage_nc_per_cycle"] = storage
    figures["window_agreement_pct"] = spread
    if "phase" in waves:
        figures["irregular_cycles"] = irregular_cycles(waves["time"], waves["phase"], start, end, bench.period)
    if "phase_t" in waves:
        phases = (waves["phase"], waves["phase_t"])
        figures["driven_cycles"] = driven_cycles(waves["time"], phases, start, end, bench.period)
    return figures


def irregular_cycles(time, phase, start, end, period):
    """Cycles in which the phase signal (a share of its supply) does not turn on exactly once."""
    counts = turn_on_counts(time, phase, start, end, period)
    return int(np.count_nonzero(counts != 1))


def driven_cycles(time, phases, start, end, period):
    """Cycles in which any of the phase signals turns on, which drives that phase's slaves."""
    counts = sum(turn_on_counts(time, phase, start, end, period) for phase in phases)
    return int(np.count_nonzero(counts))


def turn_on_counts(time, phase, start, end, period):
    """Turn-ons of a phase signal in each whole cycle between start and end."""
    turn_ons = []
    level = phase[0] > HIGH
    for moment, value in zip(time, phase):
        if level and value < LOW:
            level = False
        elif not level and value > HIGH:
            level = True
            turn_ons.append(moment)

    cycles = int(round((end - start) / period))
    return np.histogram(turn_ons, bins=cycles, range=(start, start + cycles * period))[0]


def steady(directory, bench):
    """The pump's steady-state figures, as the conduction bench gives them for each of its switches, and
    the efficiency: mean power into the held storage, with the control paid from it, over mean power
    that the same source gives its matched load, over both windows, which must agree."""
    path = directory / "steady.raw"
    waves = read(path, ["istore", "pharvest", "pmatched"])
    figures = switching(path, waves, bench)
    start, middle, end = span(path, waves["time"], bench)

    # each window, then both
    efficiencies = []
    for low, high in ((start, middle), (middle, end), (start, end)):
        matched = mean(waves["time"], waves["pmatched"], low, high)
        if matched <= 0:
            raise RumpaError(f"{path}: the matched load takes {matched:.6g} W, so the efficiency has no reference")
        efficiencies.append(100 * mean(waves["time"], waves["pharvest"], low, high) / matched)
    spread = agreement(path, "efficiency", "%", *efficiencies[:2], bench.window)
    figures["efficiency_pct"] = efficiencies[2]
    figures["window_agreement_pct"] = max(figures["window_agreement_pct"], spread)
    return figures


def phases(directory, bench):
    """Cycles in which a phase turns on and cycles without exactly one phase-b turn-on, over both windows
    of the steady bench's run; counts need no steady state, so the run's agreement is not judged."""
    path = directory / "steady.raw"
    waves = read(path, ["phase", "phase_t"])
    start, _, end = span(path, waves["time"], bench)
    time = waves["time"]
    return {
        "driven_cycles": driven_cycles(time, (waves["phase"], waves["phase_t"]), start, end, bench.period),
        "irregular_cycles": irregular_cycles(time, waves["phase"], start, end, bench.period),
    }


def coldstart(directory, bench):
    """The storage voltage at the run's end in V, the application time in s at which the storage first
    reached the level where it did, and the greatest forward bias of each well junction over the run in
    mV and the greatest of them. The run ends at the window's end or once the storage passes the level."""
    path = directory / "coldstart.raw"
    nodes = [node for _, *sides in JUNCTIONS for node in sides if node != VSS]
    waves = read(path, list(dict.fromkeys(nodes)))
    waves[VSS] = np.zeros_like(waves["time"])

    # storage level and start time
    time, storage = waves["time"], waves["vst"]
    end = bench.cycles * bench.period
    reached = np.flatnonzero(storage >= bench.level)
    start = crossing(time, storage, reached[0], bench.level) if len(reached) else None
    if start is None and time[-1] < end * (1 - END_TOLERANCE):
        raise RumpaError(
            f"{path}: the run ends at {time[-1]:.6g} s, before the window ends at {end:.6g} s "
            f"({bench.cycles:g} cycles of {bench.period:g} s), with the storage short of {bench.level:g} V"
        )
    figures = {"vstore_v": float(np.interp(min(end, time[-1]), time, storage))}
    if start is not None and start <= end:
        figures["start_s"] = bench.scale * start

    # each junction, then the worst
    wells = {}
    for name, anode, cathode in JUNCTIONS:
        wells[f"well_forward_mv_{name}"] = 1000 * float(np.max(waves[anode] - waves[cathode]))
    wells["well_forward_mv"] = max(wells.values())
    return figures | wells


def wake(directory, bench):
    """Whether the storage passed the level within the window, the cycles it took where it did, the
    greatest voltage across any device and the greatest well forward bias over the run, and each
    position's reverse charge over the run as a share of its forward charge."""
    path = directory / "wake.raw"
    names = [node for _, *sides in JUNCTIONS for node in sides if node != VSS]
    waves = read(path, list(dict.fromkeys(names + ["vst"])))
    waves[VSS] = np.zeros_like(waves["time"])
    time, storage = waves["time"], waves["vst"]

    # cycles to the level
    end = bench.cycles * bench.period
    reached = np.flatnonzero(storage >= bench.level)
    passed = crossing(time, storage, reached[0], bench.level) if len(reached) else None
    if passed is not None and passed > end:
        passed = None
    if passed is None and time[-1] < end * (1 - END_TOLERANCE):
        raise RumpaError(
            f"{path}: the run ends at {time[-1]:.6g} s, before the window ends at {end:.6g} s "
            f"({bench.cycles:g} cycles of {bench.period:g} s), with the storage short of {bench.level:g} V"
        )
    figures = {"level_passed": int(passed is not None), "vstore_v": float(storage[-1])}
    if passed is not None:
        figures["cycles_to_level"] = passed / bench.period

    # each position, then the worst
    reverses = {}
    for name in devices(path, waves):
        charge, _ = forward(time, waves[f"i_{name}"], waves[f"vf_{name}"])
        if charge <= 0:
            raise RumpaError(f"{path}: device {name} carries no forward charge over the run")
        reverse, _ = forward(time, -waves[f"i_{name}"], waves[f"vf_{name}"])
        reverses[f"reverse_pct_{name}"] = 100 * reverse / charge
    figures |= reverses
    figures["reverse_pct"] = max(reverses.values())

    # devices and wells
    terminals = device_terminals(netlist_files(directory), "xdut")
    figures["device_max_v"], _ = greatest_voltage(terminals, waves, path)
    wells = {f"well_forward_mv_{name}": 1000 * float(np.max(waves[p] - waves[n])) for name, p, n in JUNCTIONS}
    figures["well_forward_mv"] = max(wells.values())
    return figures


# the storage must stay this close to its final level over both windows
SETTLED_V = 1e-3


def clamp(directory, bench):
    """The greatest storage voltage and the greatest voltage across any device over the run, and each
    position's reverse charge over both windows as a share of its forward charge, with the storage
    released into the clamp. The storage must lie within SETTLED_V of its final level over both windows."""
    path = directory / "clamp.raw"
    waves = read(path, ["vst"])
    start, _, end = span(path, waves["time"], bench)
    time, storage = waves["time"], waves["vst"]

    # settled at the knee
    _, (held,) = cut(time, [storage], start, end)
    final = float(held[-1])
    drift = float(np.max(np.abs(held - final)))
    if drift > SETTLED_V:
        raise RumpaError(f"{path}: the storage moves {1000 * drift:.3g} mV from its final {final:.6g} V over both "
                         f"windows, more than {1000 * SETTLED_V:g} mV; the bench has not settled")
    figures = {"vstore_final_v": final, "vstore_max_v": float(np.max(storage))}

    # each position over both windows, then the worst
    reverses = {}
    for name in devices(path, waves):
        window_time, (current, voltage) = cut(time, [waves[f"i_{name}"], waves[f"vf_{name}"]], start, end)
        charge, _ = forward(window_time, current, voltage)
        if charge <= 0:
            raise RumpaError(f"{path}: device {name} carries no forward charge over the windows")
        reverse, _ = forward(window_time, -current, voltage)
        reverses[f"reverse_pct_{name}"] = 100 * reverse / charge
    figures |= reverses
    figures["reverse_pct"] = max(reverses.values())

    # devices
    terminals = device_terminals(netlist_files(directory), "xdut")
    figures["device_max_v"], _ = greatest_voltage(terminals, waves, path)
    return figures


def crossing(time, wave, index, level):
    """The time at which a piecewise-linear wave first reaches the level, given the index of its first
    point at or above it."""
    if index == 0:
        return float(time[0])
    before, after = wave[index - 1], wave[index]
    share = (level - before) / (after - before)
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


COLDSTART_LINES = ("bench_cycles", "bench_period", "bench_level", "bench_scale")


@dataclass(frozen=True)
class ColdStart:
    cycles: float
    period: float
    level: float
    scale: float


def read_coldstart_log(path):
    """The cold-start window, level and capacitance scale, from the lines that the deck's control block prints."""
    values = read_lines(path, COLDSTART_LINES)
    return ColdStart(*(values[name] for name in COLDSTART_LINES))


def ceiling(directory, bench):
    """Cycles in which the pass gate is on while its switch is reverse biased, and cycles in which the
    gate turns on at all, over both windows; the count needs no steady state."""
    path = directory / "ceiling.raw"
    waves = read(path, ["gate"])
    voltages = [name for name in waves if name.startswith("vf_")]
    if len(voltages) != 1:
        raise RumpaError(f"{path}: {len(voltages)} vf_NAME vectors; the ceiling bench writes one")
    start, _, end = span(path, waves["time"], bench)
    time, gate, voltage = waves["time"], waves["gate"], waves[voltages[0]]

    cycles = int(round((end - start) / bench.period))
    reverse_on = turn_on = 0
    for index in range(cycles):
        low = start + index * bench.period
        inside = (time >= low) & (time < low + bench.period)
        on = gate[inside] > GATE_ON
        turn_on += bool(on.any())
        reverse_on += bool((on & (voltage[inside] < 0)).any())
    return {"reverse_on_cycles": reverse_on, "turn_on_cycles": turn_on}


def power(directory, bench):
    """Mean supply power with the input running and with it at zero."""
    active_path = directory / "power_active.raw"
    quiet_path = directory / "power_quiet.raw"
    active = read(active_path, ["istore", "pvddc"])
    quiet = read(quiet_path, ["istore", "pvddc"])

    # active power
    storage, storage_spread = storage_charge(active_path, active, bench)
    start, _, end = span(active_path, active["time"], bench)
    active_power = mean(active["time"], active["pvddc"], start, end)

    # quiescent power
    supplied = quiet["pvddc"] + quiet["pstore"] if "pstore" in quiet else quiet["pvddc"]
    start, middle, end = span(quiet_path, quiet["time"], bench)
    first = mean(quiet["time"], supplied, start, middle)
    second = mean(quiet["time"], supplied, middle, end)
    power_spread = agreement(quiet_path, "mean input power", "uW", 1e6 * first, 1e6 * second, bench.window)
    quiet_power = mean(quiet["time"], supplied, start, end)

    return {
        "active_uw": 1e6 * active_power,
        "quiescent_uw": 1e6 * quiet_power,
        "storage_nc_per_cycle": storage,
        "window_agreement_pct": max(storage_spread, power_spread),
    }


def devices(path, waves):
    """Pass device names, from the i_NAME and vf_NAME vector pairs."""
    currents = [name.removeprefix("i_") for name in waves if name.startswith("i_")]
    voltages = [name.removeprefix("vf_") for name in waves if name.startswith("vf_")]
    for name in voltages:
        if name not in currents:
            raise RumpaError(f"{path}: vector vf_{name} has no i_{name}")
    for name in currents:
        if name not in voltages:
            raise RumpaError(f"{path}: vector i_{name} has no vf_{name}")
    if not currents or "" in currents:
        raise RumpaError(f"{path}: no pass device; the bench writes i_NAME and vf_NAME for each")
    return currents


def storage_charge(path, waves, bench):
    """Storage charge per cycle over both windows in nC, and the spread between the windows in %."""
    start, middle, end = span(path, waves["time"], bench)
    period = bench.period
    charges = []
    for low, high in ((start, middle), (middle, end)):
        time, (current,) = cut(waves["time"], [waves["istore"]], low, high)
        charges.append(1e9 * integral(time, current) * period / (high - low))
    spread = agreement(path, "storage charge per cycle", "nC", *charges, bench.window)
    return sum(charges) / 2, spread


def agreement(path, what, unit, first, second, window):
    """The spread between two windows' values in % of the larger, which must stay within the limit for
    windows of that many cycles."""
    larger = max(abs(first), abs(second))
    if larger == 0:
        raise RumpaError(f"{path}: {what} is zero in both windows, so their agreement can't be judged")
    spread = 100 * abs(first - second) / larger
    limit = agreement_limit(window)
    if spread > limit:
        raise RumpaError(
            f"{path}: {what} of window 1 ({first:.6g} {unit}) and window 2 ({second:.6g} {unit}) differ by "
            f"{spread:.3g}%, over the {limit:.3g}% limit for windows of {window} cycles; the bench has not settled"
        )
    return spread


def agreement_limit(window):
    """The greatest spread in % between two windows of that many cycles, at most AGREEMENT_PCT."""
    def remaining(cycles):
        share = math.exp(-cycles / SETTLING_CYCLES)
        return share / (1 - share)

    return min(AGREEMENT_PCT, AGREEMENT_PCT * remaining(AGREEMENT_WINDOW) / remaining(window))
