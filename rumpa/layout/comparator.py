from math import gcd, inf

from rumpa.errors import RumpaError
from rumpa.layout import rules
from rumpa.layout.primitives import (GRID, Box, Figure, bound, down, fingers, implant, nm, resistor, ring, ring_width,
                                     tap, tap_clearance, via_stack)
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

    # rows nearest the width asked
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

        # units, anode ones diode-connected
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
        figure.port("strip", "li1", figure.add("li1", Box(0, heads[0].y0, right, heads[0].y1)))
        units = bound(box for box in figure.boxes("diff") if box.y0 == y)
        figure.add("nsdm" if anode["kind"] == "n" else "psdm", units.grown(nm(rules.IMPLANT_ENCL_DIFF)))

        # met2 tracks
        middle = y + size // 2
        for index, name in enumerate(PAIR_NETS):
            level = down(middle + (index - 1) * TRACK_PITCH)
            for column in taps[name]:
                via(figure, column.center[0], level, "met1", "met2")
            end = max(column.center[0] for column in taps[name]) + via_size("met1", "met2")[0] // 2
            figure.port(name, "met2", figure.add("met2", Box(0, level - TRACK // 2, end, level + TRACK // 2)))
    return figure


def load_row(load, bias_load):
    """One row of the bias gates' loads: mirror and load as two fingers about a shared source, and the
    bias load beyond them on a diffusion of its own, its drain joined to the gates by a li strip over
    the heads.

    Ports: mirror, load, bias_load (their gates' poly), OUT, gate (met1 over the mirror's and the load's
    drains), VDDC (met1 over the sources), strip (li over the gates), span (the diffusions' bounding
    box). Origin at the lower left corner of the first diffusion.
    """
    if (bias_load["kind"], bias_load["flavour"], bias_load["w"]) != (load["kind"], load["flavour"], load["w"]):
        raise RumpaError("the bias load must share the load's model and width")
    finger = load["w"] / 2
    figure = Figure()
    pair = figure.place(fingers(load["kind"], load["flavour"], finger, [load["l"]] * 2, ["top", "top"]), ports=False)
    alone = fingers(bias_load["kind"], bias_load["flavour"], finger, [bias_load["l"]], ["top"])
    alone = figure.place(alone, pair.terminal("diffusion").x1 + nm(rules.DIFF_SPACE), 0, ports=False)
    span = bound([pair.terminal("diffusion"), alone.terminal("diffusion")])
    figure.add(implant(load["kind"]), span.grown(nm(rules.IMPLANT_ENCL_DIFF)))
    figure.port("span", "diff", span)
    figure.port("mirror", "poly", pair.terminal("poly0"))
    figure.port("load", "poly", pair.terminal("poly1"))
    figure.port("bias_load", "poly", alone.terminal("poly0"))
    figure.port("OUT", "met1", pair.terminal("column0"))
    figure.port("gate", "met1", pair.terminal("column2"))
    for column in (pair.terminal("column1"), alone.terminal("column0")):
        figure.port("VDDC", "met1", column)

    # bias load as a diode
    heads = bound([pair.terminal("gate0"), pair.terminal("gate1"), alone.terminal("gate0")])
    li = alone.terminal("li1")
    strip = figure.add("li1", Box(heads.x0, heads.y0, max(heads.x1, li.x1), heads.y1))
    figure.add("li1", Box(li.x0, li.y1, li.x1, strip.y1))
    figure.port("strip", "li1", strip)
    return figure


def loads(load, bias_load, hysteresis, wait, switch):
    """The p-channel loads in their n-well. Load, mirror and bias load take one finger each in two rows,
    the upper row the lower one mirrored, so that all three share a centroid, with an n+ tap between
    the rows; under them the hysteresis and wait loads share a source beside the hysteresis switch,
    over a second tap.

    Ports: strip (li over the bias gates, one a row), OUT, gate (met2 tracks from x = 0), HYS (met2 from
    the switch's gate to x = 0), WAIT (met2 pad on the wait load's drain, a track above HYS), tap (met1
    over each n+ tap), nwell, load, mirror, bias_load, hysteresis_load, wait_load (their gates' poly).
    Origin at the lower left corner of the lower tap.
    """
    if (wait["kind"], wait["flavour"], wait["w"]) != (hysteresis["kind"], hysteresis["flavour"], hysteresis["w"]):
        raise RumpaError("the wait load must share the hysteresis load's model and width")
    row = load_row(load, bias_load)
    low_row = fingers(hysteresis["kind"], hysteresis["flavour"], hysteresis["w"], [hysteresis["l"], wait["l"]],
                      ["top", "top"])
    release = fingers(switch["kind"], switch["flavour"], switch["w"], [switch["l"]], ["top"])
    width = row.terminal("span").width
    strap = ring_width()
    space = nm(rules.DIFF_SPACE)
    low = space + max(low_row.terminal("diffusion").height, release.terminal("diffusion").height)

    # The WAIT pad sits a track above HYS so that WAIT can cross over the switch, and the lower load row
    # rises to clear it.
    wait_level = strap + space + release.terminal("gate0").center[1] + TRACK_PITCH
    pad = via_size("met1", "met2")[1] // 2
    row_bottom = min(box.y0 for box in row.boxes("met1"))
    lower_y = max(strap + low + ROW_GAP, wait_level + pad + nm(rules.M1_SPACE) - row_bottom)
    middle_y = lower_y + nm(load["w"] / 2) + HEAD_TO_TAP
    upper_y = middle_y + strap + space
    figure = Figure()

    # n+ taps
    for y in (0, middle_y):
        placed = figure.place(tap("n", Box(0, y, width, y + strap)))
        metal = figure.place(via_stack(placed.terminal("li"), "li1", "met1", "x"))
        figure.port("tap", "met1", metal.terminal("met1"))
    low_tap, middle_tap = figure.terminals("tap")

    # hysteresis row beside its switch
    low_x = width - low_row.terminal("diffusion").width
    release_x = low_x - space - release.terminal("diffusion").width
    if release_x < 0:
        raise RumpaError("the hysteresis and wait loads and the switch are wider than the load rows")
    extra = figure.place(low_row, low_x, strap + space, ports=False)
    release = figure.place(release, release_x, strap + space, ports=False)
    figure.port("hysteresis_load", "poly", extra.terminal("poly0"))
    figure.port("wait_load", "poly", extra.terminal("poly1"))
    figure.add("met1", between(release.terminal("column1"), extra.terminal("column0")))
    low_span = bound([release.terminal("diffusion"), extra.terminal("diffusion")])
    figure.add(implant(switch["kind"]), low_span.grown(nm(rules.IMPLANT_ENCL_DIFF)))
    source = extra.terminal("column1")
    figure.add("met1", Box(source.x0, low_tap.y0, source.x1, source.y1))
    strips = [figure.add("li1", bound([extra.terminal("gate0"), extra.terminal("gate1")]))]

    # load rows, upper one mirrored
    rows = [figure.place(row, 0, lower_y, ports=False), figure.place(row.mirrored(), width, upper_y, ports=False)]
    for placed in rows:
        for name in ("load", "mirror", "bias_load"):
            figure.port(name, "poly", placed.terminal(name))
        for column in placed.terminals("VDDC"):
            figure.add("met1", Box(column.x0, min(column.y0, middle_tap.y0), column.x1,
                                   max(column.y1, middle_tap.y1)))
        strips.append(placed.terminal("strip"))
    for strip in strips:
        figure.port("strip", "li1", strip)

    # OUT and gate tracks
    tracks = [("OUT", release.terminal("column0"), release.terminal("diffusion").center[1])]
    for placed in rows:
        middle = placed.terminal("span").center[1]
        tracks.append(("OUT", placed.terminal("OUT"), middle))
        tracks.append(("gate", placed.terminal("gate"), middle + max(TRACK_PITCH, down(nm(load["w"] / 2) // 4))))
    for name, column, level in tracks:
        via(figure, column.center[0], level, "met1", "met2")
        end = column.center[0] + via_size("met1", "met2")[0] // 2
        figure.port(name, "met2", figure.add("met2", Box(0, level - TRACK // 2, end, level + TRACK // 2)))

    # HYS and WAIT pads
    x, y = release.terminal("gate0").center
    pad = via(figure, x, y, "li1", "met2", "x").terminal("met2")
    figure.port("HYS", "met2", figure.add("met2", Box(0, y - TRACK // 2, pad.x1, y + TRACK // 2)))
    drain = extra.terminal("column2")
    stack = via(figure, drain.center[0], wait_level, "met1", "met2")
    figure.add("met1", between(drain, stack.terminal("met1")))
    figure.port("WAIT", "met2", stack.terminal("met2"))

    # n-well round the loads
    well = bound(figure.boxes("diff", "tap")).grown(nm(max(rules.NWELL_ENCL_PDIFF, rules.NWELL_ENCL_NTAP)))
    figure.port("nwell", "nwell", figure.add("nwell", well))
    return figure


def inputs(bias, wait, height):
    """The bias input under the wait input, both from the left edge, so that the wait input's source
    column stands over the bias input's first. The bias input takes the fewest fingers, an even count
    so that both end columns are sources, that keep the two within `height` nm; its drains are joined
    to its gates by li.

    Ports: nbias, pbias (li over the bias input's and the wait input's gates), VSS (li of the bias
    input's sources), WAIT (met1 over the wait input's drain), bias_input, wait_input (their gates'
    poly). Origin at the lower left corner of the bias input's diffusion.
    """
    total = nm(bias["w"])
    counts = [count for count in range(2, total // nm(rules.GATE_WIDTH) + 1, 2) if total % (count * GRID) == 0]
    if not counts:
        raise RumpaError(f"the bias input of {bias['w']} um splits into no even count of fingers")
    rest = ROW_GAP + nm(wait["w"]) + HEAD
    count = next((count for count in counts if total // count + rest <= height), counts[-1])
    finger = total // count
    figure = Figure()
    lower = fingers(bias["kind"], bias["flavour"], finger / 1000, [bias["l"]] * count, ["top"] * count)
    lower = figure.place(lower, ports=False)
    upper = fingers(wait["kind"], wait["flavour"], wait["w"], [wait["l"]], ["top"])
    upper = figure.place(upper, 0, finger + ROW_GAP, ports=False)
    for index in range(count):
        figure.port("bias_input", "poly", lower.terminal(f"poly{index}"))
    figure.port("wait_input", "poly", upper.terminal("poly0"))

    # bias diode and VSS sources
    heads = bound(lower.terminal(f"gate{index}") for index in range(count))
    strip = figure.add("li1", heads)
    for index in range(1, count, 2):
        li = lower.terminal(f"li{index}")
        figure.add("li1", Box(li.x0, li.y1, li.x1, strip.y1))
    for index in range(0, count + 1, 2):
        figure.port("VSS", "li1", lower.terminal(f"li{index}"))
    figure.add("met1", between(lower.terminal("column0"), upper.terminal("column0")))

    figure.port("nbias", "li1", strip)
    figure.port("pbias", "li1", upper.terminal("gate0"))
    figure.port("WAIT", "met1", upper.terminal("column1"))
    return figure


def comparator(table):
    """The common-gate comparator: the input pair beside the bias and wait inputs under the p-channel
    loads, the bias resistor beside them, all inside a p+ guard ring on VSS.

    Ports: INA, INK, OUT, VDDC, HYS, WAIT (met2 entries at the left edge), guard (li of the guard ring),
    outline; for checks anode, cathode, dummy, load, mirror, bias_load, hysteresis_load, wait_load,
    bias_input, wait_input, and bias.body.
    """
    sized = {name: device(table, "comparator", name) for name in (
        "anode_input", "cathode_input", "bias_input", "wait_input", "load", "bias_load", "hysteresis_load",
        "wait_load", "hysteresis_switch")}
    upper = loads(sized["load"], sized["bias_load"], sized["hysteresis_load"], sized["wait_load"],
                  sized["hysteresis_switch"])
    width = upper.bbox("diff").width
    lower = Figure()
    pair = lower.place(input_pair(sized["anode_input"], sized["cathode_input"], width))
    block = inputs(sized["bias_input"], sized["wait_input"], pair.bbox("poly").y1)
    block = lower.place(block, pair.bbox("poly", "diff").x1 + nm(rules.DIFF_SPACE), 0, ports=False)
    for name in ("bias_input", "wait_input"):
        lower.ports[name] = block.ports[name]
    figure = Figure()
    figure.place(lower)
    pair_top = max(box.y1 for box in lower.boxes("diff"))
    li_top = max(box.y1 for box in lower.boxes("li1"))
    base = max(pair_top + nm(rules.NWELL_TO_NDIFF + rules.NWELL_ENCL_NTAP), pair_top + HEAD_TO_TAP,
               pair_top + nm(2 * rules.IMPLANT_ENCL_DIFF + rules.IMPLANT_SPACE),
               li_top + nm(rules.LI_SPACE) - down((ring_width() - nm(rules.LICON)) // 2))
    upper = figure.place(upper, 0, base)
    right = max(box.x1 for box in figure.boxes("diff", "poly"))

    # WAIT down to its input
    # It runs clear of every OUT track and goes on along the guard ring once that is drawn.
    drain = block.terminal("WAIT")
    wait_x = drain.center[0]
    half = via_size("met1", "met2")[0] // 2
    pad = upper.terminal("WAIT")
    via(figure, wait_x, drain.center[1], "met1", "met2")
    level = pad.center[1]
    figure.add("met2", Box(min(wait_x - half, pad.x0), level - TRACK // 2, max(wait_x + half, pad.x1),
                           level + TRACK // 2))
    figure.add("met2", Box(wait_x - half, drain.center[1], wait_x + half, level))

    # spines on the left
    # VDDC is innermost as only the taps reach it on met1, and the pair's gate outermost so that its
    # strips pass under the others on li.
    first = -(SPINE // 2 + nm(rules.M1_SPACE))
    spines = {name: first - index * SPINE_PITCH for index, name in enumerate(("VDDC", "OUT", "INK", "INA", "gate"))}
    reach = {}
    for name in ("INA", "INK", "OUT", "gate"):
        x = spines[name]
        for track in figure.terminals(name):
            figure.add("met2", Box(x - SPINE // 2, track.y0, track.x0, track.y1))
            via(figure, x, track.center[1], "met1", "met2")
            reach.setdefault(name, []).append(track)
    x = spines["gate"]
    for strip in pair.terminals("strip"):
        figure.add("li1", Box(x - STRIP_END, strip.y0, strip.x0, strip.y1))
        reach["gate"].append(via(figure, x, strip.center[1], "li1", "met1", "x").terminal("met1"))
    x = spines["VDDC"]
    for metal in upper.terminals("tap"):
        figure.add("met1", Box(x - SPINE // 2, metal.y0, metal.x0, metal.y1))
        reach.setdefault("VDDC", []).append(metal)
    for name, boxes in reach.items():
        x = spines[name]
        span = bound(boxes)
        figure.add("met1", Box(x - SPINE // 2, span.y0, x + SPINE // 2, span.y1))

    # met2 entries
    # They run out to the left edge once the guard ring is drawn. VDDC enters at the middle tap, where
    # no track runs.
    entries = {name: pair.terminal(name) for name in ("INA", "INK")}
    entries["OUT"] = upper.terminal("OUT")
    track = upper.terminal("HYS")
    entries["HYS"] = figure.add("met2", Box(spines["gate"] - SPINE // 2, track.y0, track.x0, track.y1))
    middle = upper.terminals("tap")[1].center[1]
    stub = via(figure, spines["VDDC"], middle, "met1", "met2").terminal("met2")
    entries["VDDC"] = Box(stub.x0, middle - TRACK // 2, stub.x1, middle + TRACK // 2)

    # bias spines on the right
    x = right + SPINE_PITCH
    spans = {}
    for name, strips in (("nbias", [block.terminal("nbias")]),
                         ("pbias", [block.terminal("pbias"), *upper.terminals("strip")])):
        for strip in strips:
            figure.add("li1", Box(strip.x1, strip.y0, x + STRIP_END, strip.y1))
            via(figure, x, strip.center[1], "li1", "met1", "x")
        spans[name] = [min(strip.center[1] for strip in strips), max(strip.center[1] for strip in strips)]

    # bias resistor
    # It takes as many runs as the devices' height holds, rounded down to an even count so that both
    # heads face the spines.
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
    spans["nbias"][0] = min(spans["nbias"][0], start.center[1])
    spans["pbias"][1] = max(spans["pbias"][1], end.center[1])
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

    # bias sources to the ring
    ring_bottom = guard.terminal("li")
    for li in block.terminals("VSS"):
        figure.add("li1", Box(li.x0, ring_bottom.y1, li.x1, li.y0))

    # WAIT along the ring
    # It enters a track inside the ring so that its via in the channel clears the cell's VSS tie along
    # the rings.
    level = ring_bottom.center[1]
    entry = inner.y0 + TRACK // 2 + nm(rules.M2_SPACE)
    x = spines["gate"]
    figure.add("met2", Box(wait_x - half, level - TRACK // 2, wait_x + half, drain.center[1]))
    figure.add("met2", Box(x - half, level - TRACK // 2, wait_x + half, level + TRACK // 2))
    figure.add("met2", Box(x - half, level - TRACK // 2, x + half, entry + TRACK // 2))
    entries["WAIT"] = Box(x - half, entry - TRACK // 2, x + half, entry + TRACK // 2)

    kept = ("anode", "cathode", "dummy", "load", "mirror", "bias_load", "hysteresis_load", "wait_load", "bias_input",
            "wait_input", "bias.body")
    figure.ports = {name: boxes for name, boxes in figure.ports.items() if name in kept}
    figure.ports["guard"] = guard.ports["li"]
    outline = guard.terminal("outer")
    figure.port("outline", "tap", outline)
    for name, box in entries.items():
        figure.port(name, "met2", figure.add("met2", Box(outline.x0, box.y0, box.x1, box.y1)))
    return figure
