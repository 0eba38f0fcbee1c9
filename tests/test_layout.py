import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from rumpa import sizes
from rumpa.checks.layout_rules import Device, Extraction, check, read
from rumpa.errors import RumpaError
from rumpa.layout import cells, comparator, driver, rules
from rumpa.layout.__main__ import main
from rumpa.layout.primitives import Box, Figure, dnw_switch, mos, nm, pin, resistor, ring, tap, via_stack, wire

CASES = Path(__file__).parent / "cases"
LAYOUT = CASES / "sizes_layout.toml"
PORTS = {"A", "K", "VDDC", "VSS", "PH", "INH"}
SLAVE_CELLS = [f"slave_{name}" for name in cells.SLAVES]


def region(figure, *layers):
    result = kdb.Region()
    for box in figure.boxes(*layers):
        result.insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
    return result.merged()


def as_box(box):
    return Box(box.left, box.bottom, box.right, box.top)


def one_ring(figure, layer):
    """The single polygon of a layer that must form a closed ring, and the box of its hole."""
    merged = region(figure, layer)
    assert merged.count() == 1
    polygon = next(iter(merged.each()))
    assert polygon.holes() == 1
    hole = kdb.Polygon(list(polygon.each_point_hole(0)))
    return as_box(polygon.bbox()), as_box(hole.bbox())


def small_table():
    return sizes.load(LAYOUT)


def centroid(boxes):
    area = sum(box.width * box.height for box in boxes)
    return (sum((box.x0 + box.x1) / 2 * box.width * box.height for box in boxes) / area,
            sum((box.y0 + box.y1) / 2 * box.width * box.height for box in boxes) / area)


def one_body(boxes, width):
    """The centre line's length and the bends of a resistor body `width` nm wide, which must be one piece.

    A body of one width with square corners has a centre line of its area over its width, and each
    bend adds two corners to the four of a straight bar."""
    body = kdb.Region()
    for box in boxes:
        body.insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
    body.merge()
    assert body.count() == 1
    (outline,) = body.each()
    assert outline.holes() == 0
    assert {min(box.width, box.height) for box in boxes} == {width}
    return body.area() / width, (outline.num_points() - 4) // 2


def rows_of(boxes):
    rows = {}
    for box in boxes:
        rows.setdefault(box.y0, []).append(box)
    return rows


def gates_of(figure, name):
    """The channels (gate poly over diffusion) of the poly boxes that a port names."""
    poly = kdb.Region()
    for box in figure.terminals(name):
        poly.insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
    return [as_box(gate.bbox()) for gate in (poly & region(figure, "diff")).each()]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The active diode of the layout sizes as the layout rule script extracts it. The script reads the
    bias resistor as poly, so both ends of it are one net there."""
    folder = tmp_path_factory.mktemp("gds")
    cells.build(LAYOUT, folder)
    return Extraction(*read(folder / "active_diode.gds"))


def devices_of(extraction):
    """Each device with its class, position, terminal nets and width. The flattened netlist gives unnamed
    nets of different cells one name, so nets without a label are told apart by number."""
    keys = {}
    for index, net in enumerate(extraction.circuit.each_net()):
        for terminal in net.each_terminal():
            keys[terminal.device().id(), terminal.terminal_id()] = net.name or f"#{index}"
    found = []
    for device in extraction.circuit.each_device():
        kind = device.device_class()
        nets = {name: keys.get((device.id(), kind.terminal_id(name))) for name in ("S", "G", "D", "B")}
        found.append(Device(kind.name, device.trans.disp, nets, device.parameter("W")))
    return found


def only(devices, kind, **nets):
    """The one device of a class whose terminals are on the nets given, a channel net given as channel=."""
    found = [device for device in devices if device.kind == kind
             and all(net in device.channel if terminal == "channel" else device.nets[terminal] == net
                     for terminal, net in nets.items())]
    assert len(found) == 1, found
    return found[0]


def metal_of(extraction, point, layers=("met1", "met2")):
    """The metal of the net under a point (nm) on met2, by layer."""
    net = extraction.extractor.probe_net(extraction.layer["met2"], kdb.DPoint(point[0] / 1000, point[1] / 1000))
    return {layer: extraction.extractor.shapes_of_net(net, extraction.layer[layer], True) for layer in layers}


# primitives

@pytest.mark.parametrize("kind", ["n", "p"])
def test_ring_is_closed_around_its_box(kind):
    inner = Box(0, 0, 3000, 2000)
    figure = ring(kind, inner)
    outer, hole = one_ring(figure, "tap")
    assert hole == inner
    assert outer == inner.grown(nm(rules.LICON + 2 * rules.TAP_ENCL_LICON_ONE))
    li_outer, li_hole = one_ring(figure, "li1")
    assert li_hole.contains(inner) and outer.contains(li_outer)
    implant_outer, _ = one_ring(figure, "nsdm" if kind == "n" else "psdm")
    assert implant_outer == outer.grown(nm(rules.IMPLANT_ENCL_DIFF))
    assert (region(figure, "licon1") - region(figure, "tap")).is_empty()
    assert (region(figure, "licon1") - region(figure, "li1")).is_empty()
    assert region(figure, "licon1").count() >= 4


@pytest.mark.parametrize("kind, flavour, w, l, fingers", [
    ("n", "lvt", 6.0, 0.35, 2),
    ("p", "01v8", 100.0, 0.35, 10),
    ("p", "lvt", 0.42, 0.5, 1),
    ("n", "01v8", 4.5, 1.0, 3),
])
def test_mos_has_the_width_and_length_asked_per_finger(kind, flavour, w, l, fingers):
    figure = mos(kind, flavour, w, l, fingers)
    gates = region(figure, "poly") & region(figure, "diff")
    assert gates.count() == fingers
    for gate in gates.each():
        assert (gate.bbox().width(), gate.bbox().height()) == (nm(l), nm(w / fingers))
    if flavour == "lvt":
        assert (gates - region(figure, "lvtn")).is_empty()
    else:
        assert region(figure, "lvtn").is_empty()
    implant = region(figure, "nsdm" if kind == "n" else "psdm")
    assert (region(figure, "diff").sized(nm(rules.IMPLANT_ENCL_DIFF)) - implant).is_empty()


@pytest.mark.parametrize("gate_contacts, rows", [("top", 1), ("bottom", 1), ("both", 2)])
def test_mos_gate_contacts_sit_where_asked(gate_contacts, rows):
    figure = mos("n", "01v8", 2.0, 0.35, 2, gate_contacts)
    diff = figure.terminal("diffusion")
    contacts = [box for box in figure.boxes("licon1") if not box.overlaps(diff)]
    assert len(contacts) == 2 * rows
    above = [box for box in contacts if box.y0 >= diff.y1]
    if gate_contacts == "top":
        assert len(above) == 2
    if gate_contacts == "bottom":
        assert not above
    assert len(figure.terminals("gate")) == rows


def test_mos_dummies_are_poly_beside_the_diffusion():
    figure = mos("p", "01v8", 2.0, 0.5, 2, dummies=1)
    assert region(figure, "poly").count() == 4
    assert (region(figure, "poly") & region(figure, "diff")).count() == 2


@pytest.mark.parametrize("w, l, fingers", [(6.0, 0.3, 2), (0.4, 0.35, 1), (1.001, 0.35, 1), (6.0, 0.35, 0)])
def test_mos_refuses_bad_sizes(w, l, fingers):
    with pytest.raises(RumpaError):
        mos("n", "lvt", w, l, fingers)


def test_via_stack_encloses_its_cuts():
    figure = via_stack(Box(0, 0, 600, 400), "li1", "met3")
    for lower, cut, upper in (("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3")):
        size, _, (below, below_one), (above, above_one) = rules.CUT_RULES[cut]
        cuts = figure.boxes(cut)
        assert cuts
        for box in cuts:
            assert box.width == box.height == nm(size)
            for metal, (side, end) in ((lower, (below, below_one)), (upper, (above, above_one))):
                assert figure.terminal(metal).contains(box.grown(nm(end), nm(side)))
    for layer in ("li1", "met1", "met2", "met3"):
        shape = figure.terminal(layer)
        width, _, area = rules.METAL_RULES[layer]
        assert min(shape.width, shape.height) >= nm(width)
        assert shape.width * shape.height >= area * 1e6 - 1e-6


def test_via_stack_refuses_a_downward_stack():
    with pytest.raises(RumpaError):
        via_stack(Box(0, 0, 500, 500), "met2", "li1")


def test_tap_and_wire():
    figure = tap("p", Box(0, 0, 2000, 410))
    assert region(figure, "licon1").count() >= 3
    assert (region(figure, "licon1") - region(figure, "tap")).is_empty()
    path = wire("met1", [(0, 0), (1000, 0), (1000, 800)], 200)
    assert region(path, "met1").count() == 1
    with pytest.raises(RumpaError):
        wire("met1", [(0, 0), (500, 500)])


def test_pin_labels_its_metal():
    cell = pin("met2", Box(0, 0, 500, 300), "K").cell("top")
    texts = {(label.text, label.layer, label.texttype) for label in cell.labels}
    assert ("K", 69, rules.PIN_PURPOSE) in texts and ("K", 69, rules.LABEL_PURPOSE) in texts
    assert {(polygon.layer, polygon.datatype) for polygon in cell.polygons} == {(69, 20), (69, rules.PIN_PURPOSE)}


def test_dnw_switch_n_nests_its_wells_and_rings():
    device = mos("n", "lvt", 6.0, 0.35, 2)
    band = Figure()
    band.place(mos("p", "01v8", 1.0, 0.5, 1), name="sel")
    figure = dnw_switch(device, "n", band)
    dnwell = figure.terminal("dnwell")
    nwell_outer, hole = one_ring(figure, "nwell")
    assert nwell_outer == dnwell.grown(nm(rules.NWELL_OVER_DNWELL_OUT))
    assert dnwell.grown(-nm(rules.NWELL_OVER_DNWELL_IN)).contains(hole)
    assert hole.contains(figure.terminal("pass.diffusion"))
    assert not hole.overlaps(figure.terminal("sel.diffusion"))
    assert nwell_outer.contains(figure.terminal("sel.diffusion").grown(nm(rules.NWELL_ENCL_PDIFF)))
    guard = figure.terminal("outline")
    assert guard.contains(nwell_outer.grown(nm(rules.PTAP_TO_NWELL)))
    assert region(figure, "tap").count() == 3


def test_dnw_switch_p_is_one_well():
    figure = dnw_switch(mos("p", "01v8", 4.0, 0.35, 2), "p")
    nwell = region(figure, "nwell")
    assert nwell.count() == 1 and next(iter(nwell.each())).holes() == 0
    dnwell = figure.terminal("dnwell")
    assert min(dnwell.width, dnwell.height) >= nm(rules.DNWELL_WIDTH)
    assert as_box(nwell.bbox()) == dnwell.grown(nm(rules.NWELL_OVER_DNWELL_OUT))
    assert dnwell.contains(figure.terminal("pass.diffusion"))


def test_dnw_switch_puts_a_device_beside_the_pass_device_in_its_well():
    beside = mos("p", "lvt", 10.0, 4.0, 2).moved(0, nm(8.0))
    figure = dnw_switch(mos("p", "lvt", 4.0, 0.35, 2), "p", beside=beside)
    assert region(figure, "nwell").count() == 1
    bottom, top, left, right = figure.terminals("nwell_tap")
    for name in ("pass.diffusion", "start.diffusion"):
        diffusion = figure.terminal(name)
        assert figure.terminal("dnwell").contains(diffusion)
        assert left.x1 < diffusion.x0 and diffusion.x1 < right.x0 and bottom.y1 < diffusion.y0 and diffusion.y1 < top.y0


# cells

def test_cells_build_from_a_sizes_file(tmp_path):
    paths = cells.build(LAYOUT, tmp_path)
    assert [path.stem for path in paths] == ["switch_n", "switch_p", "active_diode", *SLAVE_CELLS]
    for path in (path for path in paths if path.stem != "active_diode"):
        library = gdstk.read_gds(path)
        (top,) = library.top_level()
        assert top.name == path.stem
        labels = {label.text for label in top.labels}
        assert labels == {"A", "K", "G", "VSS"}
        for polygon in top.polygons:
            assert all(abs(value * 1000 / 5 - round(value * 1000 / 5)) < 1e-6 for value in polygon.points.flat)
        assert sum(1 for polygon in top.polygons if (polygon.layer, polygon.datatype) == rules.LAYERS["dnwell"]) == 1


def test_cells_are_on_the_grid():
    for draw in cells.CELLS.values():
        figure = draw(small_table())
        assert all(value % 5 == 0 for _, box in figure.flat() for value in (box.x0, box.y0, box.x1, box.y1))


def test_switch_n_gates_follow_the_sizes():
    figure = cells.switch_n(small_table())
    gates = region(figure, "poly") & region(figure, "diff")
    lengths = sorted((gate.bbox().width(), gate.bbox().height()) for gate in gates.each())
    assert lengths == [(350, 420), (350, 420), (350, 1000)]


def test_tie_pad_stays_within_a_one_column_strap():
    figure = Figure()
    strap = Box(0, 1000, nm(rules.MCON + 2 * rules.M1_ENCL_MCON), 1300)
    cells.tie(figure, strap, Box(-1000, 0, 1000, 170))
    met1 = region(figure, "met1")
    assert met1.count() == 1
    joined = as_box(met1.bbox())
    assert (joined.x0, joined.x1) == (strap.x0, strap.x1)


# a single finger's source strap is one contact column wide, and the pin run beside it once made a notch
@pytest.mark.parametrize("w", [1.52, 3.0, 4.56])
@pytest.mark.parametrize("name", ["switch_n", "switch_p"])
def test_single_finger_switches_keep_met1_spacing(name, w):
    table = small_table()
    table["switch_n"]["pass"].update(w=w, fingers=1)
    table["switch_p"]["pass"].update(w=w, fingers=1)
    figure = cells.CELLS[name](table)
    marks = region(figure, "met1").space_check(nm(rules.M1_SPACE), False, kdb.Metrics.Euclidian)
    assert marks.is_empty(), [str(pair) for pair in marks.each()]


def test_a_device_that_is_not_a_mos_is_refused():
    table = small_table()
    table["switch_p"]["pass"]["model"] = "res_xhigh_po"
    with pytest.raises(RumpaError):
        cells.switch_p(table)


# comparator, driver and the active diode

@pytest.mark.parametrize("widths, unit", [((33000, 30000), 3000), ((22000, 20000), 2000), ((44000, 40000), 4000)])
def test_pair_unit_divides_both_widths(widths, unit):
    assert comparator.unit(widths, nm(3.0), nm(1.5)) == unit


def test_pair_unit_refuses_widths_without_a_common_finger():
    with pytest.raises(RumpaError):
        comparator.unit((33005, 30000), nm(3.0), nm(1.5))


@pytest.mark.parametrize("anode, cathode, rows", [(11, 10, 3), (22, 20, 6), (6, 5, 1), (12, 10, 2)])
def test_interleave_shares_one_centroid(anode, cathode, rows):
    grid = comparator.interleave(anode, cathode, rows)
    spots = {kind: [(row, column) for row, kinds in enumerate(grid) for column, each in enumerate(kinds)
                    if each == kind] for kind in "ac"}
    assert (len(spots["a"]), len(spots["c"])) == (anode, cathode)
    middles = [tuple(sum(spot[axis] for spot in spots[kind]) / len(spots[kind]) for axis in (0, 1)) for kind in "ac"]
    assert middles[0] == pytest.approx(middles[1])


def test_input_pair_units_interleave_about_a_common_centre():
    table = small_table()
    figure = comparator.comparator(table)
    anode, cathode = figure.terminals("anode"), figure.terminals("cathode")
    unit = nm(2.0)
    assert len(anode) * unit == nm(table["comparator"]["anode_input"]["w"])
    assert len(cathode) * unit == nm(table["comparator"]["cathode_input"]["w"])
    assert {box.height for box in anode + cathode} == {unit}
    (ax, ay), (cx, cy) = centroid(anode), centroid(cathode)
    assert abs(ax - cx) <= rules.GRID * 1000 and abs(ay - cy) <= rules.GRID * 1000
    for row in rows_of(anode + cathode).values():
        kinds = ["a" if box in anode else "c" for box in sorted(row, key=lambda box: box.x0)]
        assert all(first != second for first, second in zip(kinds, kinds[1:]))


def test_input_pair_rows_end_in_dummies():
    figure = comparator.comparator(small_table())
    units = figure.terminals("anode") + figure.terminals("cathode")
    diffusion = region(figure, "diff")
    for y, row in rows_of(units).items():
        beside = sorted((box for box in figure.terminals("dummy") if box.y0 < y < box.y1), key=lambda box: box.x0)
        assert len(beside) == 2
        assert beside[0].x1 < min(box.x0 for box in row) and beside[1].x0 > max(box.x1 for box in row)
        for box in beside:
            assert (diffusion & kdb.Region(kdb.Box(box.x0, box.y0, box.x1, box.y1))).is_empty()


def test_load_mirror_and_bias_load_share_a_centroid():
    figure = comparator.comparator(small_table())
    middle = centroid(figure.terminals("load"))
    for name in ("mirror", "bias_load"):
        assert centroid(figure.terminals(name)) == pytest.approx(middle, abs=5)
    # two rows of each
    for name in ("load", "mirror", "bias_load"):
        assert len({box.y0 for box in figure.terminals(name)}) == 2


def test_wait_load_shares_a_diffusion_with_the_hysteresis_load():
    table = small_table()
    figure = comparator.comparator(table)
    (hysteresis,), (wait,) = gates_of(figure, "hysteresis_load"), gates_of(figure, "wait_load")
    assert (wait.y0, wait.y1) == (hysteresis.y0, hysteresis.y1)
    assert wait.x0 > hysteresis.x1
    between = kdb.Region(kdb.Box(hysteresis.x0, hysteresis.y0, wait.x1, wait.y1))
    assert (between - region(figure, "diff")).is_empty()
    for name in ("hysteresis_load", "wait_load"):
        (gate,) = gates_of(figure, name)
        assert (gate.width, gate.height) == (nm(table["comparator"][name]["l"]), nm(table["comparator"][name]["w"]))


@pytest.mark.parametrize("name, change", [("bias_load", {"w": 6.0}), ("wait_load", {"w": 1.5}),
                                          ("bias_load", {"model": "pfet_01v8"})])
def test_loads_that_cannot_share_their_rows_are_refused(name, change):
    table = small_table()
    table["comparator"][name].update(change)
    with pytest.raises(RumpaError):
        comparator.comparator(table)


def test_bias_input_is_an_even_count_of_fingers_of_its_size():
    table = small_table()
    figure = comparator.comparator(table)
    gates = gates_of(figure, "bias_input")
    size = table["comparator"]["bias_input"]
    assert len(gates) % 2 == 0
    assert {gate.width for gate in gates} == {nm(size["l"])}
    assert sum(gate.height for gate in gates) == nm(size["w"])


@pytest.mark.parametrize("length", [4.0, 8.0, 12.0, 16.0])
def test_wait_input_follows_its_sized_length(length):
    table = small_table()
    table["comparator"]["wait_input"]["l"] = length
    figure = comparator.comparator(table)
    (gate,) = gates_of(figure, "wait_input")
    assert (gate.width, gate.height) == (nm(length), nm(table["comparator"]["wait_input"]["w"]))
    rings = [polygon for polygon in region(figure, "tap").each() if polygon.holes() == 1]
    hole = as_box(kdb.Polygon(list(rings[0].each_point_hole(0))).bbox())
    assert hole.contains(gate)


def test_wait_enters_the_comparator_under_every_other_net():
    figure = comparator.comparator(small_table())
    levels = {name: figure.terminal(name).center[1] for name in ("WAIT", "INA", "INK", "OUT", "HYS", "VDDC")}
    assert sorted(levels, key=levels.get) == ["WAIT", "INA", "INK", "OUT", "HYS", "VDDC"]
    left = figure.terminal("outline").x0
    assert all(figure.terminal(name).x0 == left for name in levels)


@pytest.mark.parametrize("length", [500.0, 1917.0, 3000.0])
def test_bias_resistor_is_one_body_of_the_sized_length(length):
    table = small_table()
    table["comparator"]["bias"]["l"] = length
    figure = comparator.comparator(table)
    width = nm(table["comparator"]["bias"]["w"])
    centre, bends = one_body(figure.terminals("bias.body"), width)
    assert bends > 0
    assert abs(centre - nm(length)) <= 2 * width * bends
    assert centre - bends * width / 2 == nm(length)


@pytest.mark.parametrize("length", [nm(20.0), nm(20.01), nm(20.04)])
def test_resistor_is_one_bent_body_between_two_heads(length):
    width = nm(0.35)
    figure = resistor(length, width, 4)
    centre, bends = one_body(figure.terminals("body"), width)
    assert bends == 6
    assert centre - bends * width / 2 == length
    poly = region(figure, "poly")
    assert poly.count() == 1
    assert (region(figure, "polyres") - poly).is_empty()
    assert poly.space_check(nm(rules.RES_SPACE)).is_empty() and poly.width_check(width).is_empty()
    # heads flush with the bends on the left, whatever the grid leaves over
    (hull,) = poly.each()
    assert all(point.x == 0 or point.x >= width for point in hull.each_point_hull())
    slots = region(figure, "licon1")
    assert slots.count() == 2 and (slots & region(figure, "polyres")).is_empty()
    assert (slots - region(figure, "li1")).is_empty() and (slots - poly).is_empty()
    start, end = figure.terminal("start"), figure.terminal("end")
    assert start.x0 == end.x0 and start.y0 == 0 and end.y1 == as_box(poly.bbox()).y1


@pytest.mark.parametrize("length, runs", [(nm(20.0), 3), (nm(20.0), 0), (nm(5.0), 4)])
def test_resistor_refuses_runs_it_cannot_draw(length, runs):
    with pytest.raises(RumpaError):
        resistor(length, nm(0.35), runs)


def test_comparator_sits_inside_a_closed_guard_ring():
    figure = comparator.comparator(small_table())
    rings = [polygon for polygon in region(figure, "tap").each() if polygon.holes() == 1]
    assert len(rings) == 1
    assert as_box(rings[0].bbox()) == figure.terminal("outline")
    hole = as_box(kdb.Polygon(list(rings[0].each_point_hole(0))).bbox())
    assert hole.contains(as_box(region(figure, "diff", "poly", "nwell", "urpm").bbox()))
    assert (kdb.Region(rings[0]) - region(figure, "psdm")).is_empty()


def test_driver_gates_follow_the_sizes():
    table = small_table()
    figure = driver.driver(table)
    gates = region(figure, "poly") & region(figure, "diff")
    found = sorted((gate.bbox().width(), gate.bbox().height()) for gate in gates.each())
    wanted = []
    for stage, count in (("sense", 1), ("logic", 3), ("gate", 3)):
        for kind in ("n", "p"):
            entry = table["driver"][f"{stage}_{kind}"]
            wanted += [(nm(entry["l"]), nm(entry["w"]))] * count
    assert found == sorted(wanted)


def test_driver_outputs_leave_on_their_own_met2_tracks():
    figure = driver.driver(small_table())
    right = figure.terminal("outline").x1
    names = ("PH", "WAIT", "G", "ON", "OUT", "INH")
    for name in names[:-1]:
        (layer, box), = figure.ports[name]
        assert layer == "met2" and box.x1 == right
    tracks = [kdb.Region(kdb.Box(box.x0, box.y0, box.x1, box.y1)) for box in map(figure.terminal, names)]
    for piece in region(figure, "met2").each():
        assert sum(not (kdb.Region(piece) & track).is_empty() for track in tracks) <= 1
    # ON's track between G's and OUT's keeps the fast G off the comparator's output, and WAIT leaves
    # lowest, in the order of the comparator's entries
    assert sorted(names[:-1], key=lambda name: figure.terminal(name).y0) == ["PH", "WAIT", "G", "ON", "OUT"]


def test_active_diode_instances_its_cells_and_labels_its_ports(tmp_path):
    cells.build(LAYOUT, tmp_path)
    library = gdstk.read_gds(tmp_path / "active_diode.gds")
    (top,) = library.top_level()
    assert top.name == "active_diode"
    assert {reference.cell.name for reference in top.references} == {"switch_n", "comparator", "driver"}
    labels = {label.text for label in top.labels}
    assert labels == PORTS
    metals = {rules.LAYERS[layer][0] for layer in ("met1", "met2", "met3")}
    assert all(label.layer in metals for label in top.labels)


def test_active_diode_follows_its_sizes():
    table = small_table()
    table["comparator"]["anode_input"]["w"] = 33.0
    table["comparator"]["cathode_input"]["w"] = 30.0
    table["comparator"]["wait_input"]["l"] = 16.0
    figure = cells.active_diode(table)
    assert len(figure.terminals("comparator.anode")) == 11
    assert len(figure.terminals("comparator.cathode")) == 10
    assert [box.width for box in figure.terminals("comparator.wait_input")] == [nm(16.0)]


def bias_net(devices):
    diodes = [device for device in devices if device.nets["G"] in device.channel]
    return only(diodes, "PMOS", channel="VDDC").nets["G"]


def test_bias_branch_runs_from_vddc_to_vss_apart_from_the_inputs(extracted):
    table = small_table()["comparator"]
    devices = devices_of(extracted)
    diodes = [device for device in devices if device.nets["G"] in device.channel]
    bias_load = only(diodes, "PMOS", channel="VDDC")
    bias_input = only(diodes, "NSUB", channel="VSS")
    assert bias_load.width == pytest.approx(table["bias_load"]["w"])
    assert bias_input.width == pytest.approx(table["bias_input"]["w"])
    bias = bias_load.nets["G"]
    assert bias_input.nets["G"] == bias and bias not in ("A", "K")
    # mirrors of the bias load
    mirrors = [device for device in devices if device.nets["G"] == bias]
    assert sorted((device.kind, round(device.width, 3)) for device in mirrors) == sorted(
        [("PMOS", table[name]["w"]) for name in ("bias_load", "load", "load", "hysteresis_load", "wait_load")]
        + [("NSUB", table[name]["w"]) for name in ("bias_input", "wait_input")])
    # anode input diode and load
    anode = only(devices, "NSUB", channel="A")
    assert anode.nets["G"] in anode.channel
    only(mirrors, "PMOS", channel=anode.nets["G"])


def test_wait_flag_runs_from_the_comparator_to_the_nor(extracted):
    table = small_table()
    devices = devices_of(extracted)
    bias = bias_net(devices)
    inputs = [device for device in devices if device.nets["G"] not in device.channel]
    wait_input = only(inputs, "NSUB", channel="VSS", G=bias)
    (wait,) = wait_input.channel - {"VSS"}
    assert wait_input.width == pytest.approx(table["comparator"]["wait_input"]["w"])
    wait_load = only(devices, "PMOS", channel=wait)
    assert wait_load.channel == {wait, "VDDC"}
    gates = sorted((device.kind, round(device.width, 3)) for device in devices if device.nets["G"] == wait)
    assert gates == sorted([("NSUB", table["driver"]["gate_n"]["w"]), ("PMOS", table["driver"]["gate_p"]["w"])])


def test_nor_on_the_pass_gate_has_three_inputs(extracted):
    table = small_table()["driver"]
    devices = devices_of(extracted)
    (switch,) = [device for device in devices if device.kind == "NISO"]
    gate = switch.nets["G"]
    pull_downs = [device for device in devices if device.kind == "NSUB" and gate in device.channel]
    assert len(pull_downs) == 3 and all(device.channel == {gate, "VSS"} for device in pull_downs)
    assert all(device.width == pytest.approx(table["gate_n"]["w"]) for device in pull_downs)
    # pull-up stack, INH's in the middle
    node, stack = gate, []
    while node != "VDDC":
        device = only([device for device in devices if device not in stack], "PMOS", channel=node)
        stack.append(device)
        (node,) = device.channel - {node}
    assert len(stack) == 3 and stack[1].nets["G"] == "INH"
    assert {device.nets["G"] for device in pull_downs} == {device.nets["G"] for device in stack}


def test_wait_keeps_clear_of_the_comparator_output(extracted):
    figure = cells.active_diode(small_table())
    wait = metal_of(extracted, figure.terminal("driver.WAIT").center)
    output = metal_of(extracted, figure.terminal("driver.OUT").center)
    for layer in ("met1", "met2"):
        assert (wait[layer].sized(nm(1.0)) & output[layer]).is_empty(), layer
    assert (wait["met1"] & output["met2"]).is_empty() and (wait["met2"] & output["met1"]).is_empty()


# slaves

@pytest.mark.parametrize("name, kind, body", [("d2n", "NISO", "A"), ("d2p", "PMOS", "K"), ("d4p", "PMOS", "K")])
def test_slave_well_holds_its_pass_and_start_up_devices(name, kind, body, tmp_path):
    table = small_table()
    path = cells.write(cells.slave(table, name), f"slave_{name}", tmp_path)
    extraction = Extraction(*read(path))
    devices = extraction.devices()
    main = only(devices, kind, G="G")
    start = only(devices, kind, G=body)
    for device, size in ((main, table["pump"][name]), (start, table["startup"][name])):
        assert device.channel == {"A", "K"} and device.nets["B"] == body
        assert device.width == pytest.approx(size["w"])
    (well,) = extraction.regions["dnwell"].merged().each()
    assert all(well.inside(device.position) for device in devices)
    assert len(devices) == (4 if kind == "NISO" else 2)
    assert not check(path).violations


def test_start_up_device_folds_into_rows_within_latch_up_reach_of_the_ring():
    table = small_table()
    table["startup"]["d2p"].update(w=682.945, fingers=137)
    figure = cells.slave(table, "d2p")
    gates = [as_box(gate.bbox()) for gate in (region(figure, "poly") & region(figure, "diff")).each()]
    starts = [gate for gate in gates if gate.width == nm(4.0)]
    assert len(starts) == 137 and {gate.height for gate in starts} == {nm(4.985)}
    assert len(rows_of(starts)) % 2 == 1
    _, _, left, right = figure.terminals("nwell_tap")
    middle = (left.x1 + right.x0) // 2
    for box in figure.boxes("diff"):
        x = min(max(middle, box.x0), box.x1)
        assert min(x - left.x1, right.x0 - x) <= nm(rules.LATCHUP_REACH)


@pytest.mark.parametrize("entry, change, says", [
    ("pump", {"w": 80.0, "l": 2.0, "fingers": 16}, "one row"),
    ("startup", {"model": "nfet_01v8"}, "same type and flavour"),
])
def test_slave_refuses_what_it_cannot_draw(entry, change, says):
    table = small_table()
    table[entry]["d2n"].update(change)
    with pytest.raises(RumpaError, match=says):
        cells.slave(table, "d2n")


# command

@pytest.mark.parametrize("case, says", [
    ("no_such_sizes.toml", "no such sizes file"),
    ("sizes_garbled.toml", "not valid TOML"),
    ("sizes_short.toml", "0.35"),
    ("sizes_no_switch_p.toml", "switch_p.pass"),
])
def test_command_refuses_bad_sizes(case, says, tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        main(["--sizes", str(CASES / case), "--out", str(tmp_path)])
    assert stop.value.code == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and says in error


def test_command_writes_the_cells(tmp_path, capsys):
    main(["--sizes", str(LAYOUT), "--out", str(tmp_path)])
    names = sorted(path.stem for path in tmp_path.iterdir())
    assert names == sorted(["active_diode", "switch_n", "switch_p", *SLAVE_CELLS])


def test_module_runs_as_a_command(tmp_path):
    result = subprocess.run([sys.executable, "-m", "rumpa.layout", "--sizes", str(tmp_path / "missing.toml")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith("rumpa: error:") and result.stderr.count("\n") == 1
