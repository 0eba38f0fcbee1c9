import dataclasses
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from rumpa import sizes as sizes_module
from rumpa.gmid.lookup import load as load_table
from rumpa.checks import prediction as check
from rumpa.checks.prediction import compare, main, operating_point, simulate
from rumpa.sizing import Sizer
from rumpa.sizing.inputs import read_spec, read_targets
from rumpa.sizing.predict import Prediction, predict
from rumpa.sizing.resistor import resistor_ohms

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "signoff" / "active_diode.limits.toml"
TARGETS = ROOT / "design" / "targets.toml"
SIZES = ROOT / "design" / "sizes.toml"
CELLS = ROOT / "cells"
TABLES = ROOT / "build" / "tables"

DROP_MV = 20.0
POWER_UW = 0.05
SIMULATED = {"conduction": {"drop_mv": DROP_MV}, "power": {"active_uw": POWER_UW}}


@pytest.fixture(scope="module")
def sizer(tmp_path_factory):
    if not (TABLES / "done").is_file():
        pytest.fail("build/tables is missing; the prediction tests run after make tables")
    return Sizer(read_spec(SPEC), read_targets(TARGETS), TABLES, tmp_path_factory.mktemp("predict"))


@pytest.fixture(scope="module")
def predicted(sizer):
    sizes = sizes_module.load(SIZES)
    return predict(sizes, operating_point(sizer, sizes))


@pytest.fixture(scope="module")
def simulated_drop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("conduction")
    return simulate("conduction", folder, read_spec(SPEC), CELLS)["drop_mv"]


def prediction(drop_factor, power_factor):
    """A prediction the given factors away from SIMULATED."""
    power = power_factor * POWER_UW * 1e-6
    return Prediction(stages=4, output_resistance=46e3, current=8.7e-6, drop=drop_factor * DROP_MV / 1000,
                      power=power, bias=27e-9, gate_charge=1.3e-14, bias_power=power - 1.6e-12)


def fake_design(monkeypatch, predicted):
    monkeypatch.setattr(check, "Sizer", lambda *arguments: None)
    monkeypatch.setattr(check, "operating_point", lambda sizer, sizes: None)
    monkeypatch.setattr(check, "predict", lambda sizes, point: predicted)


def fake_benches(monkeypatch, results):
    monkeypatch.setattr(check, "simulate", lambda bench, folder, spec, cells: results[bench])


def arguments(work):
    return ["--spec", str(SPEC), "--targets", str(TARGETS), "--sizes", str(SIZES), "--cells", str(CELLS),
            "--work", str(work)]


def run_check(capsys, tmp_path):
    try:
        main(arguments(tmp_path))
        code = 0
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    return code, out, err


def shown(factor):
    return f"factor {max(factor, 1 / factor):.3f}"


@pytest.mark.parametrize("factor, passes", [(1.39, True), (1.41, False), (1 / 1.39, True), (1 / 1.41, False)])
def test_factor_limit_on_both_sides(capsys, factor, passes):
    assert compare("forward drop", factor * DROP_MV, DROP_MV, "mV") is passes
    assert shown(factor) in capsys.readouterr().out


@pytest.mark.parametrize("drop_factor, power_factor, passes", [
    (1.1, 1.3, True),
    (1.3, 1.1, True),
    (1.1, 1.5, False),
    (1.5, 1.1, False),
    (1 / 1.5, 1 / 1.1, False),
    (1 / 1.1, 1 / 1.5, False),
])
def test_worse_factor_decides(capsys, monkeypatch, tmp_path, drop_factor, power_factor, passes):
    fake_design(monkeypatch, prediction(drop_factor, power_factor))
    fake_benches(monkeypatch, SIMULATED)

    code, out, err = run_check(capsys, tmp_path)

    drop_line, power_line = [line for line in out.splitlines() if line.startswith(("forward drop", "active power"))]
    assert shown(drop_factor) in drop_line
    assert shown(power_factor) in power_line
    if passes:
        assert code == 0, err
        assert out.endswith("prediction check passed\n")
    else:
        assert code == 1
        assert out.endswith("prediction check failed\n")


def log_without_raw(folder, name, deck, minutes=10, init=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.log").write_text(
        "bench_period        =  1.00000e-02\nbench_settle        =  4.00000e+01\nbench_window        =  4.00000e+01\n")
    return ""


def no_output(folder, name, deck, minutes=10, init=()):
    folder.mkdir(parents=True, exist_ok=True)
    return ""


@pytest.mark.parametrize("run, message", [
    (log_without_raw, "conduction.raw: no such raw file"),
    (no_output, "run.log: no such log"),
])
def test_bench_run_without_its_output_fails(capsys, monkeypatch, tmp_path, run, message):
    fake_design(monkeypatch, prediction(1.0, 1.0))
    monkeypatch.setattr(check.spice, "run", run)

    code, out, err = run_check(capsys, tmp_path)

    assert code == 2
    assert "prediction check passed" not in out
    assert err.startswith("rumpa: error:") and err.count("\n") == 1
    assert message in err


@pytest.mark.parametrize("drop", [float("nan"), 0.0, -DROP_MV])
def test_garbled_simulated_drop_fails(capsys, monkeypatch, tmp_path, drop):
    fake_design(monkeypatch, prediction(1.0, 1.0))
    fake_benches(monkeypatch, {**SIMULATED, "conduction": {"drop_mv": drop}})

    code, out, err = run_check(capsys, tmp_path)

    assert code == 1
    assert "forward drop" in out and "factor inf, outside" in out
    assert out.endswith("prediction check failed\n")


def test_result_without_a_drop_does_not_pass(capsys, monkeypatch, tmp_path):
    fake_design(monkeypatch, prediction(1.0, 1.0))
    fake_benches(monkeypatch, {**SIMULATED, "conduction": {"reverse_pct": 0.0}})

    # it must not pass, however it stops
    with pytest.raises(BaseException) as stop:
        main(arguments(tmp_path))

    assert getattr(stop.value, "code", 1) != 0
    assert "prediction check passed" not in capsys.readouterr().out


def test_result_without_a_drop_fails_with_a_message(capsys, monkeypatch, tmp_path):
    fake_design(monkeypatch, prediction(1.0, 1.0))
    fake_benches(monkeypatch, {**SIMULATED, "conduction": {"reverse_pct": 0.0}})

    code, out, err = run_check(capsys, tmp_path)

    assert code == 2
    assert err.startswith("rumpa: error:") and "drop_mv" in err


def test_halved_drop_fails_against_the_simulated_drop(capsys, monkeypatch, tmp_path, predicted, simulated_drop):
    assert compare("forward drop", 1000 * predicted.drop, simulated_drop, "mV")
    fake_design(monkeypatch, dataclasses.replace(predicted, drop=predicted.drop / 2))

    # the power agrees, so the drop alone decides
    power = {"active_uw": 1e6 * predicted.power}
    fake_benches(monkeypatch, {"conduction": {"drop_mv": simulated_drop}, "power": power})

    code, out, err = run_check(capsys, tmp_path)

    assert code == 1
    factor = float(re.search(r"forward drop: .* factor ([0-9.]+), outside", out).group(1))
    assert factor == pytest.approx(2 * simulated_drop / (1000 * predicted.drop), abs=1e-3)


def test_gate_charge_against_hand_calculation(predicted):
    pass_device = tomllib.loads(SIZES.read_text())["switch_n"]["pass"]

    # pass gate at the 1.2 V storage, 50 mV across, switched at 100 Hz
    capacitance = load_table(TABLES, pass_device["model"], "tt").at("cgg_w", pass_device["l"], 1.2, 0.05) * pass_device["w"]

    # approx's default absolute tolerance of 1e-12 would pass any figure of femtocoulombs or picowatts
    assert predicted.gate_charge == pytest.approx(capacitance * 1.2, rel=1e-9, abs=0)
    assert predicted.power - predicted.bias_power == pytest.approx(capacitance * 1.2**2 * 100, rel=1e-6, abs=0)


def test_bias_power_against_hand_calculation(sizer, predicted):
    sizes = tomllib.loads(SIZES.read_text())
    comparator, pass_device = sizes["comparator"], sizes["switch_n"]["pass"]
    load, diode, resistor = comparator["bias_load"], comparator["bias_input"], comparator["bias"]
    load_curves = load_table(TABLES, load["model"], "tt")
    diode_curves = load_table(TABLES, diode["model"], "tt")
    resistance = resistor_ohms(resistor["l"], resistor["w"])

    # bias branch at 1.2 V, both diodes at 0.45 V across
    def excess(current):
        return (1.2 - load_curves.vgs_at(current / load["w"], load["l"], 0.45)
                - diode_curves.vgs_at(current / diode["w"], diode["l"], 0.45) - current * resistance)

    # the sizer stops its own search within 1e-4 of the current's log
    bias = brentq(excess, 10e-9, 45e-9, rtol=1e-9)
    assert predicted.bias == pytest.approx(bias, rel=2e-4)

    # share of the cycle in which D4N of the ladder conducts over 1% of its peak, with every switch at
    # the pass device's on-resistance at tt, 1.2 V on its gate and 50 mV across
    density = load_table(TABLES, pass_device["model"], "tt").at("id_w", pass_device["l"], 1.2, 0.05)
    ladder = sizer.solve(0.05 / density / pass_device["w"])
    forward = -ladder.waves["x2n"]
    conducting = (forward > 0.01 * forward.max()).astype(float)
    duty = np.trapezoid(conducting, ladder.time) / (ladder.time[-1] - ladder.time[0])
    assert 0.1 < duty < 0.5

    # the bias branch, the anode branch and the wait load always, and the mirror while D4N conducts
    wait = comparator["wait_load"]["w"] / load["w"]
    assert predicted.bias_power == pytest.approx(1.2 * bias * (2 + wait + duty), rel=2e-4, abs=0)
