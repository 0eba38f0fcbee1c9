import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from rumpa import sizes
from rumpa.checks import layout_rules
from rumpa.checks.layout_rules import Device, check, pass_devices, well_ties, Report
from rumpa.errors import RumpaError
from rumpa.layout import rules
from rumpa.layout.cells import switch_n, write
from rumpa.layout.primitives import Box, dnw_switch, nm, ring, ring_width, tap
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


def test_deep_n_well_beside_the_switch_without_a_transistor_fails(tmp_path):
    figure = switch_n(sizes.load(CASES / "sizes.toml"))
    outline = figure.terminal("outline")

    # empty well beside the switch
    empty = dnw_switch(tap("p", Box(0, 0, nm(1.0), nm(1.0))), "n")
    empty = figure.place(empty, outline.x1 + nm(rules.DIFF_SPACE) - empty.terminal("outline").x0, 0, ports=False)
    well = empty.terminal("dnwell")

    report = check(write(figure, "switch_n", tmp_path))

    at = f"({well.x0 / 1000:.3f}, {well.y0 / 1000:.3f})"
    assert report.violations == [f"pass device: the deep n-well at {at} holds 0 pass devices, not one"]
    assert "deep n-wells: 2" in report.notes


def test_switch_with_its_pass_device_removed_fails(cells, tmp_path):
    def remove(layout, top):
        # without poly over its diffusion the pass device is gone, and the well holds the selectors alone
        top.flatten(True)
        isolated = region(layout, top, "dnwell") - region(layout, top, "nwell")
        poly = layout.layer(*LAYERS["poly"])
        kept = db.Region(top.shapes(poly)) - (region(layout, top, "diff") & isolated)
        top.shapes(poly).clear()
        top.shapes(poly).insert(kept)
    bare = edit(cells / "switch_n.gds", tmp_path / "bare.gds", remove)

    report = check(bare)

    assert len(report.violations) == 1
    assert "holds 0 pass devices, not one" in report.violations[0]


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


def strip_comparator_ring(layout, top):
    """Take the tap of the comparator's guard ring away, flattening the comparator cell, and return that cell."""
    comparator = layout.cell("comparator")
    taps = region(layout, comparator, "tap") & region(layout, comparator, "psdm")
    guard = max((polygon for polygon in taps.merged().each() if polygon.holes()), key=lambda polygon: polygon.area())
    comparator.flatten(True)
    flat = layout.layer(*LAYERS["tap"])
    kept = db.Region(comparator.shapes(flat)) - db.Region(guard)
    comparator.shapes(flat).clear()
    comparator.shapes(flat).insert(kept)
    return comparator


def ring_round_input_rows(layout, top):
    """Redraw the comparator's guard ring round its n-channel rows only, the loads above left outside."""
    comparator = strip_comparator_ring(layout, top)
    nwell = region(layout, comparator, "nwell")
    rows = (region(layout, comparator, "diff") - nwell).bbox()
    margin = nm(rules.DIFF_SPACE)
    # the upper side stays in the gap under the loads' n-well, which would cut the ring open where it reached in
    inner = Box(rows.left - margin, rows.bottom - margin, rows.right + margin, nwell.bbox().bottom - ring_width())
    for layer, box in ring("p", inner).flat():
        comparator.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return comparator


def test_comparator_without_its_ring_fails(cells, tmp_path):
    stripped = edit(cells / "active_diode.gds", tmp_path / "bare.gds", strip_comparator_ring)

    report = check(stripped)

    assert any("the comparator at" in line and "no closed guard ring" in line for line in report.violations)


def test_comparator_ring_round_its_input_rows_only_fails(cells, tmp_path):
    partial = edit(cells / "active_diode.gds", tmp_path / "partial.gds", ring_round_input_rows)

    report = check(partial)

    assert len(report.violations) == 1
    assert "the comparator at" in report.violations[0] and "no closed guard ring" in report.violations[0]


def test_comparator_ring_round_its_input_rows_passes_once_the_loads_are_gone(cells, tmp_path):
    def remove_loads(layout, top):
        comparator = ring_round_input_rows(layout, top)
        flat = layout.layer(*LAYERS["diff"])
        kept = db.Region(comparator.shapes(flat)) - region(layout, comparator, "nwell")
        comparator.shapes(flat).clear()
        comparator.shapes(flat).insert(kept)
    rows_alone = edit(cells / "active_diode.gds", tmp_path / "rows.gds", remove_loads)

    assert check(rows_alone).violations == []
