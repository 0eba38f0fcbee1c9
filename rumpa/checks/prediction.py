import argparse
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rumpa import sizes as sizes_module
from rumpa import spice
from rumpa.equations import stages
from rumpa.errors import RumpaError, command
from rumpa.kit import model_library
from rumpa.measure.bench import read_log
from rumpa.measure.figures import conduction, power, steady
from rumpa.sizing import Sizer
from rumpa.sizing.inputs import PUMP_POSITIONS, design_options, read_spec, read_targets
from rumpa.sizing.predict import Point, predict, predict_pump
from rumpa.sizing.resistor import resistor_ohms

FACTOR = 1.4
ROOT = Path(__file__).resolve().parents[2]


# each bench with the cells it instances and the measurement of its run
BENCHES = {
    "conduction": (("switch_n", "active_diode"), conduction),
    "power": (("switch_n", "active_diode"), power),
    "steady": (("switch_n", "switch_p", "active_diode", "pump"), steady),
    "pump_power": (("switch_n", "switch_p", "active_diode", "pump"), power),
}


def simulate(bench, folder, spec, cells):
    """Run one of the benches at tt and the drop row's point on the committed schematics."""
    typical = next(corner for corner in spec.corners if corner.table == "tt")
    names, measure = BENCHES[bench]
    lines = [f"* {bench} bench for the prediction check", f".lib {model_library()} tt", f".temp {typical.temp}",
             f".param vdd={spec.storage} vpeak={spec.vpeak}"]
    lines += [f".include {Path(cells) / name}.spice" for name in names]
    lines += [f".include {ROOT / 'benches' / bench}.sp", ".end", ""]
    spice.run(folder, "run", "\n".join(lines), minutes=30, init=[f"setcs sourcepath = ( $sourcepath '{ROOT}' )"])
    return measure(folder, read_log(folder / "run.log"))


def operating_point(sizer, sizes):
    """The drop row's point at tt, with the bias current of the sized comparator, from the sizer's
    models."""
    spec, targets = sizer.spec, sizer.targets
    typical = next(corner for corner in spec.corners if corner.table == "tt")
    comparator = sizes["comparator"]
    resistor = comparator["bias"]
    bias = sizer.bias_current(typical, spec.storage, comparator["load"]["w"], resistor_ohms(resistor["l"], resistor["w"]))
    models = {device["model"] for devices in sizes.values() for device in devices.values()} - {"res_xhigh_po"}
    return Point(
        vpeak=spec.vpeak, storage=spec.storage,
        stages=stages.stage_count(targets["pump"]["storage"], spec.vpeak, targets["pass"]["peak_drop"]),
        frequency=targets["pump"]["frequency"],
        drives={name: targets["pump_switches"][name]["drive"] for name in PUMP_POSITIONS},
        tables={model: sizer.table(model, typical) for model in models},
        solve=sizer.ladder.solve, bias=bias,
    )


def figure(results, name, bench):
    if name not in results:
        raise RumpaError(f"the {bench} bench gave no {name}; it gave {', '.join(results) or 'nothing'}")
    return results[name]


def compare(name, predicted, simulated, unit):
    ratio = max(predicted / simulated, simulated / predicted) if predicted > 0 and simulated > 0 else float("inf")
    verdict = "within" if ratio <= FACTOR else "outside"
    print(f"{name}: predicted {predicted:.4g} {unit}, ngspice {simulated:.4g} {unit}, factor {ratio:.3f}, "
          f"{verdict} {FACTOR}")
    return ratio <= FACTOR


@command
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m rumpa.checks.prediction",
                                     description="Compare the sizer's predictions with ngspice on the schematic.")
    design_options(parser)
    parser.add_argument("--block", choices=("cell", "pump"), default="cell")
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--work", default="build/prediction")
    options = parser.parse_args(arguments)

    spec = read_spec(options.spec)
    targets = read_targets(options.targets)
    sizes = sizes_module.load(options.sizes)
    estimate = predict if options.block == "cell" else predict_pump
    with tempfile.TemporaryDirectory() as work:
        predicted = estimate(sizes, operating_point(Sizer(spec, targets, options.tables, work), sizes))

    # the cell's benches, or the pump's
    work = Path(options.work).resolve() / options.block
    cells = Path(options.cells).resolve()
    drop_bench, power_bench = ("conduction", "power") if options.block == "cell" else ("steady", "pump_power")
    with ThreadPoolExecutor(max_workers=2) as pool:
        drop_run = pool.submit(simulate, drop_bench, work / drop_bench, spec, cells)
        power_run = pool.submit(simulate, power_bench, work / power_bench, spec, cells)
        drops = drop_run.result()
        simulated_power = figure(power_run.result(), "active_uw", power_bench)

    if options.block == "cell":
        print(f"operating point: {spec.vpeak} V peak, {spec.storage} V storage, tt; {predicted.stages} stages, "
              f"output resistance {predicted.output_resistance / 1000:.2f} kohm, current {predicted.current * 1e6:.3f} uA")
        passed = compare("forward drop", 1000 * predicted.drop, figure(drops, "drop_mv", drop_bench), "mV")
    else:
        simulated = {name: figure(drops, f"drop_mv_{name}", drop_bench) for name in predicted.drops}
        worst = max(simulated, key=simulated.get)
        print(f"operating point: {spec.vpeak} V peak, {spec.storage} V storage, tt; pump current "
              f"{predicted.current * 1e6:.3f} uA; worst position predicted {predicted.worst}, ngspice {worst}")
        passed = compare("worst forward drop", 1000 * predicted.drops[predicted.worst], simulated[worst], "mV")
    passed &= compare("active power", 1e6 * predicted.power, simulated_power, "uW")
    if not passed:
        print("prediction check failed")
        raise SystemExit(1)
    print("prediction check passed")


if __name__ == "__main__":
    main()
