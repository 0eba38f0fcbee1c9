import copy
import math
from pathlib import Path

import numpy as np
import pandas
import pytest

from rumpa.errors import RumpaError
from rumpa.kit import GRID
from rumpa.sizing import Sizer, lowest, nearest_edge, storage_levels
from rumpa.sizing.inputs import PUMP_POSITIONS, read_spec, read_targets

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "signoff" / "active_diode.limits.toml"
TARGETS = ROOT / "design" / "targets.toml"
TABLES = ROOT / "build" / "tables"

# gate drive of each position and of its sensed switch at 1.2 V storage: D4N has the whole storage, D3N
# three quarters of it
DRIVES = {"d2n": (0.9, 1.2), "d1n": (0.6, 0.9), "d1p": (0.6, 1.2), "d2p": (0.9, 0.9), "d3p": (0.9, 1.2),
          "d4p": (1.2, 0.9)}

HAIR = 1e-6


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    if not (TABLES / "done").is_file():
        pytest.fail("build/tables is missing; the sizer tests run after make tables")
    folder = tmp_path_factory.mktemp("sizer")
    sizer = Sizer(read_spec(SPEC), read_targets(TARGETS), TABLES, folder)
    return sizer, sizer.size()


def edited(sizer, edit):
    """The sized sizer on a copy of its targets that the edit changes, sharing its tables and ladder."""
    other = copy.copy(sizer)
    other.targets = copy.deepcopy(sizer.targets)
    other.report = {"worst_corner": {}}
    edit(other.targets["pump_switches"])
    return other


def only_chosen(sizes, name):
    """An edit that leaves a position only its chosen model and length."""
    chosen = sizes["pump"][name]

    def edit(switches):
        switches[name]["models"] = [chosen["model"]]
        switches["lengths"] = [chosen["l"]]

    return edit


@pytest.mark.parametrize("name", PUMP_POSITIONS)
def test_gate_drive_by_hand(sized, name):
    sizer, sizes = sized
    drive, sensed_drive = DRIVES[name]
    chosen = sizes["pump"][name]
    pass_device = sizes["switch_n"]["pass"]

    assert sizer.pump_drives(name) == pytest.approx((drive, sensed_drive))
    for corner in sizer.spec.corners:
        slave = 0.05 / sizer.table(chosen["model"], corner).at("id_w", chosen["l"], drive, 0.05) / chosen["w"]
        sensed = (0.05 / sizer.table(pass_device["model"], corner).at("id_w", pass_device["l"], sensed_drive, 0.05)
                  / pass_device["w"])
        assert sizer.report["pump"][name]["ratios"][corner.name] == pytest.approx(slave / sensed, rel=1e-9)


def band_of(sizer, name):
    switches = sizer.targets["pump_switches"]
    return switches["band"][switches[name]["phase"]]


@pytest.mark.parametrize("name", PUMP_POSITIONS)
def test_slave_stays_in_the_band_at_its_smallest_gate(sized, name):
    sizer, sizes = sized
    switches = sizer.targets["pump_switches"]
    low, high = band_of(sizer, name)
    report = sizer.report["pump"][name]
    chosen = sizes["pump"][name]
    pass_device = sizes["switch_n"]["pass"]

    assert all(ratio <= high for ratio in report["ratios"].values())
    assert all(ratio >= low for ratio in report["lows"].values())
    assert report["spread"] <= high / low
    assert chosen["w"] / chosen["fingers"] <= switches["finger_width"]
    assert chosen["corner"] == nearest_edge(report["lows"], report["ratios"], band_of(sizer, name))[0]
    if switches[name]["idles"]:
        assert report["leakage_share"] <= switches["leakage_share"]

    # the lower edge holds at every storage of the range, by the tables alone
    for storage in storage_levels(switches["storage_range"]):
        drive, sensed_drive = DRIVES[name][0] * storage / 1.2, DRIVES[name][1] * storage / 1.2
        for corner in sizer.spec.corners:
            slave = sizer.resistance_width(corner, chosen["w"], drive, chosen["model"], chosen["l"])
            sensed = sizer.resistance_width(corner, pass_device["w"], sensed_drive)
            assert slave / sensed >= low * (1 - 1e-9)

    # every smaller gate that fits the band leaks over the bound
    for model in switches[name]["models"]:
        for length in switches["lengths"]:
            other = sizer.pump_candidate(name, model, length, pass_device)
            if other["fits"] and other["w"] * other["l"] < chosen["w"] * chosen["l"]:
                assert switches[name]["idles"]
                assert sizer.off_charge_share(name, model, length, other["w"]) > switches["leakage_share"]


def banded(restrict, phase, low, high, storage_range=None):
    def edit(switches):
        restrict(switches)
        switches["band"][phase] = [low, high]
        if storage_range is not None:
            switches["storage_range"] = storage_range
    return edit


@pytest.mark.parametrize("name", PUMP_POSITIONS)
def test_band_edges_just_past_the_chosen_ratios(sized, name):
    sizer, sizes = sized
    report = sizer.report["pump"][name]
    least, greatest = report["lowest"]["ratio"], max(report["ratios"].values())
    phase = sizer.targets["pump_switches"][name]["phase"]
    restrict = only_chosen(sizes, name)
    pass_device = sizes["switch_n"]["pass"]
    keys = ("model", "w", "l", "fingers")

    # a band a hair wider than the ratios on both sides keeps their middle, and so the width
    edit = banded(restrict, phase, least / (1 + HAIR), greatest * (1 + HAIR))
    size, _ = edited(sizer, edit).size_slave(name, pass_device)
    assert [size[key] for key in keys] == [sizes["pump"][name][key] for key in keys]

    # either edge moved a hair inside the ratios
    for low, high in ((least * (1 + HAIR) ** 2, greatest * (1 + HAIR)),
                      (least / (1 + HAIR), greatest / (1 + HAIR) ** 2)):
        with pytest.raises(RumpaError, match=f"pump position {name}: the best spread"):
            edited(sizer, banded(restrict, phase, low, high)).size_slave(name, pass_device)


@pytest.mark.parametrize("short, fits", [(0.0, True), (0.8, False)])
def test_band_that_the_spread_fits_but_the_snapped_width_leaves(sized, short, fits):
    sizer, sizes = sized
    name = "d2n"
    chosen = sizes["pump"][name]
    report = sizer.report["pump"][name]
    pass_device = sizes["switch_n"]["pass"]
    keys = ("model", "w", "l", "fingers")
    least = report["lowest"]["ratio"] * chosen["w"]
    greatest = max(report["ratios"].values()) * chosen["w"]

    # A band 1e-4 wider than the spread, placed so that the unsnapped width falls `short` grid steps a
    # finger under the chosen one. Snapping brings it back up to the chosen width, which at 0.8 steps
    # leaves the least ratio under the lower edge, 0.90049 against 0.90131 with the committed targets.
    width = chosen["w"] - short * GRID * chosen["fingers"]
    margin = math.sqrt(1 + 1e-4)
    low, high = least / width / margin, greatest / width * margin
    phase = sizer.targets["pump_switches"][name]["phase"]
    other = edited(sizer, banded(only_chosen(sizes, name), phase, low, high))
    candidate = other.pump_candidate(name, chosen["model"], chosen["l"], pass_device)

    assert candidate["spread"] <= high / low
    assert [candidate[key] for key in keys] == [chosen[key] for key in keys]
    assert (candidate["lowest"]["ratio"] >= low) is fits
    assert candidate["fits"] is fits
    if fits:
        size, _ = other.size_slave(name, pass_device)
        assert [size[key] for key in keys] == [chosen[key] for key in keys]
    else:
        with pytest.raises(RumpaError, match=f"no candidate fits pump position {name}"):
            other.size_slave(name, pass_device)


@pytest.mark.parametrize("storage", [1.2, 1.7])
def test_lower_edge_just_past_the_ratio_at_either_end_of_the_range(sized, storage):
    sizer, sizes = sized
    name = "d1p"
    chosen = sizes["pump"][name]
    restrict = only_chosen(sizes, name)
    pass_device = sizes["switch_n"]["pass"]
    at_drop = max(sizer.report["pump"][name]["ratios"].values())
    units = sizer.slave_units(name, chosen["model"], chosen["l"], pass_device, storage)
    least = min(units.values()) / chosen["w"]

    # with the range shrunk to one storage level, a band a hair wider than the ratios keeps the width,
    # and its lower edge a hair over the ratio there fails
    size, report = edited(sizer, banded(restrict, "b", least / (1 + HAIR), at_drop * (1 + HAIR),
                                        [storage, storage])).size_slave(name, pass_device)
    assert size["w"] == chosen["w"]
    assert report["lowest"]["storage"] == storage
    with pytest.raises(RumpaError, match=f"pump position {name}: the best spread"):
        edited(sizer, banded(restrict, "b", least * (1 + HAIR) ** 2, at_drop * (1 + HAIR),
                             [storage, storage])).size_slave(name, pass_device)


@pytest.mark.parametrize("values, key", [
    ({("tt", 1.2): 0.9, ("ff_hot", 1.7): 0.6, ("ss_cold", 1.7): 0.8}, ("ff_hot", 1.7)),
    ({("ss_cold", 1.7): 0.8, ("ff_hot", 1.7): 0.6, ("tt", 1.2): 0.9}, ("ff_hot", 1.7)),
    ({("ff_hot", 1.2): 0.5, ("ff_hot", 1.7): 0.6}, ("ff_hot", 1.2)),
    ({("ff_hot", 1.7): 0.6, ("ff_hot", 1.2): 0.5}, ("ff_hot", 1.2)),
])
def test_least_ratio_over_corners_and_storage_in_either_order(values, key):
    assert lowest(values) == (key, values[key])


def test_storage_levels_hold_both_ends():
    assert storage_levels([1.2, 1.7]) == pytest.approx([1.2, 1.3, 1.4, 1.5, 1.6, 1.7])
    assert storage_levels([1.5, 1.5]) == [1.5]


@pytest.mark.parametrize("name", ["d2p", "d4p"])
def test_wake_tracking_below_the_highest_supply_under_the_lower_edge(sized, name):
    sizer, sizes = sized
    report = sizer.report["pump"][name]
    low, _ = band_of(sizer, name)
    under = [supply for supply, ratios in report["wake"].items() if min(ratios.values()) < low]

    assert under and report["tracking_below"] == max(under)
    above = [supply for supply in report["wake"] if supply > report["tracking_below"]]
    assert all(min(report["wake"][supply].values()) >= low for supply in above)


@pytest.mark.parametrize("name", ["d3p", "d4p"])
def test_leakage_just_past_its_bound(sized, name):
    sizer, sizes = sized
    share = sizer.report["pump"][name]["leakage_share"]
    restrict = only_chosen(sizes, name)
    pass_device = sizes["switch_n"]["pass"]

    def bound(scale):
        def edit(switches):
            restrict(switches)
            switches["leakage_share"] = scale * share
        return edit

    with pytest.raises(RumpaError, match=f"pump position {name}: .* leak over"):
        edited(sizer, bound(0.999)).size_slave(name, pass_device)
    size, _ = edited(sizer, bound(1.001)).size_slave(name, pass_device)
    assert size == sizes["pump"][name]


def test_off_charge_of_d4p_by_hand(sized):
    sizer, sizes = sized
    chosen = sizes["pump"]["d4p"]
    solved = sizer.solved
    frequency = sizer.targets["pump"]["frequency"]

    # ID/W against VDS at VSG 0 and VSB 0, straight from the ff table's rows
    table = pandas.read_csv(TABLES / f"{chosen['model']}_ff.csv", comment="#")
    rows = table[(table["l"] == chosen["l"]) & (table["vsb"] == 0) & (table["vgs"] == 0)].sort_values("vds")

    # D4P runs from X2P to the storage, so it is reverse biased while X2P sits below the storage
    reverse = solved.storage - solved.waves["x2p"]
    clipped = np.clip(reverse, rows["vds"].min(), rows["vds"].max())
    density = np.exp(np.interp(clipped, rows["vds"], np.log(rows["id_w"])))
    cycles = (solved.time[-1] - solved.time[0]) * frequency
    off_charge = np.trapezoid(np.where(reverse > 0, chosen["w"] * density, 0.0), solved.time) / cycles
    forward_charge = solved.current / frequency

    assert 0.5 < np.mean(reverse > 0) < 0.9
    assert sizer.report["pump"]["d4p"]["leakage_share"] == pytest.approx(off_charge / forward_charge, rel=1e-3)


@pytest.mark.parametrize("lows, highs, corner", [
    ({"tt": 1.0, "ss_cold": 0.55, "ff_hot": 1.0}, {"tt": 1.0, "ss_cold": 0.9, "ff_hot": 1.4}, "ss_cold"),
    ({"ff_hot": 1.0, "ss_cold": 0.55, "tt": 1.0}, {"ff_hot": 1.4, "ss_cold": 0.9, "tt": 1.0}, "ss_cold"),
    ({"tt": 1.0, "ss_cold": 0.6, "ff_hot": 1.0}, {"tt": 1.0, "ss_cold": 0.9, "ff_hot": 1.5}, "ff_hot"),
    ({"ff_hot": 1.0, "ss_cold": 0.6, "tt": 1.0}, {"ff_hot": 1.5, "ss_cold": 0.9, "tt": 1.0}, "ff_hot"),
    ({"tt": 0.45, "ss_cold": 0.6, "ff_hot": 1.0}, {"tt": 0.8, "ss_cold": 0.9, "ff_hot": 1.5}, "tt"),
])
def test_worst_corner_is_nearest_an_edge_in_either_order(lows, highs, corner):
    picked, distance = nearest_edge(lows, highs, [0.5, 1.6])

    assert picked == corner
    assert distance == pytest.approx(min(math.log(lows[corner] / 0.5), math.log(1.6 / highs[corner])))


def test_no_candidate_fits_fails(sized):
    sizer, sizes = sized

    def regular_only(switches):
        switches["d1p"]["models"] = ["pfet_01v8"]

    with pytest.raises(RumpaError, match=r"pump position d1p: the best spread .* is \d+\.\d\d"):
        edited(sizer, regular_only).size_slave("d1p", sizes["switch_n"]["pass"])


@pytest.mark.parametrize("name", ["d2n", "d1n", "d1p"])
def test_start_up_resistance_by_hand(sized, name):
    sizer, sizes = sized
    startup = sizer.targets["startup"]
    chosen = sizes["startup"][name]
    typical = next(corner for corner in sizer.spec.corners if corner.name == "tt")

    # ID/W at the forward voltage on the gate and 50 mV across, the sizer's on-resistance point
    density = sizer.table(chosen["model"], typical).at("id_w", chosen["l"], startup["forward"], 0.05)
    resistance = 0.05 / (density * chosen["w"])

    assert not sizer.report["startup"][name]["leakage_limited"]
    assert chosen["model"] == startup["nmos"] and chosen["corner"] == "tt"
    assert startup["resistance"] <= resistance < 1.001 * startup["resistance"]


@pytest.mark.parametrize("name", ["d2p", "d3p", "d4p"])
def test_start_up_width_stops_at_the_leakage_bound(sized, name):
    sizer, sizes = sized
    chosen = sizes["startup"][name]
    bound = sizer.targets["pump_switches"]["leakage_share"]

    assert sizer.report["startup"][name]["leakage_limited"]
    assert chosen["model"] == sizer.targets["startup"]["pmos"]
    assert sizer.off_charge_share(name, chosen["model"], chosen["l"], chosen["w"]) <= bound
    assert sizer.off_charge_share(name, chosen["model"], chosen["l"], 1.001 * chosen["w"]) > bound


@pytest.mark.parametrize("lengths", [[0.35, 0.5, 1.0], [1.0, 0.5, 0.35]])
def test_start_up_takes_the_least_gate_area_in_either_order(sized, lengths):
    sizer, sizes = sized

    def edit(switches):
        switches["lengths"] = lengths

    size, report = edited(sizer, edit).size_startup("d2n", sizes["pump"]["d2n"])
    assert size["l"] == 0.35
    assert size["w"] == sizes["startup"]["d2n"]["w"]


@pytest.mark.parametrize("lengths, length", [([1.0, 4.0], 4.0), ([4.0, 1.0], 4.0)])
def test_start_up_under_the_bound_takes_the_least_resistance_in_either_order(sized, lengths, length):
    sizer, sizes = sized

    def edit(switches):
        switches["lengths"] = lengths

    size, report = edited(sizer, edit).size_startup("d3p", sizes["pump"]["d3p"])
    assert size["l"] == length
    assert report["leakage_limited"]


def in_section(old, new, section="[pump_switches]"):
    """An edit of one section's text alone."""
    def edit(text):
        head, body = text.split(section)
        assert old in body
        return head + section + body.replace(old, new, 1)
    return edit


def drop_line(start):
    return lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(start)) + "\n"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:text.index("[pump_switches]")], r"need a \[pump_switches\] table"),
    (drop_line("d4p ="), "no d4p"),
    (in_section("b = [0.62, 1.6]", "b = [1.6, 0.62]"), "band of phase b must be"),
    (in_section("band = { b = [0.62, 1.6], t = [0.62, 1.6] }", 'band = "wide"'), "band must give each phase"),
    (in_section(", t = [0.62, 1.6] }", " }"), "band must give each phase"),
    (in_section("storage_range = [1.2, 1.2]", "storage_range = [1.7, 1.2]"), "storage_range must be"),
    (in_section("wake_supplies = [0.44", "wake_supplies = [-0.44"), "wake_supplies must be"),
    (in_section("leakage_share = 0.01", "leakage_share = -0.01"), "leakage_share must be"),
    (in_section("lengths = [0.35", "lengths = [0.3"), "lengths must be"),
    (in_section('d2n = { phase = "b"', 'd2n = { phase = "x"'), "d2n has phase"),
    (in_section('d1n = { phase = "t", drive = 0.5', 'd1n = { phase = "t", drive = 1.5'), "d1n has drive"),
    (in_section('"pfet_01v8", "nfet_01v8_lvt"]', '"pfet_nokit", "nfet_01v8_lvt"]'), "d1p has models"),
    (in_section("idles = true }", 'idles = "yes" }'), "d3p has idles"),
    (in_section('d4p = { phase = "t"', 'd5p = { phase = "t", drive = 1.0, models = ["pfet_01v8"], idles = true }\n'
                'd4p = { phase = "t"'), "unknown entries d5p"),
    (lambda text: text + "d6p = { phase =\n", "not valid TOML"),
])
def test_bad_pump_switches_fail(tmp_path, edit, message):
    path = tmp_path / "targets.toml"
    path.write_text(edit(TARGETS.read_text()))

    with pytest.raises(RumpaError, match=message):
        read_targets(path)


def startup_line(old, new):
    return in_section(old, new, "[startup]")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("[startup]", "[start]"), r"need a \[startup\] table"),
    (startup_line("resistance = 450e3", "resistance = -450e3"), "resistance must be a positive number"),
    (startup_line("forward = 0.2", 'forward = "low"'), "forward must be a positive number"),
    (startup_line('nmos = "nfet_01v8_lvt"', 'nmos = "pfet_01v8_lvt"'), "nmos must name"),
    (startup_line('pmos = "pfet_01v8_lvt"', 'pmos = "pfet_nokit"'), "pmos must name"),
    (startup_line('nmos = "nfet_01v8_lvt"', 'nmos = "nfet_01v8_lvt"\nlength = 0.35'), "unknown entries length"),
])
def test_bad_startup_targets_fail(tmp_path, edit, message):
    path = tmp_path / "targets.toml"
    path.write_text(edit(TARGETS.read_text()))

    with pytest.raises(RumpaError, match=message):
        read_targets(path)
