import math

import numpy as np

from rumpa import netlist, spice
from rumpa.errors import RumpaError
from rumpa.kit import GRID, model_library
from rumpa.sizing.resistor import resistor_length

DEVICES = ("high", "low", "tail", "mirror", "inverter_p", "inverter_n", "shunt")

# the sweep runs past the device limit so that a knee above it still reads as a number
SWEEP = (1.0, 1.9, 0.001)


def divider(targets, gap):
    """The three resistors of a divider whose taps lie gap apart, as shares of VDDC, about the common share."""
    total, common, width = targets["divider"], targets["common"], targets["resistor_width"]
    if not 0 < gap < 2 * min(common, 1 - common):
        raise RumpaError(f"a tap gap of {gap:.5f} does not fit about a common share of {common}")
    ohms = {"top": total * (1 - common - gap / 2), "middle": total * gap, "bottom": total * (common - gap / 2)}
    return {name: {"model": "res_xhigh_po", "w": width, "l": round(round(resistor_length(value, width) / GRID) * GRID, 3)}
            for name, value in ohms.items()}


def sizes(targets, gap):
    return {**{name: dict(targets[name]) for name in DEVICES}, **divider(targets, gap)}


def sweep(clamp, corner, folder):
    """Supply and the clamp's supply current over the sweep at one corner."""
    start, stop, step = SWEEP
    lines = [f"* clamp sweep at {corner.name}", f".lib {model_library()} {corner.table}", f".temp {corner.temp}",
             netlist.render("clamp", {"clamp": clamp}, "the clamp's sizes"),
             "vsupply vddc 0 1.5", "xclamp vddc 0 clamp",
             ".control", f"dc vsupply {start} {stop} {step}", "let current = -i(vsupply)", "set wr_singlescale",
             "wrdata clamp.txt current", "quit", ".endc", ".end", ""]
    spice.run(folder, "clamp", "\n".join(lines))
    data = folder / "clamp.txt"
    if not data.is_file():
        raise RumpaError(f"{folder}: the clamp sweep wrote no data; see clamp.log")
    columns = np.loadtxt(data)
    if columns.ndim != 2 or len(columns) < 2:
        raise RumpaError(f"{data}: the clamp sweep wrote no points")
    return columns[:, 0], columns[:, 1]


def knee(supply, current, level):
    """The lowest supply at which the current reaches the level, interpolated in the log of the current."""
    above = np.flatnonzero(current >= level)
    if not len(above) or above[0] == 0:
        return None
    index = above[0]
    low, high = math.log(max(current[index - 1], 1e-18)), math.log(current[index])
    share = (math.log(level) - low) / (high - low)
    return float(supply[index - 1] + share * (supply[index] - supply[index - 1]))


def measure(clamp, corners, targets, work):
    """The knee and the current at the idle supply, at each corner."""
    results = {}
    for corner in corners:
        supply, current = sweep(clamp, corner, work / corner.name)
        results[corner.name] = {"knee": knee(supply, current, targets["knee_current"]),
                                "idle": float(np.interp(targets["idle_supply"], supply, current))}
    return results


def size_clamp(spec, targets, work):
    """The clamp whose knee lies at the target at tt, found by moving the tap gap; its sizes and its knee and
    idle current at every corner, which must stay within their bounds."""
    typical = next(corner for corner in spec.corners if corner.table == "tt")
    aim = targets["knee"]

    def typical_knee(gap):
        value = measure(sizes(targets, gap), [typical], targets, work / f"gap_{gap:.6f}")[typical.name]["knee"]
        if value is None:
            raise RumpaError(f"the clamp with a tap gap of {gap:.5f} never reaches {targets['knee_current']:g} A "
                             f"below {SWEEP[1]} V at tt")
        return value

    # secant on the gap, which the knee falls with
    gaps = list(targets["gap_start"])
    knees = [typical_knee(gap) for gap in gaps]
    for _ in range(8):
        if abs(knees[-1] - aim) <= targets["knee_tolerance"]:
            break
        if knees[-1] == knees[-2]:
            raise RumpaError(f"the clamp's knee stays at {knees[-1]:.4f} V as the tap gap moves")
        gap = gaps[-1] + (aim - knees[-1]) * (gaps[-1] - gaps[-2]) / (knees[-1] - knees[-2])
        gaps.append(gap)
        knees.append(typical_knee(gap))
    else:
        raise RumpaError(f"the clamp's knee came no nearer than {knees[-1]:.4f} V to {aim} V at tt")

    clamp = sizes(targets, gaps[-1])
    results = measure(clamp, spec.corners, targets, work / "final")
    for corner, values in results.items():
        if values["knee"] is None or values["knee"] > targets["knee_max"]:
            shown = "no knee below the sweep's end" if values["knee"] is None else f"a knee at {values['knee']:.4f} V"
            raise RumpaError(f"the clamp has {shown} at {corner}, over the {targets['knee_max']} V bound")
        if values["idle"] > targets["idle_current"]:
            raise RumpaError(f"the clamp draws {values['idle'] * 1e9:.1f} nA at {targets['idle_supply']} V at {corner}, "
                             f"over its {targets['idle_current'] * 1e9:.0f} nA share")
    return clamp, {"gap": gaps[-1], "corners": results}
