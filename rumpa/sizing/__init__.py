import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from rumpa.equations import comparator, stages
from rumpa.errors import RumpaError
from rumpa.gmid.lookup import load as load_table
from rumpa.kit import GRID
from rumpa.sizing.clamp import size_clamp
from rumpa.sizing.inputs import PUMP_POSITIONS, SENSED
from rumpa.sizing.ladder import Ladder
from rumpa.sizing.resistor import resistor_length, resistor_ohms

# the pass device's on-resistance is read at this drain voltage, the lowest of the tables and
# near the 25 mV that it carries at its peak
ON_VOLTAGE = 0.05

# the diode-connected bias devices sit near this drain voltage, which is on the tables' grid
DIODE_VOLTAGE = 0.45


def worst(values):
    """The corner with the greatest value, and that value."""
    if not values:
        raise RumpaError("no corner to choose from")
    corner = max(values, key=values.get)
    return corner, values[corner]


def nearest_edge(lows, highs, band):
    """The corner nearest an edge of the band, its lowest ratio against the lower edge and its ratio at
    the drop row's storage against the upper, and its log distance from that edge, negative outside."""
    low, high = band
    corner, closeness = worst({name: -min(math.log(lows[name] / low), math.log(high / highs[name]))
                               for name in highs})
    return corner, -closeness


def lowest(values):
    """The key with the least value, and that value."""
    if not values:
        raise RumpaError("no point to choose from")
    key = min(values, key=values.get)
    return key, values[key]


def storage_levels(storage_range, step=0.1):
    """The storage levels of the range in steps, both ends included."""
    first, last = storage_range
    count = round((last - first) / step)
    if count == 0:
        return [first]
    return [round(first + (last - first) * index / count, 6) for index in range(count + 1)]


def snap(value, step=GRID):
    """Round up to the layout grid."""
    return math.ceil(value / step - 1e-9) * step


class Sizer:
    """Sizes the active-diode cell at the drop row's operating point, each device at its worst corner."""

    def __init__(self, spec, targets, tables, work):
        self.spec = spec
        self.targets = targets
        self.work = Path(work)
        self.tables = {}
        models = {targets["pass"]["model"], targets["comparator"]["input_model"], targets["comparator"]["load_model"],
                  "nfet_01v8", "pfet_01v8"}
        models.update(model for name in PUMP_POSITIONS for model in targets["pump_switches"][name]["models"])
        models.update((targets["startup"]["nmos"], targets["startup"]["pmos"]))
        for corner in spec.corners:
            for model in models:
                self.tables[(model, corner.table)] = load_table(tables, model, corner.table)
        self.report = {"worst_corner": {}}
        pump = targets["pump"]
        self.ladder = Ladder(spec.vpeak, spec.storage, self.work, pump["source_resistance"], pump["capacitance"],
                             1 / pump["frequency"])
        self.unit_shares = {}

    def table(self, model, corner):
        return self.tables[(model, corner.table)]

    def fast_corner(self):
        fast = next((corner for corner in self.spec.corners if corner.table == "ff"), None)
        if fast is None:
            raise RumpaError("the specification has no ff corner for the leakage bound")
        return fast

    def solve(self, switch):
        return self.ladder.solve(switch)

    # pass device

    def switch_resistance(self):
        """On-resistance of every ladder switch that gives the lowest switch its target peak drop."""
        target = self.targets["pass"]["peak_drop"]

        def excess(log_resistance):
            solved = self.solve(math.exp(log_resistance))
            return solved.switch * solved.peak - target

        return math.exp(brentq(excess, math.log(20.0), math.log(20000.0), xtol=1e-3))

    def resistance_width(self, corner, width_um=1.0, gate=None, model=None, length=None):
        """On-resistance times width, ohm um, of the pass device unless another model and length are given,
        with its gate at the storage voltage unless another gate voltage is given. A PMOS device's gate
        voltage is its source-gate voltage."""
        pass_targets = self.targets["pass"]
        model = pass_targets["model"] if model is None else model
        length = pass_targets["length"] if length is None else length
        gate = self.spec.storage if gate is None else gate
        density = self.table(model, corner).at("id_w", length, gate, ON_VOLTAGE)
        return ON_VOLTAGE / density / width_um

    def size_pass(self):
        pass_targets = self.targets["pass"]
        switch = round(self.switch_resistance(), 3)
        solved = self.solve(switch)
        resistance_widths = {corner.name: self.resistance_width(corner) for corner in self.spec.corners}
        corner_name, worst_resistance_width = worst(resistance_widths)
        width = worst_resistance_width / switch
        fingers = max(1, math.ceil(width / pass_targets["finger_width"] - 1e-9))
        finger = snap(width / fingers)

        # off-state leakage at the fast corner against the forward charge
        fast = self.fast_corner()
        leakage = self.table(pass_targets["model"], fast).at("id_w", pass_targets["length"], 0.0,
                                                             pass_targets["reverse_voltage"])
        share = leakage * finger * fingers / solved.current
        if share > pass_targets["leakage_share"]:
            raise RumpaError(f"the pass device leaks {100 * share:.2f}% of its forward charge at {fast.name}, over the "
                             f"{100 * pass_targets['leakage_share']:g}% bound")

        self.report["switch_resistance"] = round(switch, 3)
        self.report["worst_corner"]["pass"] = corner_name
        self.report["pass_leakage_share"] = share
        self.solved = solved
        return {"model": pass_targets["model"], "w": round(finger * fingers, 3), "l": pass_targets["length"],
                "fingers": fingers, "corner": corner_name}, resistance_widths

    # pump switches

    def pump_drives(self, name, storage=None):
        """Gate drive of a slave position and of the active diode that senses its phase, V, at the drop
        row's storage unless another is given."""
        entry = self.targets["pump_switches"][name]
        storage = self.spec.storage if storage is None else storage
        return entry["drive"] * storage, SENSED[entry["phase"]][1] * storage

    def slave_units(self, name, model, length, pass_device, storage):
        """On-resistance times width of a slave over its sensed switch's on-resistance, at each corner and
        the given storage, whose share drives both gates."""
        drive, sensed_drive = self.pump_drives(name, storage)
        return {corner.name: self.resistance_width(corner, gate=drive, model=model, length=length)
                / self.resistance_width(corner, pass_device["w"], sensed_drive, pass_device["model"], pass_device["l"])
                for corner in self.spec.corners}

    def off_charge_share(self, name, model, length, width):
        """Off-state charge over forward charge per cycle of a slave at the ff corner, with its gate at its
        source and the solved ladder's reverse voltage across it.

        The reverse voltage is clipped to the tables' VDS grid, whose lowest point is 50 mV, so the
        leakage under 50 mV is read at 50 mV, which overstates it. While forward biased the switch
        conducts and counts nothing."""
        key = (name, model, length)
        if key not in self.unit_shares:
            table = self.table(model, self.fast_corner())
            solved = self.solved
            reverse = -solved.across(name.removeprefix("d"))
            grid = table.axes[2]
            density = np.array([table.at("id_w", length, 0.0, vds) for vds in np.clip(reverse, grid[0], grid[-1])])
            leakage = np.where(reverse > 0, density, 0.0)

            # both charges over the same whole cycles of the window
            span = solved.time[-1] - solved.time[0]
            self.unit_shares[key] = float(np.trapezoid(leakage, solved.time) / (solved.current * span))
        return width * self.unit_shares[key]

    def pump_candidate(self, name, model, length, pass_device):
        """Width, ratios and spread of one model and length at a slave position. Its ratio to the sensed
        switch must stay at or above the lower edge at every corner over the storage range, and at or
        under the upper edge at every corner at the drop row's storage. The width puts the geometric
        middle of the least and the greatest of those ratios at the band's; the candidate fits where
        their spread is within the band's and the snapped width leaves both inside it."""
        switches = self.targets["pump_switches"]
        low, high = switches["band"][switches[name]["phase"]]
        drop_units = self.slave_units(name, model, length, pass_device, self.spec.storage)
        range_units = {(corner, storage): unit for storage in storage_levels(switches["storage_range"])
                       for corner, unit in self.slave_units(name, model, length, pass_device, storage).items()}
        (low_corner, low_storage), least = lowest(range_units)
        greatest = max(drop_units.values())
        spread = greatest / least
        width = math.sqrt(greatest * least / (low * high))
        fingers = max(1, math.ceil(width / switches["finger_width"] - 1e-9))
        total = round(snap(width / fingers) * fingers, 3)
        ratios = {corner: unit / total for corner, unit in drop_units.items()}
        lows = {corner: min(unit for (each, _), unit in range_units.items() if each == corner) / total
                for corner in drop_units}
        fits = spread <= high / low and least / total >= low and greatest / total <= high
        return {"model": model, "w": total, "l": length, "fingers": fingers, "ratios": ratios, "lows": lows,
                "lowest": {"corner": low_corner, "storage": low_storage, "ratio": least / total},
                "spread": spread, "fits": fits}

    def wake_ratios(self, name, candidate, pass_device):
        """The slave's ratio at each wake supply and corner, with the supply and the storage held alike,
        and the highest wake supply at which some corner falls under the lower edge."""
        switches = self.targets["pump_switches"]
        low, _ = switches["band"][switches[name]["phase"]]
        ratios = {}
        for supply in switches["wake_supplies"]:
            units = self.slave_units(name, candidate["model"], candidate["l"], pass_device, supply)
            ratios[supply] = {corner: unit / candidate["w"] for corner, unit in units.items()}
        under = [supply for supply, values in ratios.items() if min(values.values()) < low]
        return ratios, max(under) if under else None

    def size_slave(self, name, pass_device):
        """The smallest gate area at a slave position whose on-resistance stays within the band of its
        sensed switch's, the lower edge over the storage range and the upper at the drop row's storage,
        at every corner, and, where it idles in reverse, whose off-state charge at ff stays under the
        leakage bound; its size and its report.

        The report gives the leakage share at every position, but a switch that does not idle has its
        gate driven past its source while reverse biased, and there the share overstates its leakage.
        It also gives the ratios at the wake supplies, where no size can follow the sensed switch and
        the slave's drive would have to track it."""
        switches = self.targets["pump_switches"]
        entry = switches[name]
        band = switches["band"][entry["phase"]]
        low, high = band
        drive, sensed_drive = self.pump_drives(name)
        candidates = [self.pump_candidate(name, model, float(length), pass_device)
                      for model in entry["models"] for length in switches["lengths"]]

        # smallest gate first, down to the first under the leakage bound where the switch idles
        chosen = None
        fitting = sorted((candidate for candidate in candidates if candidate["fits"]),
                         key=lambda candidate: candidate["w"] * candidate["l"])
        for candidate in fitting:
            candidate["leakage_share"] = self.off_charge_share(name, candidate["model"], candidate["l"], candidate["w"])
            if not entry["idles"] or candidate["leakage_share"] <= switches["leakage_share"]:
                chosen = candidate
                break
        if chosen is None:
            best = min(candidates, key=lambda candidate: candidate["spread"])
            leaks = (f"; the {len(fitting)} that fit it leak over {100 * switches['leakage_share']:g}% of the forward "
                     "charge at ff" if fitting else "")
            raise RumpaError(f"no candidate fits pump position {name}: the best spread of its on-resistance over "
                             f"{SENSED[entry['phase']][0]}'s across the corners and storage is {best['spread']:.2f} "
                             f"({best['model']}, L {best['l']:g} um), against the band's {high / low:.2f}{leaks}")

        corner, _ = nearest_edge(chosen["lows"], chosen["ratios"], band)
        wake, tracking_below = self.wake_ratios(name, chosen, pass_device)
        size = {"model": chosen["model"], "w": chosen["w"], "l": chosen["l"], "fingers": chosen["fingers"],
                "corner": corner}
        report = {"model": chosen["model"], "w": chosen["w"], "l": chosen["l"], "sensed": SENSED[entry["phase"]][0],
                  "drive": drive, "sensed_drive": sensed_drive, "ratios": chosen["ratios"], "lows": chosen["lows"],
                  "lowest": chosen["lowest"], "spread": chosen["spread"], "leakage_share": chosen["leakage_share"],
                  "corner": corner, "wake": wake, "tracking_below": tracking_below}
        return size, report

    def size_pump(self, pass_device):
        sizes, self.report["pump"] = {}, {}
        for name in PUMP_POSITIONS:
            sizes[name], self.report["pump"][name] = self.size_slave(name, pass_device)
        return sizes

    def size_startup(self, name, slave):
        """The start-up device beside a slave: of the slave's type, gate and body on the slave's anode (NMOS)
        or cathode (PMOS), so that it conducts as a dynamic-threshold diode while the drivers have no supply.

        Each length of the pump's list gets the width that meets the resistance target at tt, or the widest
        whose own off-state charge at ff stays under the leakage bound where that is narrower. Of the lengths
        that meet the target the one of least gate area wins; where none does, the one of least resistance."""
        startup = self.targets["startup"]
        switches = self.targets["pump_switches"]
        model = startup["nmos"] if slave["model"].startswith("nfet") else startup["pmos"]
        typical = next((corner for corner in self.spec.corners if corner.table == "tt"), None)
        if typical is None:
            raise RumpaError("the specification has no tt corner for the start-up devices")

        candidates = []
        for length in map(float, switches["lengths"]):
            resistance_width = self.resistance_width(typical, gate=startup["forward"], model=model, length=length)
            target = resistance_width / startup["resistance"]
            widest = switches["leakage_share"] / self.off_charge_share(name, model, length, 1.0)
            width = min(target, widest)
            fingers = max(1, math.ceil(width / switches["finger_width"] - 1e-9))

            # fingers on the grid below the width, so that a width at the leakage bound stays under it
            width = round(math.floor(width / fingers / GRID + 1e-9) * GRID * fingers, 3)
            candidates.append({"model": model, "w": width, "l": length, "fingers": fingers,
                               "resistance": resistance_width / width, "leakage_limited": widest < target,
                               "leakage_share": self.off_charge_share(name, model, length, width)})
        meeting = [candidate for candidate in candidates if not candidate["leakage_limited"]]
        if meeting:
            chosen = min(meeting, key=lambda candidate: candidate["w"] * candidate["l"])
        else:
            chosen = min(candidates, key=lambda candidate: candidate["resistance"])
        if chosen["leakage_share"] > switches["leakage_share"]:
            raise RumpaError(f"the start-up device at {name} leaks {100 * chosen['leakage_share']:.3f}% of the forward "
                             f"charge at ff, over the {100 * switches['leakage_share']:g}% bound")

        size = {"model": model, "w": chosen["w"], "l": chosen["l"], "fingers": chosen["fingers"], "corner": typical.name}
        return size, chosen

    def size_startups(self, slaves):
        sizes, self.report["startup"] = {}, {}
        for name in PUMP_POSITIONS:
            sizes[name], self.report["startup"][name] = self.size_startup(name, slaves[name])
        return sizes

    # comparator

    def bias_current(self, corner, supply, load_width, resistance):
        """Current of the bias branch: the supply less the diode load's and the diode input's gate
        voltages, over R. The branch runs from VDDC to VSS, apart from both sensed nodes."""
        def excess(log_current):
            current = math.exp(log_current)
            return supply - self.diode_voltages(corner, current, load_width) - current * resistance

        floor = self.bias_floor(corner, load_width)
        if excess(math.log(floor)) <= 0:
            raise RumpaError(f"the bias branch carries no current above leakage at {supply} V and {corner.name}")
        return math.exp(brentq(excess, math.log(floor), math.log(1e-6), xtol=1e-4))

    def diode_voltages(self, corner, current, load_width):
        """The bias load's source-gate and the bias input's gate-source voltage at a branch current."""
        comparator_targets = self.targets["comparator"]
        diode = comparator_targets["bias_input"]
        load = self.table(comparator_targets["load_model"], corner)
        return (load.vgs_at(current / load_width, comparator_targets["load_length"], DIODE_VOLTAGE)
                + self.table(diode["model"], corner).vgs_at(current / diode["w"], diode["l"], DIODE_VOLTAGE))

    def floor(self, corner, devices):
        """A current just above the greatest leakage at zero gate voltage of the devices (model, W, L)."""
        return 1.01 * max(self.table(model, corner).at("id_w", length, 0.0, DIODE_VOLTAGE) * width
                          for model, width, length in devices)

    def bias_floor(self, corner, load_width):
        """Where both diodes of the bias branch leave their leakage floor, the start of its searches."""
        comparator_targets = self.targets["comparator"]
        diode = comparator_targets["bias_input"]
        return self.floor(corner, [(comparator_targets["load_model"], load_width, comparator_targets["load_length"]),
                                   (diode["model"], diode["w"], diode["l"])])

    def bias_resistor(self, load_width):
        """Length of the bias resistor that gives the target current at tt and the pump's storage level."""
        comparator_targets = self.targets["comparator"]
        current = comparator_targets["bias_current"]
        typical = next(corner for corner in self.spec.corners if corner.table == "tt")
        resistance = (self.targets["pump"]["storage"] - self.diode_voltages(typical, current, load_width)) / current
        width = comparator_targets["resistor_width"]
        length = float(round(resistor_length(resistance, width)))
        return length, resistor_ohms(length, width)

    def output_capacitance(self, corner, supply):
        """The comparator output's load: the sense inverter's gates and the wiring."""
        capacitance = self.targets["comparator"]["output_wiring"]
        for name in ("sense_n", "sense_p"):
            device = self.targets["driver"][name]
            capacitance += device["w"] * self.table(device["model"], corner).at("cgg_w", device["l"], supply / 2,
                                                                                DIODE_VOLTAGE)
        return capacitance

    def turn_off_delay(self, corner, on_resistance, current, supply):
        """Delay error of the turn-off on the drop row's sensed slope, scaled to the pass device's
        on-resistance, with the output swinging to half the supply."""
        slope = self.solved.slope * on_resistance / self.solved.switch
        return comparator.ramp_delay_error(self.output_capacitance(corner, supply), supply / 2, slope, current,
                                           corner.temp)

    def margin(self, corner, pass_width, resistance_widths, input_width, load_width, resistance):
        """Offset sigma, delay error and sensing margin of one comparator size at one corner."""
        comparator_targets = self.targets["comparator"]
        supply = self.spec.storage
        current = self.bias_current(corner, supply, load_width, resistance)
        inputs = self.table(comparator_targets["input_model"], corner)
        load = self.table(comparator_targets["load_model"], corner)
        length_n, length_p = comparator_targets["input_length"], comparator_targets["load_length"]

        input_gm_id = inputs.at("gm_id", length_n, inputs.vgs_at(current / input_width, length_n, DIODE_VOLTAGE),
                                DIODE_VOLTAGE)
        load_gm_id = load.at("gm_id", length_p, load.vgs_at(current / load_width, length_p, DIODE_VOLTAGE),
                             DIODE_VOLTAGE)
        pair = math.hypot(comparator.threshold_sigma(comparator_targets["input_model"], input_width, length_n),
                          comparator.threshold_sigma(comparator_targets["input_model"],
                                                     input_width * comparator_targets["early_ratio"], length_n))
        loads = math.sqrt(2) * comparator.threshold_sigma(comparator_targets["load_model"], load_width, length_p)
        sigma = comparator.offset_sigma(input_gm_id, pair, load_gm_id, loads, corner.temp)

        delay = self.turn_off_delay(corner, resistance_widths[corner.name] / pass_width, current, supply)
        sensed = resistance_widths[corner.name] / pass_width * self.solved.peak
        room = comparator.sensing_margin(sigma, delay, self.targets["pass"]["peak_drop"], comparator_targets["margin_share"])
        return {"sigma": sigma, "delay": delay, "sensed": sensed, "margin": room, "current": current}

    # wait flag

    def release(self, corner, load_width, resistance, wait_length):
        """Bias current and supply at which the wait flag falls: the wait input, whose gate sits the
        resistor's drop above the bias diode's, then sinks the current that the wait load sources."""
        comparator_targets = self.targets["comparator"]
        diode = comparator_targets["bias_input"]
        wait_width = comparator_targets["wait_input_width"]
        share = self.wait_load_width(load_width) / load_width
        inputs = self.table(diode["model"], corner)

        def excess(log_current):
            current = math.exp(log_current)
            gate = inputs.vgs_at(current / diode["w"], diode["l"], DIODE_VOLTAGE) + current * resistance
            sunk = wait_width * inputs.at("id_w", wait_length, gate, DIODE_VOLTAGE)
            return math.log(sunk / (share * current))

        high = math.log(self.bias_current(corner, self.spec.storage, load_width, resistance))
        low = math.log(self.bias_floor(corner, load_width))
        if excess(high) <= 0:
            raise RumpaError(f"the wait flag stays up at {corner.name} with the full bias of {self.spec.storage} V")
        if excess(low) > 0:
            raise RumpaError(f"the wait flag of length {wait_length} um falls at {corner.name} before the bias "
                             f"leaves its leakage floor")
        current = math.exp(brentq(excess, low, high, xtol=1e-4))
        return current, self.diode_voltages(corner, current, load_width) + current * resistance

    def wait_load_width(self, load_width):
        return max(0.42, snap(self.targets["comparator"]["wait_share"] * load_width))

    def late_turn_off(self, corner, pass_width, current, supply):
        """Delay error of the turn-off at a bias current and supply, against the early turn-off that the
        anode input's extra width gives, kT/q times the log of the width ratio; positive when late.

        The sensed slope is the drop row's. At a lower supply the pass device is weaker and the slope
        steeper, but a late turn-off then passes a reverse charge of about C V / (gms R), which falls
        as the on-resistance rises."""
        delay = self.turn_off_delay(corner, self.resistance_width(corner) / pass_width, current, supply)
        early = comparator.thermal_voltage(corner.temp) * math.log(self.targets["comparator"]["early_ratio"])
        return delay - early

    def size_wait(self, pass_width, load_width, resistance):
        """The shortest wait input whose flag falls, at every corner, at a supply below the drop row's
        storage level by the release margin, and only once the comparator turns off before the forward
        voltage reverses."""
        comparator_targets = self.targets["comparator"]
        ceiling = self.spec.storage - comparator_targets["release_margin"]
        for length in sorted(comparator_targets["wait_input_lengths"]):
            points = {}
            for corner in self.spec.corners:
                try:
                    points[corner] = self.release(corner, load_width, resistance, length)
                except RumpaError:
                    break
            if len(points) < len(self.spec.corners):
                continue
            late = {corner.name: self.late_turn_off(corner, pass_width, current, supply)
                    for corner, (current, supply) in points.items()}
            if all(supply <= ceiling for _, supply in points.values()) and max(late.values()) <= 0:
                self.report["release"] = {corner.name: {"current": current, "supply": supply, "late": late[corner.name]}
                                          for corner, (current, supply) in points.items()}
                return length, worst(late)[0]
        raise RumpaError("no wait input length in the design targets releases the comparator below the drop row's "
                         "storage level and only once it turns off in time")

    def size_comparator(self, pass_width, resistance_widths):
        comparator_targets = self.targets["comparator"]
        length_n, length_p = comparator_targets["input_length"], comparator_targets["load_length"]
        share = comparator_targets["hysteresis_share"]
        choices = []
        for input_width in comparator_targets["input_widths"]:
            for load_width in comparator_targets["load_widths"]:
                anode_width = snap(input_width * comparator_targets["early_ratio"])
                resistor, resistance = self.bias_resistor(load_width)
                results = {corner.name: self.margin(corner, pass_width, resistance_widths, input_width, load_width, resistance)
                           for corner in self.spec.corners}
                corner_name, shortfall = worst({name: -result["margin"] for name, result in results.items()})
                sigma = max(result["sigma"] for result in results.values())
                area = (anode_width + input_width) * length_n + (3 + share) * load_width * length_p
                if shortfall <= 0 and sigma <= comparator_targets["offset_sigma"]:
                    choices.append((area, input_width, load_width, anode_width, resistor, resistance, corner_name,
                                    results))
        if not choices:
            raise RumpaError("no comparator size in the design targets meets the offset target and the sensing margin")
        area, input_width, load_width, anode_width, resistor, resistance, corner_name, results = min(
            choices, key=lambda item: item[0])
        wait_length, wait_corner = self.size_wait(pass_width, load_width, resistance)
        self.report["worst_corner"]["comparator"] = corner_name
        self.report["worst_corner"]["wait"] = wait_corner
        self.report["comparator_widths"] = {"cathode_input": float(input_width), "load": float(load_width)}
        self.report["comparator"] = {name: {key: float(value) for key, value in result.items()}
                                     for name, result in results.items()}
        model_n, model_p = comparator_targets["input_model"], comparator_targets["load_model"]
        switch = comparator_targets["switch"]
        diode = comparator_targets["bias_input"]
        return {
            "anode_input": {"model": model_n, "w": anode_width, "l": length_n, "corner": corner_name},
            "cathode_input": {"model": model_n, "w": float(input_width), "l": length_n, "corner": corner_name},
            "load": {"model": model_p, "w": float(load_width), "l": length_p, "corner": corner_name},
            "bias_load": {"model": model_p, "w": float(load_width), "l": length_p, "corner": corner_name},
            "bias_input": {"model": diode["model"], "w": float(diode["w"]), "l": float(diode["l"])},
            "hysteresis_load": {"model": model_p, "w": max(0.42, snap(share * load_width)), "l": length_p,
                                "corner": corner_name},
            "hysteresis_switch": dict(switch),
            "wait_load": {"model": model_p, "w": self.wait_load_width(load_width), "l": length_p, "corner": wait_corner},
            "wait_input": {"model": diode["model"], "w": float(comparator_targets["wait_input_width"]),
                           "l": float(wait_length), "corner": wait_corner},
            "bias": {"model": "res_xhigh_po", "w": comparator_targets["resistor_width"], "l": resistor},
        }

    def size(self):
        count = stages.stage_count(self.targets["pump"]["storage"], self.spec.vpeak, self.targets["pass"]["peak_drop"])
        self.report["stages"] = count
        pass_device, resistance_widths = self.size_pass()
        pump = self.size_pump(pass_device)
        startup = self.size_startups(pump)
        comparator_sizes = self.size_comparator(pass_device["w"], resistance_widths)
        clamp, self.report["clamp"] = size_clamp(self.spec, self.targets["clamp"], self.work / "clamp")
        selector = self.targets["selector"]
        return {
            "switch_n": {"pass": pass_device, "selector": dict(selector)},
            "switch_p": {"pass": dict(self.targets["switch_p"]["pass"])},
            "comparator": comparator_sizes,
            "driver": {name: dict(device) for name, device in self.targets["driver"].items()},
            "pump": pump,
            "startup": startup,
            "clamp": clamp,
        }
