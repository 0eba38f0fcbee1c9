import shutil
import tomllib
from pathlib import Path

import pytest

from rumpa import sizing
from rumpa.errors import RumpaError
from rumpa.sizing import Sizer, read_spec, read_targets, worst
from rumpa.sizing.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "signoff" / "active_diode.limits.toml"
TARGETS = ROOT / "design" / "targets.toml"
TABLES = ROOT / "build" / "tables"


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    if not (TABLES / "done").is_file():
        pytest.fail("build/tables is missing; the sizer tests run after make tables")
    folder = tmp_path_factory.mktemp("sizer")
    sizer = Sizer(read_spec(SPEC), read_targets(TARGETS), TABLES, folder)
    return sizer, sizer.size()


@pytest.mark.parametrize("values, corner", [
    ({"tt": 1.0, "ss_cold": 2.0, "ff_hot": 3.0}, "ff_hot"),
    ({"ff_hot": 3.0, "ss_cold": 2.0, "tt": 1.0}, "ff_hot"),
    ({"tt": 3.0, "ss_cold": 2.0, "ff_hot": 1.0}, "tt"),
    ({"ff_hot": 1.0, "ss_cold": 2.0, "tt": 3.0}, "tt"),
    ({"tt": 1.0, "ss_cold": 3.0, "ff_hot": 2.0}, "ss_cold"),
])
def test_worst_corner_is_the_greatest_in_either_order(values, corner):
    assert worst(values) == (corner, values[corner])


def test_worst_of_nothing_fails():
    with pytest.raises(RumpaError):
        worst({})


def test_spec_gives_the_drop_rows_point():
    spec = read_spec(SPEC)

    assert (spec.vpeak, spec.storage, spec.drop_limit) == (0.22, 1.2, 0.04)
    assert [(corner.name, corner.table) for corner in spec.corners] == [("tt", "tt"), ("ss_cold", "ss"), ("ff_hot", "ff")]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('name = "forward_drop"\n', 'name = "drop"\n', 1), "one forward_drop row"),
    (lambda text: text.replace('process = "ss"', 'process = "nokit"'), "which the tables lack"),
    (lambda text: text.replace("temp = -40", "temp = -30"), "at -30 C"),
    (lambda text: text.replace("at = {vpeak = 0.22, vdd = 1.2}", "at = {vpeak = [0.22, 0.4], vdd = 1.2}", 1),
     "single numbers"),
    (lambda text: text + "\n[[spec\n", "not valid TOML"),
])
def test_bad_spec_fails(tmp_path, edit, message):
    path = tmp_path / "limits.toml"
    path.write_text(edit(SPEC.read_text()))

    with pytest.raises(RumpaError, match=message):
        read_spec(path)


def test_missing_spec_and_targets_fail(tmp_path):
    with pytest.raises(RumpaError, match="no such specification"):
        read_spec(tmp_path / "absent.toml")
    with pytest.raises(RumpaError, match="no such design targets"):
        read_targets(tmp_path / "absent.toml")
    (tmp_path / "targets.toml").write_text("[pump]\nstorage = 1.5\n")
    with pytest.raises(RumpaError, match=r"need a \[pass\] table"):
        read_targets(tmp_path / "targets.toml")


def test_missing_tables_fail(tmp_path):
    with pytest.raises(RumpaError, match="no such table"):
        Sizer(read_spec(SPEC), read_targets(TARGETS), tmp_path, tmp_path)


def test_garbled_table_fails(tmp_path):
    for path in TABLES.glob("*.csv"):
        shutil.copy(path, tmp_path / path.name)
    (tmp_path / "nfet_01v8_lvt_ss.csv").write_text("l,vsb\n0.35,zero\n")

    with pytest.raises(RumpaError, match="nfet_01v8_lvt_ss.csv"):
        Sizer(read_spec(SPEC), read_targets(TARGETS), tmp_path, tmp_path)


def test_command_fails_cleanly_without_tables(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        main(["--tables", str(tmp_path), "--out", str(tmp_path / "sizes.toml")])

    assert stop.value.code == 2
    assert "no such table" in capsys.readouterr().err


def test_pass_device_meets_its_peak_drop_at_its_worst_corner(sized):
    sizer, sizes = sized
    passing = sizes["switch_n"]["pass"]
    corner = next(corner for corner in sizer.spec.corners if corner.name == passing["corner"])
    others = [other for other in sizer.spec.corners if other is not corner]

    peak = sizer.resistance_width(corner) / passing["w"] * sizer.solved.peak
    assert peak == pytest.approx(sizer.targets["pass"]["peak_drop"], rel=0.01)
    assert all(sizer.resistance_width(other) < sizer.resistance_width(corner) for other in others)
    assert sizer.report["pass_leakage_share"] < sizer.targets["pass"]["leakage_share"]


def test_comparator_meets_the_sensing_margin_and_offset_target(sized):
    sizer, sizes = sized
    results = sizer.report["comparator"]
    targets = sizer.targets["comparator"]

    assert all(result["margin"] >= 0 for result in results.values())
    assert all(result["sigma"] <= targets["offset_sigma"] for result in results.values())
    worst_corner = sizer.report["worst_corner"]["comparator"]
    assert results[worst_corner]["margin"] == min(result["margin"] for result in results.values())


def test_leakage_just_past_its_bound_fails(tmp_path, sized):
    sizer, _ = sized
    targets = read_targets(TARGETS)
    targets["pass"]["leakage_share"] = 0.999 * sizer.report["pass_leakage_share"]
    tight = Sizer(read_spec(SPEC), targets, TABLES, tmp_path)
    tight.solves = sizer.solves

    with pytest.raises(RumpaError, match="over the .* bound"):
        tight.size_pass()

    targets["pass"]["leakage_share"] = 1.001 * sizer.report["pass_leakage_share"]
    loose = Sizer(read_spec(SPEC), targets, TABLES, tmp_path)
    loose.solves = sizer.solves
    loose.size_pass()


def test_offset_target_just_under_every_candidate_fails(tmp_path, sized):
    sizer, _ = sized
    targets = read_targets(TARGETS)
    chosen = max(result["sigma"] for result in sizer.report["comparator"].values())
    targets["comparator"]["input_widths"] = [sizer.report["comparator_widths"]["cathode_input"]]
    targets["comparator"]["load_widths"] = [sizer.report["comparator_widths"]["load"]]
    targets["comparator"]["offset_sigma"] = 0.999 * chosen
    tight = Sizer(read_spec(SPEC), targets, TABLES, tmp_path)
    tight.solves = sizer.solves
    passing, resistance_width = tight.size_pass()

    with pytest.raises(RumpaError, match="meets the offset target"):
        tight.size_comparator(passing["w"], resistance_width)


def test_committed_sizes_are_the_sizers(sized, tmp_path):
    sizer, sizes = sized
    path = tmp_path / "sizes.toml"
    sizing.write_sizes(path, sizes, sizer.report,
                       ["signoff/active_diode.limits.toml", "design/targets.toml", "build/tables"])

    assert tomllib.loads(path.read_text()) == tomllib.loads((ROOT / "design" / "sizes.toml").read_text())
