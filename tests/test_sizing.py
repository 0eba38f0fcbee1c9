import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from rumpa import netlist, sizes as sizes_module, spice
from rumpa.equations import comparator
from rumpa.errors import RumpaError
from rumpa.kit import model_library
from rumpa.sizing import Sizer, worst
from rumpa.sizing.inputs import read_spec, read_targets
from rumpa.sizing.resistor import resistor_ohms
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
    pass_device = sizes["switch_n"]["pass"]
    corner = next(corner for corner in sizer.spec.corners if corner.name == pass_device["corner"])
    others = [other for other in sizer.spec.corners if other is not corner]

    peak = sizer.resistance_width(corner) / pass_device["w"] * sizer.solved.peak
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
    tight.ladder = sizer.ladder

    with pytest.raises(RumpaError, match="over the .* bound"):
        tight.size_pass()

    targets["pass"]["leakage_share"] = 1.001 * sizer.report["pass_leakage_share"]
    loose = Sizer(read_spec(SPEC), targets, TABLES, tmp_path)
    loose.ladder = sizer.ladder
    loose.size_pass()


def test_offset_target_just_under_every_candidate_fails(tmp_path, sized):
    sizer, _ = sized
    targets = read_targets(TARGETS)
    chosen = max(result["sigma"] for result in sizer.report["comparator"].values())
    targets["comparator"]["input_widths"] = [sizer.report["comparator_widths"]["cathode_input"]]
    targets["comparator"]["load_widths"] = [sizer.report["comparator_widths"]["load"]]
    targets["comparator"]["offset_sigma"] = 0.999 * chosen
    tight = Sizer(read_spec(SPEC), targets, TABLES, tmp_path)
    tight.ladder = sizer.ladder
    pass_device, resistance_width = tight.size_pass()

    with pytest.raises(RumpaError, match="meets the offset target"):
        tight.size_comparator(pass_device["w"], resistance_width)


def test_bias_branch_carries_its_target_at_tt(sized):
    sizer, sizes = sized
    resistor = sizes["comparator"]["bias"]
    typical = next(corner for corner in sizer.spec.corners if corner.table == "tt")
    current = sizer.bias_current(typical, sizer.targets["pump"]["storage"], sizes["comparator"]["load"]["w"],
                                 resistor_ohms(resistor["l"], resistor["w"]))

    assert current == pytest.approx(sizer.targets["comparator"]["bias_current"], rel=0.01)


def test_wait_flag_falls_in_time_and_below_the_drop_row(sized):
    sizer, _ = sized
    release = sizer.report["release"]
    ceiling = sizer.spec.storage - sizer.targets["comparator"]["release_margin"]

    assert set(release) == {corner.name for corner in sizer.spec.corners}
    assert all(point["supply"] <= ceiling and point["late"] <= 0 for point in release.values())
    assert sizer.report["worst_corner"]["wait"] == max(release, key=lambda name: release[name]["late"])


def release_by_ngspice(corner, sizes, folder):
    """The supply at which the committed wait flag falls through half of it, and the bias branch's
    current there, from a DC sweep of the bias branch and the wait devices."""
    devices = sizes["comparator"]
    lines = ["* bias branch and wait flag", f".lib {model_library()} {corner.table}", f".temp {corner.temp}",
             "vddc vddc 0 1.2",
             f"xbiasload pbias pbias vddc vddc {netlist.device(devices['bias_load'])}",
             f"xbias pbias nbias 0 {netlist.resistor(devices['bias'])}",
             f"xbiasinput nbias nbias 0 0 {netlist.device(devices['bias_input'])}",
             f"xwaitload wait pbias vddc vddc {netlist.device(devices['wait_load'])}",
             f"xwaitinput wait pbias 0 0 {netlist.device(devices['wait_input'])}",
             ".control", "set wr_singlescale", "option numdgt=10", "dc vddc 0.2 1.2 0.002",
             "wrdata release.txt v(wait) v(pbias) v(nbias)", ".endc", ".end", ""]
    spice.run(folder, "release", "\n".join(lines))
    supply, wait, pbias, nbias = np.loadtxt(folder / "release.txt").T

    # the flag is undefined on leakage at the lowest supplies, so the last fall through half counts
    index = np.flatnonzero(wait > supply / 2)[-1] + 1
    resistance = resistor_ohms(devices["bias"]["l"], devices["bias"]["w"])
    return supply[index], (pbias[index] - nbias[index]) / resistance


def test_release_point_against_ngspice(sized, tmp_path):
    sizer, _ = sized
    sizes = tomllib.loads((ROOT / "design" / "sizes.toml").read_text())

    for corner in sizer.spec.corners:
        supply, current = release_by_ngspice(corner, sizes, tmp_path / corner.name)
        predicted = sizer.report["release"][corner.name]
        assert supply == pytest.approx(predicted["supply"], abs=0.08)
        assert current == pytest.approx(predicted["current"], rel=0.5)


def sized_wait(sizer, sizes, targets, folder):
    """The wait input sizing on the given targets, with the sized pass device and comparator."""
    other = Sizer(read_spec(SPEC), targets, TABLES, folder)
    other.ladder = sizer.ladder
    other.size_pass()
    load_width = sizes["comparator"]["load"]["w"]
    resistance = other.bias_resistor(load_width)[1]
    return lambda: other.size_wait(sizes["switch_n"]["pass"]["w"], load_width, resistance)


def test_release_margin_just_past_fails(sized, tmp_path):
    sizer, sizes = sized
    chosen = sizes["comparator"]["wait_input"]["l"]
    highest = max(point["supply"] for point in sizer.report["release"].values())
    targets = read_targets(TARGETS)
    targets["comparator"]["wait_input_lengths"] = [chosen]

    targets["comparator"]["release_margin"] = sizer.spec.storage - highest + 1e-3
    size = sized_wait(sizer, sizes, targets, tmp_path)
    with pytest.raises(RumpaError, match="no wait input length"):
        size()

    targets["comparator"]["release_margin"] = sizer.spec.storage - highest - 1e-3
    size = sized_wait(sizer, sizes, targets, tmp_path)
    assert size()[0] == chosen


def test_turn_off_just_late_fails(sized, tmp_path):
    sizer, sizes = sized
    targets = read_targets(TARGETS)
    targets["comparator"]["wait_input_lengths"] = [sizes["comparator"]["wait_input"]["l"]]
    wiring = targets["comparator"]["output_wiring"]

    # the delay error grows as the square root of the output capacitance: the wiring at which the
    # first corner's turn-off comes just in time
    limits = []
    for corner in sizer.spec.corners:
        point = sizer.report["release"][corner.name]
        early = comparator.thermal_voltage(corner.temp) * math.log(targets["comparator"]["early_ratio"])
        total = sizer.output_capacitance(corner, point["supply"])
        limits.append(wiring + total * ((early / (point["late"] + early)) ** 2 - 1))

    for scale, fails in ((1.01, True), (0.99, False)):
        targets["comparator"]["output_wiring"] = scale * min(limits)
        size = sized_wait(sizer, sizes, targets, tmp_path)
        if fails:
            with pytest.raises(RumpaError, match="no wait input length"):
                size()
        else:
            assert size()[0] == sizes["comparator"]["wait_input"]["l"]


def test_wait_input_that_falls_on_leakage_is_refused(sized, tmp_path):
    sizer, sizes = sized
    targets = read_targets(TARGETS)
    targets["comparator"]["wait_input_lengths"] = [targets["comparator"]["bias_input"]["l"]]
    size = sized_wait(sizer, sizes, targets, tmp_path)

    with pytest.raises(RumpaError, match="no wait input length"):
        size()


def test_committed_sizes_are_the_sizers(sized, tmp_path):
    sizer, sizes = sized
    path = tmp_path / "sizes.toml"
    sizes_module.write_sizes(path, sizes, sizer.report,
                       ["signoff/active_diode.limits.toml", "design/targets.toml", "build/tables"])

    assert tomllib.loads(path.read_text()) == tomllib.loads((ROOT / "design" / "sizes.toml").read_text())
