from pathlib import Path

import numpy as np
import pytest

from test_measure import PERIOD, SETTLE, WINDOW, figures, measure, write_log, write_raw
from test_wake import CELLS, DECK, POSITIONS

from rumpa.errors import RumpaError
from rumpa.sizing import clamp as clamp_module
from rumpa.sizing.clamp import divider, knee, size_clamp
from rumpa.sizing.inputs import Corner, Spec, read_targets
from rumpa.sizing.resistor import resistor_ohms

ROOT = Path(__file__).resolve().parents[1]
TARGETS = read_targets(ROOT / "design" / "targets.toml")["clamp"]
CYCLES = SETTLE + 2 * WINDOW


def write_clamp(folder, storage, gate=None, currents=None):
    """A clamp run over SETTLE and two windows, one time point a quarter cycle, with the storage and the
    stand-in pass device's gate as given and a forward half wave through every position unless currents
    says otherwise."""
    time = PERIOD * np.arange(4 * CYCLES + 1) / 4
    columns = {"time": time, "v(vst)": storage, "v(vddc)": storage, "v(x1p)": np.full_like(time, 0.8),
               "v(ref)": np.full_like(time, 0.7), "v(xdut.gate)": np.zeros_like(time) if gate is None else gate}
    currents = currents or {}
    for name in POSITIONS:
        current, voltage = currents.get(name, (np.abs(np.sin(2 * np.pi * time / PERIOD)), np.full_like(time, 0.05)))
        columns[f"i_{name}"] = current
        columns[f"vf_{name}"] = voltage
    write_raw(folder / "clamp.raw", columns)
    write_log(folder)
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(CELLS)
    return time


def settling(time, final, overshoot=0.0, ripple=0.0):
    """Storage from 1.5 V up to its final level by the end of the settle, with an overshoot at the first
    cycle and a ripple that stays on over the windows."""
    storage = np.interp(time, [0, SETTLE * PERIOD], [1.5, final]) + ripple * np.sin(2 * np.pi * time / PERIOD)
    storage[4] += overshoot
    return storage


def test_clamp_against_hand_calculation(capsys, tmp_path):
    time = PERIOD * np.arange(4 * CYCLES + 1) / 4
    storage = settling(time, 1.64, overshoot=0.2, ripple=0.0004)
    # d1n at 1 A on three quarter-cycle points of each cycle and -0.5 A on the fourth
    current = np.where(np.arange(len(time)) % 4 == 3, -0.5, 1.0)
    write_clamp(tmp_path, storage, currents={"d1n": (current, 0.1 * current)})

    code, out, err = measure(capsys, "clamp", tmp_path)

    assert code == 0, err
    values = figures(out)
    assert values["vstore_max_v"] == pytest.approx(storage[4], abs=1e-9)
    assert values["vstore_final_v"] == pytest.approx(storage[-1], abs=1e-9)
    assert values["device_max_v"] == pytest.approx(storage[4], abs=1e-9)

    # straight lines between the points: each cycle has half a cycle at 1 A, and two flips that cross
    # zero a third of a quarter from the -0.5 A point, each a forward triangle of P/12 and a reverse of P/48
    forward_charge = 2 * WINDOW * PERIOD * (0.5 + 2 / 12)
    reverse_charge = 2 * WINDOW * PERIOD * (2 / 48)
    assert values["reverse_pct_d1n"] == pytest.approx(100 * reverse_charge / forward_charge, rel=1e-3)
    assert values["reverse_pct"] == values["reverse_pct_d1n"]


@pytest.mark.parametrize("ripple, passes", [(0.00099, True), (0.00101, False)])
def test_clamp_storage_just_past_a_millivolt_fails(capsys, tmp_path, ripple, passes):
    time = PERIOD * np.arange(4 * CYCLES + 1) / 4
    # the last point sits on a zero of the ripple, so the drift is the ripple's amplitude
    write_clamp(tmp_path, settling(time, 1.64, ripple=ripple))

    code, out, err = measure(capsys, "clamp", tmp_path)

    if passes:
        assert code == 0, err
    else:
        assert code == 2
        assert "the bench has not settled" in err


@pytest.mark.parametrize("gate, worst", [(2.0, 2.0), (0.5, 1.7)], ids=["pass-device", "storage"])
def test_clamp_device_voltage_is_the_greater(capsys, tmp_path, gate, worst):
    time = PERIOD * np.arange(4 * CYCLES + 1) / 4
    storage = settling(time, 1.7)
    gates = np.zeros_like(time)
    gates[-1] = gate
    write_clamp(tmp_path, storage, gate=gates)

    code, out, err = measure(capsys, "clamp", tmp_path)

    assert code == 0, err
    assert figures(out)["device_max_v"] == pytest.approx(worst, abs=1e-9)


def test_clamp_missing_node_fails(capsys, tmp_path):
    time = PERIOD * np.arange(4 * CYCLES + 1) / 4
    write_clamp(tmp_path, settling(time, 1.64))
    (tmp_path / "cells.spice").write_text(CELLS.replace("rload vstore vss 1k", "rload vstore other 1k"))

    code, out, err = measure(capsys, "clamp", tmp_path)

    assert code == 2
    assert "no vector for node xdut.other" in err


def test_clamp_missing_raw_fails(capsys, tmp_path):
    time = PERIOD * np.arange(4 * CYCLES + 1) / 4
    write_clamp(tmp_path, settling(time, 1.64))
    (tmp_path / "clamp.raw").unlink()

    code, out, err = measure(capsys, "clamp", tmp_path)

    assert code == 2
    assert "clamp.raw: no such raw file" in err


def test_divider_taps_by_hand():
    resistors = divider(TARGETS, 0.07)
    ohms = {name: resistor_ohms(entry["l"], entry["w"]) for name, entry in resistors.items()}
    total = sum(ohms.values())

    # taps at 0.40 + 0.035 and 0.40 - 0.035 of the supply, within the length grid's rounding
    assert total == pytest.approx(TARGETS["divider"], rel=1e-4)
    assert (ohms["middle"] + ohms["bottom"]) / total == pytest.approx(0.435, abs=1e-5)
    assert ohms["bottom"] / total == pytest.approx(0.365, abs=1e-5)


@pytest.mark.parametrize("gap", [0.0, 0.81, -0.01])
def test_divider_gap_outside_the_common_share_fails(gap):
    with pytest.raises(RumpaError, match="does not fit"):
        divider(TARGETS, gap)


def test_knee_interpolates_in_the_log_of_the_current():
    supply = np.array([1.60, 1.61, 1.62])
    current = np.array([1e-7, 1e-6, 1e-5])

    assert knee(supply, current, 1e-6) == pytest.approx(1.61)
    assert knee(supply, current, np.sqrt(1e-6 * 1e-5)) == pytest.approx(1.615)
    assert knee(supply, current, 2e-5) is None


CORNERS = (Corner("tt", "tt", 27.0), Corner("ss_cold", "ss", -40.0), Corner("ff_hot", "ff", 85.0))
SPEC = Spec(0.22, 1.2, 0.04, CORNERS)


def fake_clamp(monkeypatch, corners):
    """A clamp whose knee at tt falls linearly with the gap through the target at 0.072, and whose other
    corners read as given."""
    def measure(clamp, chosen, targets, work):
        gap = clamp_module.GAPS[-1]
        results = {}
        for corner in chosen:
            if corner.name == "tt":
                results["tt"] = {"knee": TARGETS["knee"] - 10 * (gap - 0.072), "idle": 50e-9}
            else:
                results[corner.name] = corners[corner.name]
        return results

    def sizes(targets, gap):
        clamp_module.GAPS.append(gap)
        return {}

    monkeypatch.setattr(clamp_module, "GAPS", [], raising=False)
    monkeypatch.setattr(clamp_module, "measure", measure)
    monkeypatch.setattr(clamp_module, "sizes", sizes)


@pytest.mark.parametrize("first, second", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
@pytest.mark.parametrize("figure, past, message", [
    ("knee", TARGETS["knee_max"] + 0.001, "over the 1.69 V bound"),
    ("idle", TARGETS["idle_current"] * 1.01, "over its 80 nA share"),
])
def test_clamp_just_past_a_bound_at_either_corner_fails(monkeypatch, tmp_path, first, second, figure, past, message):
    good = {"knee": TARGETS["knee_max"] - 0.001, "idle": TARGETS["idle_current"] * 0.99}
    fake_clamp(monkeypatch, {first: {**good, figure: past}, second: good})

    with pytest.raises(RumpaError, match=message) as error:
        size_clamp(SPEC, TARGETS, tmp_path)

    assert first in str(error.value)


def test_clamp_just_inside_its_bounds_is_sized(monkeypatch, tmp_path):
    good = {"knee": TARGETS["knee_max"] - 0.001, "idle": TARGETS["idle_current"] * 0.99}
    fake_clamp(monkeypatch, {"ss_cold": good, "ff_hot": good})

    _, report = size_clamp(SPEC, TARGETS, tmp_path)

    assert report["gap"] == pytest.approx(0.072, abs=TARGETS["knee_tolerance"] / 10)
    assert report["corners"]["tt"]["knee"] == pytest.approx(TARGETS["knee"], abs=TARGETS["knee_tolerance"])


def clamp_line(old, new):
    def edit(text):
        head, tail = text.split("[clamp]", 1)
        assert old in tail
        return head + "[clamp]" + tail.replace(old, new, 1)
    return edit


@pytest.mark.parametrize("edit, message", [
    (clamp_line("knee = 1.635", "knee = 1.7"), "must lie under knee_max"),
    (clamp_line("divider = 40e6", "divider = -40e6"), "divider must be a positive number"),
    (clamp_line("gap_start = [0.071, 0.074]", "gap_start = [0.071, 0.071]"), "gap_start must be"),
    (clamp_line('shunt = { model = "nfet_01v8"', 'shunt = { model = "nfet_nokit"'), "shunt must be"),
    (clamp_line("common = 0.40", "common = 0.40\nextra = 1"), "unknown entries extra"),
    (lambda text: text.split("[clamp]")[0], "need a \\[clamp\\] table"),
], ids=["knee-over-bound", "negative-divider", "equal-gaps", "unknown-model", "unknown-key", "missing"])
def test_bad_clamp_targets_fail(tmp_path, edit, message):
    path = tmp_path / "targets.toml"
    path.write_text(edit((ROOT / "design" / "targets.toml").read_text()))

    with pytest.raises(RumpaError, match=message):
        read_targets(path)
