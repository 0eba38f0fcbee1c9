from dataclasses import dataclass

from rumpa.equations import stages
from rumpa.errors import RumpaError
from rumpa.sizing import ON_VOLTAGE
from rumpa.sizing.inputs import SENSED


@dataclass(frozen=True)
class Point:
    """The drop row's operating point at tt as a prediction needs it: the stage count, the switching
    frequency, each slave's gate drive as a share of the storage, the tables at tt by model, the
    ideal-switch ladder's solve, and the bias branch's current at the storage level."""
    vpeak: float
    storage: float
    stages: int
    frequency: float
    drives: dict
    tables: dict
    solve: object
    bias: float


@dataclass(frozen=True)
class Prediction:
    stages: int
    output_resistance: float
    current: float
    drop: float
    power: float
    bias: float
    gate_charge: float
    bias_power: float


@dataclass(frozen=True)
class PumpPrediction:
    current: float
    drops: dict
    worst: str
    power: float


def on_resistance(point, device, gate):
    """On-resistance of a device at a gate drive, with ON_VOLTAGE across it."""
    return ON_VOLTAGE / point.tables[device["model"]].at("id_w", device["l"], gate, ON_VOLTAGE) / device["w"]


def gate_capacitance(point, device):
    return point.tables[device["model"]].at("cgg_w", device["l"], point.storage, ON_VOLTAGE) * device["w"]


def predict(sizes, point):
    """Forward drop and active power of the sized cell at the operating point.

    The current comes from equation (1) with the ladder's output resistance at zero drop, and each
    switch's drop enters that equation in turn, until the two agree."""
    pass_device = sizes["switch_n"]["pass"]
    resistance = stages.output_resistance(point.stages, point.vpeak, point.storage, point.solve(1.0).current)

    # pulse shape of a ladder whose switches all have the pass device's resistance
    switch = on_resistance(point, pass_device, point.storage)
    shaped = point.solve(switch)
    moment_ratio = shaped.moment / shaped.current

    # drop and current, each from the other
    drop = 0.0
    for _ in range(50):
        current = stages.output_current(point.stages, point.vpeak, drop, point.storage, resistance)
        if current <= 0:
            raise RumpaError(f"equation (1) gives no current at a drop of {drop * 1000:.2f} mV")
        updated = switch * moment_ratio * current
        if abs(updated - drop) < 1e-7:
            break
        drop = updated
    else:
        raise RumpaError("the drop and the current of equation (1) did not agree after 50 steps")

    # power into VDDC: the bias branch, the anode branch and the wait load always, the mirror while the
    # switch conducts, and the gate charge
    comparator_sizes = sizes["comparator"]
    supply = point.storage
    wait = comparator_sizes["wait_load"]["w"] / comparator_sizes["bias_load"]["w"]
    gate = gate_capacitance(point, pass_device)
    bias_power = supply * point.bias * (2 + wait + shaped.duty)
    power = bias_power + gate * supply * supply * point.frequency
    return Prediction(point.stages, resistance, current, drop, power, point.bias, gate * supply, bias_power)


def pump_resistances(sizes, point):
    """On-resistance of each pump position at its own gate drive at the operating point."""
    pass_device = sizes["switch_n"]["pass"]
    resistances = {name: on_resistance(point, pass_device, share * point.storage) for name, share in SENSED.values()}
    for name, slave in sizes["pump"].items():
        resistances[name] = on_resistance(point, slave, point.drives[name] * point.storage)
    return resistances


def predict_pump(sizes, point):
    """Drop of every pump position, the worst of them, and the pump's active power, at the operating
    point.

    Equation (1) takes the mean of the eight drops, since its open-circuit output loses each switch's
    drop once, and each drop is its switch's resistance times the ladder's current moment."""
    resistances = pump_resistances(sizes, point)
    if len(resistances) != 2 * point.stages:
        raise RumpaError(f"the sizes give {len(resistances)} pump positions for a ladder of {point.stages} stages")

    # output resistance, and pulse shape at the positions' mean resistance
    resistance = stages.output_resistance(point.stages, point.vpeak, point.storage, point.solve(1.0).current)
    shaped = point.solve(sum(resistances.values()) / len(resistances))
    moment_ratio = shaped.moment / shaped.current

    # drops and current, each from the other
    drops = dict.fromkeys(resistances, 0.0)
    for _ in range(50):
        mean_drop = sum(drops.values()) / len(drops)
        current = stages.output_current(point.stages, point.vpeak, mean_drop, point.storage, resistance)
        if current <= 0:
            raise RumpaError(f"equation (1) gives the pump no current at a mean drop of {mean_drop * 1000:.2f} mV")
        updated = {name: value * moment_ratio * current for name, value in resistances.items()}
        settled = max(abs(updated[name] - drops[name]) for name in drops) < 1e-7
        drops = updated
        if settled:
            break
    else:
        raise RumpaError("the pump's drops and current of equation (1) did not agree after 50 steps")

    # two comparators with the cell's bias and duty, and the gate charge of all eight pass devices
    cell = predict(sizes, point)
    gates = gate_capacitance(point, sizes["switch_n"]["pass"]) * len(SENSED)
    gates += sum(gate_capacitance(point, slave) for slave in sizes["pump"].values())
    power = 2 * cell.bias_power + gates * point.storage ** 2 * point.frequency
    return PumpPrediction(current, drops, max(drops, key=drops.get), power)
