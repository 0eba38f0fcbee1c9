import math

from rumpa.errors import RumpaError

# nodes of the ladder, from VSS up, and the level of each in eighths of the held storage voltage
NODES = ("x2n", "y1n", "x1n", "ref", "x1p", "y1p", "x2p")

# the switches of the ladder, each from its anode to its cathode
SWITCHES = {"1p": ("ref", "x1p"), "2p": ("x1p", "y1p"), "3p": ("y1p", "x2p"), "4p": ("x2p", "vst"),
            "1n": ("x1n", "ref"), "2n": ("y1n", "x1n"), "3n": ("x2n", "y1n"), "4n": ("vss", "x2n")}


def open_circuit(stages, vpeak, drop):
    """Equation (1) of the reference design: the open-circuit output of an n-stage full-wave pump."""
    return 2 * stages * (vpeak - drop)


def stage_count(storage, vpeak, drop):
    """The fewest stages whose open-circuit output reaches the storage voltage."""
    per_stage = open_circuit(1, vpeak, drop)
    if per_stage <= 0:
        raise RumpaError(f"a peak of {vpeak} V with a drop of {drop} V gives no output")
    return math.ceil(storage / per_stage - 1e-9)


def output_current(stages, vpeak, drop, storage, resistance):
    """Current into a held storage voltage, from the open-circuit output and the output resistance."""
    return (open_circuit(stages, vpeak, drop) - storage) / resistance


def output_resistance(stages, vpeak, storage, current):
    """Output resistance of a ladder of zero-drop switches that delivers the given current."""
    if current <= 0:
        raise RumpaError(f"a ladder that delivers {current} A has no output resistance")
    return (open_circuit(stages, vpeak, 0.0) - storage) / current


def precharge(storage):
    """Mean level of every ladder node above VSS with equal switches: each of the eight adds storage/8."""
    return {node: storage * (index + 1) / 8 for index, node in enumerate(NODES)}
