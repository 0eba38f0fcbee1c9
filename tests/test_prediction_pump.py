import tomllib

import pytest

from test_prediction import CELLS, SIZES, SPEC, TABLES, TARGETS, sizer  # noqa: F401, the shared sizer fixture

from rumpa import sizes as sizes_module
from rumpa.equations import stages
from rumpa.gmid.lookup import load as load_table
from rumpa.checks import prediction as check
from rumpa.checks.prediction import main, operating_point
from rumpa.sizing import predict as predict_module
from rumpa.sizing.predict import PumpPrediction, predict, predict_pump, pump_resistances

POSITIONS = ("d4n", "d3n", "d2n", "d1n", "d1p", "d2p", "d3p", "d4p")


@pytest.fixture(scope="module")
def point(sizer):
    return operating_point(sizer, sizes_module.load(SIZES))


@pytest.fixture(scope="module")
def predicted(point):
    return predict_pump(sizes_module.load(SIZES), point)


def test_drops_follow_equation_one_by_hand(sizer, point, predicted):
    resistances = pump_resistances(sizes_module.load(SIZES), point)
    ideal = sizer.solve(1.0)
    shaped = sizer.solve(sum(resistances.values()) / 8)

    # the current from the eight drops, and each drop from the current
    output = (8 * 0.22 - 1.2) / ideal.current
    mean_drop = sum(predicted.drops.values()) / 8
    assert predicted.current == pytest.approx((8 * (0.22 - mean_drop) - 1.2) / output, rel=1e-5)
    for name in POSITIONS:
        by_hand = resistances[name] * shaped.moment / shaped.current * predicted.current
        assert predicted.drops[name] == pytest.approx(by_hand, rel=1e-5)


def test_slave_resistance_by_hand(point):
    sizes = tomllib.loads(SIZES.read_text())
    resistances = pump_resistances(sizes, point)

    # D1P at half of the 1.2 V storage, 50 mV across, and D3N at three quarters
    slave = sizes["pump"]["d1p"]
    density = load_table(TABLES, slave["model"], "tt").at("id_w", slave["l"], 0.6, 0.05)
    assert resistances["d1p"] == pytest.approx(0.05 / density / slave["w"], rel=1e-9)
    pass_device = sizes["switch_n"]["pass"]
    density = load_table(TABLES, pass_device["model"], "tt").at("id_w", pass_device["l"], 0.9, 0.05)
    assert resistances["d3n"] == pytest.approx(0.05 / density / pass_device["w"], rel=1e-9)


def test_power_by_hand(point, predicted):
    sizes = tomllib.loads(SIZES.read_text())
    cell = predict(sizes_module.load(SIZES), point)

    # two comparators, and all eight gates switched from 1.2 V at 100 Hz
    capacitance = 0
    for device in [sizes["switch_n"]["pass"]] * 2 + list(sizes["pump"].values()):
        capacitance += load_table(TABLES, device["model"], "tt").at("cgg_w", device["l"], 1.2, 0.05) * device["w"]
    assert predicted.power == pytest.approx(2 * cell.bias_power + capacitance * 1.2**2 * 100, rel=1e-9, abs=0)


@pytest.mark.parametrize("steep", ["d3n", "d4p"])
def test_worst_position_is_the_greater_in_either_place(monkeypatch, point, steep):
    resistances = dict.fromkeys(POSITIONS, 300.0)
    resistances[steep] = 500.0
    monkeypatch.setattr(predict_module, "pump_resistances", lambda sizes, point: resistances)

    predicted = predict_pump(sizes_module.load(SIZES), point)

    assert predicted.worst == steep
    assert predicted.drops[steep] == pytest.approx(predicted.drops["d2n"] * 5 / 3, rel=1e-9)


def test_flipped_stage_sign_moves_the_drop_past_the_factor(monkeypatch, point, predicted):
    monkeypatch.setattr(stages, "open_circuit", lambda count, vpeak, drop: 2 * count * (vpeak + drop))

    flipped = predict_pump(sizes_module.load(SIZES), point)

    assert flipped.drops[flipped.worst] / predicted.drops[predicted.worst] > 1.4


def pump_prediction(drop_mv, power_uw):
    drops = dict.fromkeys(POSITIONS, 0.015)
    drops["d3n"] = drop_mv / 1000
    return PumpPrediction(current=8e-6, drops=drops, worst="d3n", power=power_uw * 1e-6)


def simulated(drops, power_uw=0.17):
    return {"steady": {f"drop_mv_{name}": value for name, value in drops.items()},
            "pump_power": {"active_uw": power_uw}}


def run_pump_check(capsys, monkeypatch, tmp_path, predicted, results):
    monkeypatch.setattr(check, "Sizer", lambda *arguments: None)
    monkeypatch.setattr(check, "operating_point", lambda sizer, sizes: None)
    monkeypatch.setattr(check, "predict_pump", lambda sizes, point: predicted)
    monkeypatch.setattr(check, "simulate", lambda bench, folder, spec, cells: results[bench])
    try:
        main(["--block", "pump", "--spec", str(SPEC), "--targets", str(TARGETS), "--sizes", str(SIZES),
              "--cells", str(CELLS), "--work", str(tmp_path)])
        code = 0
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    return code, out, err


@pytest.mark.parametrize("worst_simulated, drop_mv, passes", [
    ("d3n", 27.0 * 1.39, True),
    ("d3n", 27.0 * 1.41, False),
    ("d4p", 27.0 / 1.39, True),
    ("d4p", 27.0 / 1.41, False),
], ids=["same-within", "same-past", "other-within", "other-past"])
def test_pump_check_compares_worst_with_worst(capsys, monkeypatch, tmp_path, worst_simulated, drop_mv, passes):
    drops = dict.fromkeys(POSITIONS, 10.0)
    drops[worst_simulated] = 27.0

    code, out, err = run_pump_check(capsys, monkeypatch, tmp_path, pump_prediction(drop_mv, 0.17), simulated(drops))

    assert f"ngspice {worst_simulated}" in out
    if passes:
        assert code == 0, err
        assert out.endswith("prediction check passed\n")
    else:
        assert code == 1
        assert out.endswith("prediction check failed\n")


@pytest.mark.parametrize("power_uw, passes", [(0.17 * 1.39, True), (0.17 * 1.41, False), (0.17 / 1.41, False)])
def test_pump_check_power_factor(capsys, monkeypatch, tmp_path, power_uw, passes):
    drops = dict.fromkeys(POSITIONS, 27.0)

    code, out, err = run_pump_check(capsys, monkeypatch, tmp_path, pump_prediction(27.0, power_uw), simulated(drops))

    assert (code == 0) is passes
    assert "active power" in out


def test_pump_check_without_a_position_fails(capsys, monkeypatch, tmp_path):
    drops = dict.fromkeys(POSITIONS, 27.0)
    del drops["d1p"]

    code, out, err = run_pump_check(capsys, monkeypatch, tmp_path, pump_prediction(27.0, 0.17), simulated(drops))

    assert code == 2
    assert "drop_mv_d1p" in err
    assert "prediction check passed" not in out
