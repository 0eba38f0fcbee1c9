from dataclasses import dataclass

from rumpa.equations import stages
from rumpa.errors import RumpaError
from rumpa.sizing import ON_VOLTAGE, SENSED, resistor_ohms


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


def predict(sizer, sizes):
    """Forward drop and active power of the sized cell at the drop row's point and tt.

    The current comes from equation (1) with the ladder's output resistance at zero drop, and each
    switch's drop enters that equation in turn, until the two agree."""
    spec, targets = sizer.spec, sizer.targets
    typical = next(corner for corner in spec.corners if corner.table == "tt")
    pass_device = sizes["switch_n"]["pass"]
    count = stages.stage_count(targets["pump"]["storage"], spec.vpeak, targets["pass"]["peak_drop"])

    # output resistance of the ideal ladder
    ideal = sizer.solve(1.0)
    resistance = stages.output_resistance(count, spec.vpeak, spec.storage, ideal.current)

    # pulse shape of a ladder whose switches all have the pass device's resistance
    on_resistance = sizer.resistance_width(typical) / pass_device["w"]
    shaped = sizer.solve(on_resistance)
    moment_ratio = shaped.moment / shaped.current

    # drop and current, each from the other
    drop = 0.0
    for _ in range(50):
        current = stages.output_current(count, spec.vpeak, drop, spec.storage, resistance)
        if current <= 0:
            raise RumpaError(f"equation (1) gives no current at a drop of {drop * 1000:.2f} mV")
        updated = on_resistance * moment_ratio * current
        if abs(updated - drop) < 1e-7:
            break
        drop = updated
    else:
        raise RumpaError("the drop and the current of equation (1) did not agree after 50 steps")

    # power into VDDC: the bias branch, the anode branch and the wait load always, the mirror while the
    # switch conducts, and the gate charge
    comparator_sizes = sizes["comparator"]
    supply = spec.storage
    resistor = comparator_sizes["bias"]
    load_width = comparator_sizes["load"]["w"]
    bias = sizer.bias_current(typical, supply, load_width, resistor_ohms(resistor["l"], resistor["w"]))
    wait = comparator_sizes["wait_load"]["w"] / comparator_sizes["bias_load"]["w"]
    gate = sizer.table(pass_device["model"], typical).at("cgg_w", pass_device["l"], supply, ON_VOLTAGE) * pass_device["w"]
    frequency = targets["pump"]["frequency"]
    bias_power = supply * bias * (2 + wait + shaped.duty)
    power = bias_power + gate * supply * supply * frequency
    return Prediction(count, resistance, current, drop, power, bias, gate * supply, bias_power)



@dataclass(frozen=True)
class PumpPrediction:
    current: float
    drops: dict
    worst: str
    power: float


def pump_resistances(sizer, sizes, corner):
    """On-resistance of each pump position at its own gate drive and the drop row's storage."""
    pass_device = sizes["switch_n"]["pass"]
    storage = sizer.spec.storage
    resistances = {}
    for name, share in SENSED.values():
        resistances[name] = sizer.resistance_width(corner, pass_device["w"], share * storage)
    for name, slave in sizes["pump"].items():
        drive, _ = sizer.pump_drives(name)
        resistances[name] = sizer.resistance_width(corner, slave["w"], drive, slave["model"], slave["l"])
    return resistances


def predict_pump(sizer, sizes):
    """Drop of every pump position, the worst of them, and the pump's active power, at the drop row's
    point and tt.

    Equation (1) takes the mean of the eight drops, since its open-circuit output loses each switch's
    drop once, and each drop is its switch's resistance times the ladder's current moment."""
    spec, targets = sizer.spec, sizer.targets
    typical = next(corner for corner in spec.corners if corner.table == "tt")
    count = stages.stage_count(targets["pump"]["storage"], spec.vpeak, targets["pass"]["peak_drop"])
    resistances = pump_resistances(sizer, sizes, typical)
    if len(resistances) != 2 * count:
        raise RumpaError(f"the sizes give {len(resistances)} pump positions for a ladder of {count} stages")

    # output resistance, and pulse shape at the positions' mean resistance
    ideal = sizer.solve(1.0)
    resistance = stages.output_resistance(count, spec.vpeak, spec.storage, ideal.current)
    shaped = sizer.solve(sum(resistances.values()) / len(resistances))
    moment_ratio = shaped.moment / shaped.current

    # drops and current, each from the other
    drops = dict.fromkeys(resistances, 0.0)
    for _ in range(50):
        current = stages.output_current(count, spec.vpeak, sum(drops.values()) / len(drops), spec.storage, resistance)
        if current <= 0:
            raise RumpaError(f"equation (1) gives the pump no current at drops of {sum(drops.values()) * 1000:.2f} mV in all")
        updated = {name: value * moment_ratio * current for name, value in resistances.items()}
        if max(abs(updated[name] - drops[name]) for name in drops) < 1e-7:
            drops = updated
            break
        drops = updated
    else:
        raise RumpaError("the pump's drops and current of equation (1) did not agree after 50 steps")

    # two comparators with the cell's bias and duty, and the gate charge of all eight pass devices
    cell = predict(sizer, sizes)
    supply = spec.storage
    frequency = targets["pump"]["frequency"]
    gates = gate_capacitance(sizer, sizes["switch_n"]["pass"], supply) * len(SENSED)
    for slave in sizes["pump"].values():
        gates += gate_capacitance(sizer, slave, supply)
    power = 2 * cell.bias_power + gates * supply * supply * frequency
    worst = max(drops, key=drops.get)
    return PumpPrediction(current, drops, worst, power)


def gate_capacitance(sizer, device, supply):
    typical = next(corner for corner in sizer.spec.corners if corner.table == "tt")
    return sizer.table(device["model"], typical).at("cgg_w", device["l"], supply, ON_VOLTAGE) * device["w"]
