from math import gcd, inf

from rumpa.errors import RumpaError
from rumpa.layout import rules
from rumpa.layout.primitives import (GRID, Box, Figure, bound, down, fingers, nm, resistor, ring, ring_width, tap,
                                     tap_clearance, via_stack)
from rumpa.layout.routing import TRACK, between, via, via_size
from rumpa.layout.table import device, resistor as resistor_size

UNIT = nm(3.0)
COLUMN = nm(2 * rules.LICON_TO_GATE + rules.LICON)
HEAD = nm(rules.POLY_LICON_TO_PDIFF + rules.LICON + rules.POLY_ENCL_LICON_ONE)
ROW_GAP = HEAD + nm(rules.POLY_SPACE + rules.POLY_ENDCAP)
HEAD_TO_TAP = max(HEAD + nm(rules.POLY_TO_TAP), nm(rules.POLY_LICON_TO_PDIFF + rules.LICON + rules.POLY_LICON_TO_DIFF))
TRACK_PITCH = TRACK + nm(rules.M2_SPACE)
SPINE = nm(0.3)
SPINE_PITCH = SPINE + nm(0.2)
STRIP_END = nm(0.2)
PAIR_NETS = ("INA", "INK", "OUT")


def unit(widths, target, least):
    """The finger width in nm nearest `target`, and at least `least`, that divides every width exactly
    and leaves at most one of them an odd count, so that the units can sit point-symmetric."""
    common = 0
    for width in widths:
        common = gcd(common, width)
    best = None
    for count in range(1, common // GRID + 1):
        size = common // count
        if common % count or size % GRID or size < least:
            continue
        if sum((width // size) % 2 for width in widths) > 1:
            continue
        key = (abs(size - target), -size)
        if best is None or key < best[0]:
            best = (key, size)
    if best is None:
        shown = " and ".join(f"{width / 1000} um" for width in widths)
        raise RumpaError(f"the input pair's widths {shown} share no unit finger of at least {least / 1000} um")
    return best[1]


def interleave(anode, cathode, rows):
    """The kinds ("a" or "c") of `anode` + `cathode` units in `rows` rows, point-symmetric about the
    middle of the block and alternating as evenly as the counts allow, so that both share one centroid."""
    total = anode + cathode
    slots = [None] * total
    if total % 2:
        slots[total // 2] = "a" if anode % 2 else "c"
    pairs = {"a": anode // 2, "c": cathode // 2}
    placed = {"a": 0, "c": 0}
    for index in range(total // 2):
        kind = min(pairs, key=lambda each: (placed[each] / pairs[each] if pairs[each] > placed[each] else inf, each))
        placed[kind] += 1
        slots[index] = slots[total - 1 - index] = kind
    columns = total // rows
    return [slots[row * columns:(row + 1) * columns] for row in range(rows)]


def input_pair(anode, cathode, width):
    """The input pair as rows of one-finger units of one width, anode and cathode interleaved about a
    common centre, each row with a dummy gate at both ends, its gates joined by a li strip along the
    top and its sources and drains on met2 tracks. The row count brings the block nearest `width` nm.

    Ports: strip (li, one a row), INA, INK, OUT (met2 tracks from x = 0), anode, cathode (the units'
    diffusions), dummy (poly). Origin at the lower left corner of the first row's left dummy.
    """
    if (anode["kind"], anode["flavour"], anode["l"]) != (cathode["kind"], cathode["flavour"], cathode["l"]):
        raise RumpaError("the anode and cathode inputs must share their model and length")
    least = len(PAIR_NETS) * TRACK_PITCH + 2 * nm(rules.DIFF_ENCL_LICON_ONE)
    size = unit([nm(anode["w"]), nm(cathode["w"])], UNIT, max(least, nm(rules.GATE_WIDTH)))
    counts = nm(anode["w"]) // size, nm(cathode["w"]) // size
    island = fingers(anode["kind"], anode["flavour"], size / 1000, [anode["l"]], ["top"])
    length = nm(anode["l"])
    pitch = island.terminal("diffusion").width + nm(rules.DIFF_SPACE)
    total = sum(counts)

    # rows nearest the width asked, each with a dummy gate at both ends
    rows = min((count for count in range(1, total + 1) if total % count == 0),
               key=lambda count: abs((total // count + 1) * pitch + length - width))
    offset = pitch - COLUMN
    figure = Figure()
    for row, kinds in enumerate(interleave(*counts, rows)):
        y = row * (size + ROW_GAP)
        right = offset + len(kinds) * pitch + COLUMN
        for x in (0, right):
            dummy = Box(x, y - nm(rules.POLY_ENDCAP), x + length, y + size + HEAD)
            figure.port("dummy", "poly", figure.add("poly", dummy))

        # units, the anode drains joined to the gates
        taps = {name: [] for name in PAIR_NETS}
        heads = []
        for column, kind in enumerate(kinds):
            placed = figure.place(island, offset + column * pitch, y, ports=False)
            figure.port("anode" if kind == "a" else "cathode", "diff", placed.terminal("diffusion"))
            heads.append(placed.terminal("gate0"))
            source, drain = placed.terminal("column0"), placed.terminal("column1")
            if kind == "a":
                taps["INA"].append(source)
                li = placed.terminal("li1")
                figure.add("li1", Box(li.x0, li.y1, li.x1, heads[-1].y1))
            else:
                taps["INK"].append(source)
                taps["OUT"].append(drain)
        figure.port("strip", "li1", figure.add("li1", Box(heads[0].x0, heads[0].y0, right + length, heads[0].y1)))
        units = bound(box for box in figure.boxes("diff") if box.y0 == y)
        figure.add("nsdm" if anode["kind"] == "n" else "psdm", units.grown(nm(rules.IMPLANT_ENCL_DIFF)))

        # tracks
        middle = y + size // 2
        for index, name in enumerate(PAIR_NETS):
            level = down(middle + (index - 1) * TRACK_PITCH)
            for column in taps[name]:
                via(figure, column.center[0], level, "met1", "met2")
            end = max(column.center[0] for column in taps[name]) + via_size("met1", "met2")[0] // 2
            figure.port(name, "met2", figure.add("met2", Box(0, level - TRACK // 2, end, level + TRACK // 2)))
    return figure


def loads(load, hysteresis, switch):
    """The p-channel loads in their n-well. Load and mirror are two fingers each in two rows, crossed
    (load and mirror above, mirror and load below) so that they share a centroid, with an n+ tap
    between the rows; under them the hysteresis load sits beside its switch over a second tap.

    Ports: strip (li over the bias gates, one a row), OUT (met2 tracks from x = 0), HYS (met2 from the
    switch's gate to x = 0), tap (met1 over each n+ tap), nwell, load, mirror (their gates' poly).
    Origin at the lower left corner of the lower tap.
    """
    finger = load["w"] / 2
    row = fingers(load["kind"], load["flavour"], finger, [load["l"]] * 2, ["top", "top"])
    hysteresis_row = fingers(hysteresis["kind"], hysteresis["flavour"], hysteresis["w"], [hysteresis["l"]], ["top"])
    release = fingers(switch["kind"], switch["flavour"], switch["w"], [switch["l"]], ["top"])
    width = row.terminal("diffusion").width
    strap = ring_width()
    space = nm(rules.DIFF_SPACE)
    low = space + max(hysteresis_row.terminal("diffusion").height, release.terminal("diffusion").height)
    lower_y = strap + low + ROW_GAP
    middle_y = lower_y + nm(finger) + HEAD_TO_TAP
    upper_y = middle_y + strap + space
    figure = Figure()

    # taps
    for y in (0, middle_y):
        placed = figure.place(tap("n", Box(0, y, width, y + strap)))
        metal = figure.place(via_stack(placed.terminal("li"), "li1", "met1", "x"))
        figure.port("tap", "met1", metal.terminal("met1"))
    low_tap, middle_tap = figure.terminals("tap")

    # hysteresis load and its switch
    hysteresis_x = width - hysteresis_row.terminal("diffusion").width
    release_x = hysteresis_x - space - release.terminal("diffusion").width
    if release_x < 0:
        raise RumpaError("the hysteresis load and its switch are wider than the load rows")
    extra = figure.place(hysteresis_row, hysteresis_x, strap + space, ports=False)
    release = figure.place(release, release_x, strap + space, ports=False)
    figure.add("met1", between(release.terminal("column1"), extra.terminal("column0")))
    low_row = bound([release.terminal("diffusion"), extra.terminal("diffusion")])
    figure.add("psdm" if switch["kind"] == "p" else "nsdm", low_row.grown(nm(rules.IMPLANT_ENCL_DIFF)))
    source = extra.terminal("column1")
    figure.add("met1", Box(source.x0, low_tap.y0, source.x1, source.y1))
    strips = [extra.terminal("gate0")]

    # load and mirror, crossed: the load drain takes the right column below and the left one above
    tracks = [(release.terminal("column0"), release.terminal("diffusion"))]
    for y, load_side in ((lower_y, 1), (upper_y, 0)):
        placed = figure.place(row, 0, y)
        figure.port("load", "poly", placed.terminal(f"poly{load_side}"))
        figure.port("mirror", "poly", placed.terminal(f"poly{1 - load_side}"))
        li = placed.terminal(f"li{2 * load_side}")
        heads = bound([placed.terminal("gate0"), placed.terminal("gate1")])
        strip = figure.add("li1", Box(min(heads.x0, li.x0), heads.y0, max(heads.x1, li.x1), heads.y1))
        strips.append(strip)
        figure.add("li1", Box(li.x0, li.y1, li.x1, strip.y1))
        column = placed.terminal("column1")
        figure.add("met1", Box(column.x0, min(column.y0, middle_tap.y0), column.x1, max(column.y1, middle_tap.y1)))
        tracks.append((placed.terminal(f"column{2 - 2 * load_side}"), placed.terminal("diffusion")))
    for strip in strips:
        figure.port("strip", "li1", strip)

    # mirror drains and the switch's drain on OUT, its gate on HYS
    for column, diffusion in tracks:
        level = diffusion.center[1]
        via(figure, column.center[0], level, "met1", "met2")
        end = column.center[0] + via_size("met1", "met2")[0] // 2
        figure.port("OUT", "met2", figure.add("met2", Box(0, level - TRACK // 2, end, level + TRACK // 2)))
    x, y = release.terminal("gate0").center
    pad = via(figure, x, y, "li1", "met2", "x").terminal("met2")
    figure.port("HYS", "met2", figure.add("met2", Box(0, y - TRACK // 2, pad.x1, y + TRACK // 2)))

    # n-well
    well = bound(figure.boxes("diff", "tap")).grown(nm(max(rules.NWELL_ENCL_PDIFF, rules.NWELL_ENCL_NTAP)))
    figure.port("nwell", "nwell", figure.add("nwell", well))
    return figure


def comparator(table):
    """The common-gate comparator: the input pair under the p-channel loads, the bias resistor beside
    them, all inside a p+ guard ring on VSS.

    Ports: INA, INK, OUT, VDDC, HYS (met2 entries at the left edge), guard (li of the guard ring),
    outline; for checks anode, cathode, dummy, load, mirror, and bias.body.
    """
    anode = device(table, "comparator", "anode_input")
    cathode = device(table, "comparator", "cathode_input")
    upper = loads(device(table, "comparator", "load"), device(table, "comparator", "hysteresis_load"),
                  device(table, "comparator", "hysteresis_switch"))
    width = upper.bbox("diff").width
    lower = input_pair(anode, cathode, width)
    figure = Figure()
    figure.place(lower)
    pair_top = max(box.y1 for box in lower.boxes("diff"))
    li_top = max(box.y1 for box in lower.boxes("li1"))
    base = max(pair_top + nm(rules.NWELL_TO_NDIFF + rules.NWELL_ENCL_NTAP), pair_top + HEAD_TO_TAP,
               pair_top + nm(2 * rules.IMPLANT_ENCL_DIFF + rules.IMPLANT_SPACE),
               li_top + nm(rules.LI_SPACE) - down((ring_width() - nm(rules.LICON)) // 2))
    upper = figure.place(upper, 0, base)
    right = max(box.x1 for box in figure.boxes("diff", "poly"))

    # spines on the left, VDDC innermost as only the taps reach it on met1
    first = -(SPINE // 2 + nm(rules.M1_SPACE))
    spines = {name: first - index * SPINE_PITCH for index, name in enumerate(("VDDC", "OUT", "INK", "INA"))}
    reach = {}
    for name in ("INA", "INK", "OUT"):
        x = spines[name]
        for track in figure.terminals(name):
            figure.add("met2", Box(x - SPINE // 2, track.y0, track.x0, track.y1))
            via(figure, x, track.center[1], "met1", "met2")
            reach.setdefault(name, []).append(track)
    x = spines["VDDC"]
    for metal in upper.terminals("tap"):
        figure.add("met1", Box(x - SPINE // 2, metal.y0, metal.x0, metal.y1))
        reach.setdefault("VDDC", []).append(metal)
    for name, boxes in reach.items():
        x = spines[name]
        span = bound(boxes)
        figure.add("met1", Box(x - SPINE // 2, span.y0, x + SPINE // 2, span.y1))

    # entries on met2, run out to the left edge once the guard ring is drawn: the first row's input
    # tracks, the switch's OUT track, HYS, and VDDC at the middle tap, where no track runs
    entries = {name: lower.terminal(name) for name in ("INA", "INK")}
    entries["OUT"] = upper.terminal("OUT")
    hys = upper.terminal("HYS")
    entries["HYS"] = figure.add("met2", Box(spines["INA"] - SPINE // 2, hys.y0, hys.x0, hys.y1))
    middle = upper.terminals("tap")[1].center[1]
    stub = via(figure, spines["VDDC"], middle, "met1", "met2").terminal("met2")
    entries["VDDC"] = Box(stub.x0, middle - TRACK // 2, stub.x1, middle + TRACK // 2)

    # gate and bias spines on the right, on to the resistor's ends
    x = right + SPINE_PITCH
    spans = {}
    for name, strips in (("gate", lower.terminals("strip")), ("bias", upper.terminals("strip"))):
        for strip in strips:
            figure.add("li1", Box(strip.x1, strip.y0, x + STRIP_END, strip.y1))
            via(figure, x, strip.center[1], "li1", "met1", "x")
        spans[name] = [min(strip.center[1] for strip in strips), max(strip.center[1] for strip in strips)]

    # bias resistor: as many runs as the devices' height holds, an even count, so that both heads
    # face the spines
    bias_width, bias_length = resistor_size(table, "comparator", "bias")
    bottom = min(box.y0 for box in figure.boxes("poly", "diff"))
    top = max(box.y1 for box in figure.boxes("poly", "diff"))
    runs = (top - bottom + nm(rules.RES_SPACE)) // (nm(bias_width) + nm(rules.RES_SPACE))
    bias = resistor(nm(bias_length), nm(bias_width), runs - runs % 2)
    resistor_x = max(right + nm(rules.RES_TO_DIFF), x + STRIP_END + nm(rules.LI_SPACE),
                right + nm(rules.IMPLANT_ENCL_DIFF + rules.IMPLANT_SPACE + rules.PSDM_ENCL_RES))
    bias = figure.place(bias, resistor_x, bottom, name="bias")
    start, end = bias.terminal("start"), bias.terminal("end")
    start_via = via(figure, start.center[0], start.center[1], "li1", "met1", "x")
    end_via = via(figure, end.center[0], end.center[1], "li1", "met1", "x")
    spans["gate"][0] = min(spans["gate"][0], start.center[1])
    spans["bias"][1] = max(spans["bias"][1], end.center[1])
    for name, (y0, y1) in spans.items():
        figure.add("met1", Box(x - SPINE // 2, y0 - SPINE // 2, x + SPINE // 2, y1 + SPINE // 2))
    for stack, y in ((start_via, start.center[1]), (end_via, end.center[1])):
        pad = stack.terminal("met1")
        figure.add("met1", Box(x, y - SPINE // 2, pad.x1, y + SPINE // 2))

    # guard ring round it all
    inner = bound([tap_clearance(figure), figure.terminal("nwell").grown(nm(rules.PTAP_TO_NWELL)),
                   bias.bbox("psdm").grown(nm(rules.IMPLANT_SPACE + rules.IMPLANT_ENCL_DIFF)),
                   bias.bbox("poly").grown(nm(rules.RES_TO_DIFF)), figure.bbox("met1", "met2")])
    guard = ring("p", inner)
    figure.place(guard, ports=False)
    kept = ("anode", "cathode", "dummy", "load", "mirror", "bias.body")
    figure.ports = {name: boxes for name, boxes in figure.ports.items() if name in kept}
    figure.ports["guard"] = guard.ports["li"]
    outline = guard.terminal("outer")
    figure.port("outline", "tap", outline)
    for name, box in entries.items():
        figure.port(name, "met2", figure.add("met2", Box(outline.x0, box.y0, box.x1, box.y1)))
    return figure
