from rumpa.errors import RumpaError
from rumpa.layout import rules
from rumpa.layout.primitives import Box, Figure, bound, fingers, nm, ring_width, tap, up, via_stack
from rumpa.layout.routing import TRACK, between, via
from rumpa.layout.table import device

# Columns wider than a contact needs leave room for a gate contact's pad beside a column's met1 riser.
COLUMN = 0.45
WIRE = nm(rules.MCON + 2 * rules.M1_ENCL_MCON)

# one diffusion per type and stage
# Each stage gives its sizes entry, its gates' nets from the left and its columns' nets over the
# p-channel and n-channel diffusions, where "rail" is VDDC above and VSS below.
STAGES = (
    ("sense", ["OUT"], ["rail", "ON"], ["rail", "ON"]),
    ("logic", ["ON"], ["rail", "off"], ["rail", "off"]),
    ("gate", ["off", "INH", "WAIT"], ["rail", "stack", "held", "G"], ["rail", "G", "rail", "G"]),
    ("logic", ["G"], ["rail", "gate_b"], ["rail", "gate_b"]),
    ("logic", ["gate_b"], ["rail", "PH"], ["rail", "PH"]),
)


def driver(table):
    """The gate driver as two rows of stages, the n-channel row below with its gate contacts on top and
    the p-channel row above on the same gates: the sense inverter, the restoring inverter, the NOR of
    the restored decision, INH and WAIT onto the pass gate G, and two inverters from G to PH.

    Ports: OUT, G, PH, ON, WAIT (met2 at the right edge), INH (met2 at the left edge), VDDC, VSS (met1
    over the n+ and p+ taps), outline (the taps' span).
    """
    sizes = {}
    for stage in ("sense", "logic", "gate"):
        nmos, pmos = device(table, "driver", f"{stage}_n"), device(table, "driver", f"{stage}_p")
        if nmos["l"] != pmos["l"] or nmos["kind"] != "n" or pmos["kind"] != "p":
            raise RumpaError(f"driver.{stage}_n and driver.{stage}_p must be n and p devices of one length")
        sizes[stage] = nmos, pmos

    # stages side by side
    built = []
    x = 0
    for stage, gates, upper_nets, lower_nets in STAGES:
        nmos, pmos = sizes[stage]
        lengths = [nmos["l"]] * len(gates)
        lower = fingers(nmos["kind"], nmos["flavour"], nmos["w"], lengths, ["top"] * len(gates), COLUMN)
        upper = fingers(pmos["kind"], pmos["flavour"], pmos["w"], lengths, [None] * len(gates), COLUMN)
        built.append((lower, upper, x, gates, lower_nets, upper_nets))
        x += lower.terminal("diffusion").width + nm(rules.DIFF_SPACE)

    # WAIT leaves at the gate contacts and the G wire a track pitch above them, so that G's exit clears
    # WAIT. ON's track lies between G's and OUT's with a free track below OUT's, so that the fast edge of
    # G stays off the comparator's output and the swing of ON couples onto it little.
    head_level = nm(rules.POLY_LICON_TO_PDIFF + rules.LICON / 2)
    pad = via(Figure(), 0, 0, "li1", "met1").terminal("met1").height
    wire_level = head_level + max(up(pad // 2 + nm(rules.M1_SPACE) + WIRE // 2), TRACK + nm(rules.M2_SPACE))
    on_level = wire_level + TRACK + nm(rules.M2_SPACE)
    out_level = on_level + 2 * (TRACK + nm(rules.M2_SPACE))
    lowest = min(min(box.y0 for box in upper.boxes("met1")) for _, upper, *_ in built)
    upper_bottom = up(wire_level + WIRE // 2 + nm(rules.M1_SPACE) - lowest)

    # both rows on shared gates
    figure = Figure()
    columns, heads = {}, {}
    for lower, upper, x, gates, lower_nets, upper_nets in built:
        below = figure.place(lower, x, -lower.terminal("diffusion").height)
        above = figure.place(upper, x, upper_bottom)
        for index, net in enumerate(gates):
            figure.add("poly", between(below.terminal(f"poly{index}"), above.terminal(f"poly{index}")))
            heads[net] = below.terminal(f"gate{index}")
        for index, (lower_net, upper_net) in enumerate(zip(lower_nets, upper_nets)):
            lower_column, upper_column = below.terminal(f"column{index}"), above.terminal(f"column{index}")
            columns.setdefault(("n", lower_net), []).append(lower_column)
            columns.setdefault(("p", upper_net), []).append(upper_column)
            if lower_net == upper_net != "rail":
                figure.add("met1", between(lower_column, upper_column))
    lower_diffs = [box for box in figure.boxes("diff") if box.y1 <= 0]
    upper_diffs = [box for box in figure.boxes("diff") if box.y0 >= upper_bottom]
    figure.add("nsdm", bound(lower_diffs).grown(nm(rules.IMPLANT_ENCL_DIFF)))
    figure.add("psdm", bound(upper_diffs).grown(nm(rules.IMPLANT_ENCL_DIFF)))

    # taps and rails
    left, right = bound(lower_diffs).x0, bound(lower_diffs).x1
    strap = ring_width()
    space = nm(rules.DIFF_SPACE)
    rails, taps = {}, {}
    sides = (("p", bound(lower_diffs).y0 - space - strap, "VSS"), ("n", bound(upper_diffs).y1 + space, "VDDC"))
    for kind, y, net in sides:
        taps[net] = Box(left, y, right, y + strap)
        placed = figure.place(tap(kind, taps[net]))
        rails[net] = figure.place(via_stack(placed.terminal("li"), "li1", "met1", "x")).terminal("met1")
    for box in columns[("p", "rail")]:
        figure.add("met1", Box(box.x0, box.y0, box.x1, rails["VDDC"].y1))
    for box in columns[("n", "rail")]:
        figure.add("met1", Box(box.x0, rails["VSS"].y0, box.x1, box.y1))
    well = bound(upper_diffs + [taps["VDDC"]]).grown(nm(max(rules.NWELL_ENCL_PDIFF, rules.NWELL_ENCL_NTAP)))
    figure.add("nwell", well)

    # gate contacts and inverter outputs
    stacks = {net: via(figure, box.center[0], box.center[1], "li1", "met2" if net in ("INH", "WAIT") else "met1")
              for net, box in heads.items()}
    for net in ("ON", "off", "gate_b"):
        source, target = columns[("n", net)][0], stacks[net].terminal("met1")
        y = target.center[1]
        figure.add("met1", Box(min(source.x0, target.x0), y - WIRE // 2, max(source.x1, target.x1), y + WIRE // 2))

    # G across the channel
    # The NOR's second n-channel drain already joins the p-channel one straight up.
    lower_drain, upper_drain = columns[("n", "G")][0], columns[("p", "G")][0]
    target = stacks["G"].terminal("met1")
    riser = target.center[0]
    figure.add("met1", Box(lower_drain.x0, lower_drain.y0, lower_drain.x1, wire_level + WIRE // 2))
    figure.add("met1", Box(upper_drain.x0, wire_level - WIRE // 2, upper_drain.x1, upper_drain.y1))
    figure.add("met1", Box(lower_drain.x0, wire_level - WIRE // 2, riser + WIRE // 2, wire_level + WIRE // 2))
    figure.add("met1", Box(riser - WIRE // 2, target.y0, riser + WIRE // 2, wire_level + WIRE // 2))
    exits = {"G": via(figure, riser, wire_level, "met1", "met2").terminal("met2")}

    # OUT up over the channel
    target = stacks["OUT"].terminal("met1")
    riser = target.center[0]
    figure.add("met1", Box(riser - WIRE // 2, target.y0, riser + WIRE // 2, out_level))
    exits["OUT"] = via(figure, riser, out_level, "met1", "met2").terminal("met2")

    # ON, PH and WAIT exits
    column = columns[("n", "ON")][0]
    exits["ON"] = via(figure, column.center[0], on_level, "met1", "met2").terminal("met2")
    column = columns[("n", "PH")][0]
    exits["PH"] = via(figure, column.center[0], column.center[1], "met1", "met2").terminal("met2")
    exits["WAIT"] = stacks["WAIT"].terminal("met2")
    for name, box in exits.items():
        y = box.center[1]
        figure.port(name, "met2", figure.add("met2", Box(box.x0, y - TRACK // 2, right, y + TRACK // 2)))
    box = stacks["INH"].terminal("met2")
    figure.port("INH", "met2", figure.add("met2", Box(left, box.y0, box.x1, box.y1)))
    for net, box in rails.items():
        figure.port(net, "met1", box)
    figure.port("outline", "tap", bound(taps.values()))
    return figure
