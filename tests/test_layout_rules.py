import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from rumpa.checks import layout_rules
from rumpa.checks.layout_rules import Device, check, pass_devices, well_ties, Report
from rumpa.errors import RumpaError
from rumpa.layout.rules import LAYERS

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    subprocess.run([sys.executable, "-m", "rumpa.layout", "--sizes", str(CASES / "sizes.toml"), "--out", str(folder)],
                   cwd=ROOT, check=True, capture_output=True)
    return folder


def edit(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cells()[0])
    layout.write(str(target))
    return target


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))


def ring_hole(layout, top):
    """The outer box and the hole of the guard ring on the substrate, outside every well."""
    taps = (region(layout, top, "tap") & region(layout, top, "psdm")) - region(layout, top, "dnwell") \
        - region(layout, top, "nwell")
    ring = max((polygon for polygon in taps.merged().each() if polygon.holes()), key=lambda polygon: polygon.area())
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    return ring.bbox(), hole


def cut_ring(gap):
    """Cut the guard ring's left side with a horizontal slot of the given height in dbu."""
    def change(layout, top):
        outer, hole = ring_hole(layout, top)
        middle = (hole.bottom + hole.top) // 2
        slot = db.Region(db.Box(outer.left - 10, middle, hole.left + 10, middle + gap))
        flat = layout.layer(*LAYERS["tap"])
        top.flatten(True)
        kept = db.Region(top.shapes(flat)) - slot
        top.shapes(flat).clear()
        top.shapes(flat).insert(kept)
    return change


@pytest.mark.parametrize("cell", ["switch_n", "switch_p"])
def test_clean_switch_passes(cells, cell):
    report = check(cells / f"{cell}.gds")

    assert report.violations == []
    assert "deep n-wells: 1" in report.notes


@pytest.mark.parametrize("cell", ["switch_n", "switch_p"])
def test_ring_with_a_gap_of_one_grid_step_fails(cells, tmp_path, cell):
    broken = edit(cells / f"{cell}.gds", tmp_path / "gap.gds", cut_ring(5))

    report = check(broken)

    assert any("lies in no closed guard ring" in line for line in report.violations)


def test_ring_cut_into_abutting_pieces_still_closes(cells, tmp_path):
    def split(layout, top):
        outer, hole = ring_hole(layout, top)
        middle = (hole.bottom + hole.top) // 2
        flat = layout.layer(*LAYERS["tap"])
        top.flatten(True)
        taps = db.Region(top.shapes(flat))
        lower = taps & db.Region(db.Box(outer.left - 10, outer.bottom - 10, outer.right + 10, middle))
        upper = taps - lower
        top.shapes(flat).clear()
        top.shapes(flat).insert(lower)
        top.shapes(flat).insert(upper)
    pieces = edit(cells / "switch_n.gds", tmp_path / "pieces.gds", split)

    assert check(pieces).violations == []


def test_two_switches_in_one_deep_n_well_fail(cells, tmp_path):
    def double(layout, top):
        wells = region(layout, top, "dnwell").merged()
        width = wells.bbox().width()
        parent = layout.create_cell("pair")
        parent.insert(db.CellInstArray(top.cell_index(), db.Trans(0, 0)))
        parent.insert(db.CellInstArray(top.cell_index(), db.Trans(width - 100, 0)))
    merged = edit(cells / "switch_n.gds", tmp_path / "pair.gds", double)

    report = check(merged)

    assert any("holds 2 pass devices, not one" in line for line in report.violations)


def test_layout_without_a_deep_n_well_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("empty")
    top.shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "empty.gds"))

    report = check(tmp_path / "empty.gds")

    assert any("holds no deep n-well" in line for line in report.violations)


def test_missing_and_unreadable_gds_fail(tmp_path, capsys):
    with pytest.raises(RumpaError, match="no such GDS"):
        check(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 40)
    with pytest.raises(SystemExit) as stop:
        layout_rules.main([str(garbled)])
    assert stop.value.code == 2
    assert "not a readable GDS" in capsys.readouterr().err


def device(kind, source, gate, drain, body, x=0):
    return Device(kind, db.Point(x, 0), {"S": source, "G": gate, "D": drain, "B": body}, 1.0)


def test_pass_device_is_the_one_whose_gate_drives_nothing_in_its_well():
    switch = device("NISO", "A", "G", "K", "A")
    selectors = [device("PMOS", "A", "K", "W", "W"), device("PMOS", "K", "A", "W", "W")]

    assert pass_devices([switch, *selectors]) == [switch]
    assert pass_devices([*selectors, switch]) == [switch]
    assert len(pass_devices([switch, device("NISO", "A", "H", "K", "A")])) == 2


@pytest.mark.parametrize("selectors, tied", [
    ([("A", "K", "W", "W"), ("K", "A", "W", "W")], True),
    ([("K", "A", "W", "W"), ("A", "K", "W", "W")], True),
    ([("A", "K", "W", "W")], False),
    ([("A", "K", "W", "W"), ("A", "K", "W", "W")], False),
    ([("A", "K", "W", "W"), ("K", "A", "W", "VSS")], False),
    ([("A", "A", "W", "W"), ("K", "K", "W", "W")], False),
])
def test_nmos_switch_well_needs_the_two_pmos_selector(selectors, tied):
    report = Report()
    switch = device("NISO", "A", "G", "K", "A")

    well_ties(report, db.Box(0, 0, 1, 1), switch, [device("PMOS", *nets) for nets in selectors])

    assert (report.violations == []) is tied


@pytest.mark.parametrize("body, tied", [("K", True), ("A", True), ("VSTORE", False)])
def test_pmos_switch_well_is_one_of_its_terminals(body, tied):
    report = Report()

    well_ties(report, db.Box(0, 0, 1, 1), device("PMOS", "A", "G", "K", body), [])

    assert (report.violations == []) is tied


def test_nmos_switch_p_well_off_its_terminals_fails():
    report = Report()
    switch = device("NISO", "A", "G", "K", "VSS")

    well_ties(report, db.Box(0, 0, 1, 1), switch, [device("PMOS", "A", "K", "W", "W"), device("PMOS", "K", "A", "W", "W")])

    assert any("p-well of the NMOS pass device" in line for line in report.violations)


def test_clean_active_diode_passes_with_its_comparator(cells):
    report = check(cells / "active_diode.gds")

    assert report.violations == []
    assert "comparators: 1" in report.notes


def test_comparator_without_its_ring_fails(cells, tmp_path):
    def strip(layout, top):
        comparator = layout.cell("comparator")
        taps = db.Region(comparator.begin_shapes_rec(layout.layer(*LAYERS["tap"]))) \
            & db.Region(comparator.begin_shapes_rec(layout.layer(*LAYERS["psdm"])))
        ring = max((polygon for polygon in taps.merged().each() if polygon.holes()), key=lambda polygon: polygon.area())
        comparator.flatten(True)
        flat = layout.layer(*LAYERS["tap"])
        kept = db.Region(comparator.shapes(flat)) - db.Region(ring)
        comparator.shapes(flat).clear()
        comparator.shapes(flat).insert(kept)
    stripped = edit(cells / "active_diode.gds", tmp_path / "bare.gds", strip)

    report = check(stripped)

    assert any("the comparator at" in line and "no closed guard ring" in line for line in report.violations)
