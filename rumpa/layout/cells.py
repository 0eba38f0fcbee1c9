from functools import partial
from pathlib import Path

import gdstk

from rumpa import sizes
from rumpa.errors import RumpaError
from rumpa.layout import rules
from rumpa.layout.comparator import comparator
from rumpa.layout.driver import driver
from rumpa.layout.primitives import Box, Figure, bound, dnw_switch, down, mos, nm, pin, up, via_stack, wire
from rumpa.layout.routing import PIN_LENGTH, RISER, TRACK, between, edge_pin, ground_pin, join, tie, via
from rumpa.layout.table import device

# channel risers, one a net
# WAIT enters the comparator under every other net and takes the first riser, so that its runs cross
# no other riser and keep clear of OUT's.
CHANNEL_NETS = ("WAIT", "A", "K", "G", "ON", "OUT", "VDDC")
RISER_PITCH = nm(0.6)
CHANNEL_MARGIN = nm(0.6)

GUARD_TIE = nm(1.0)

# Stacked device rows keep these spacings between them. Their implants and threshold adjust are
# drawn as one box over the stack, so those need no spacing.
ROW_SPACE = {"diff": rules.DIFF_SPACE, "poly": rules.POLY_SPACE, "licon1": rules.LICON_SPACE,
             "li1": rules.LI_SPACE, "npc": rules.NPC_SPACE}
# A spine is as wide as a contact column's strap, so that the selector's ties keep from the top of
# the cathode spine the spacing that they keep from switch_n's drain strap.
SPINE = nm(rules.MCON + 2 * rules.M1_ENCL_MCON)

# the positions whose pass device fits one row; D1N, D1P and D3P need theirs folded as well
SLAVES = ("d2n", "d2p", "d4p")


def selectors(table, drain):
    """The two PMOS devices of the max selector side by side, centred on the cathode strap `drain`."""
    selector = device(table, "switch_n", "selector")
    sela = mos(**selector)
    selk = mos(**selector).mirrored()
    band = Figure()
    gap = nm(rules.DIFF_SPACE)
    middle = drain.center[0]
    band.place(sela, middle - gap // 2 - sela.bbox("diff").x1, 0, name="sela")
    band.place(selk, middle + gap // 2 - selk.bbox("diff").x0, 0, name="selk")
    band.add("psdm", bound(band.boxes("psdm")))
    band.add("met1", bound([band.terminal("sela.drain"), band.terminal("selk.drain")]))
    return band


def selector_wiring(figure, anode, cathode):
    """The wells and the selector of an NMOS switch that dnw_switch drew: W to the n+ ring, the anode
    strap `anode` and the selector's anode side to the p+ ring, and the cathode strap `cathode` up to
    the selector and out to pin K."""
    outline = figure.terminal("outline")
    ptap_bottom, ptap_top = figure.terminals("well_tap")[:2]
    ntap_top = figure.terminals("nwell_tap")[1]

    # W to the n+ ring
    drains = bound([figure.terminal("sela.drain"), figure.terminal("selk.drain")])
    tie(figure, drains, ntap_top)

    # A to the p+ ring
    tie(figure, anode, ptap_bottom)
    tie(figure, figure.terminal("sela.source"), ptap_top)
    tie(figure, figure.terminal("selk.gate"), ptap_top)

    # K up to the selectors
    selector_source = figure.terminal("selk.source")
    x = cathode.center[0]
    half = nm(0.115)
    riser = figure.add("met1", Box(x - half, cathode.y0, x + half, selector_source.y1))
    across = figure.add("met1", Box(riser.x0, selector_source.y0, selector_source.x1, selector_source.y1))
    lower = figure.place(via_stack(Box(across.x0, across.y0, across.x0 + nm(0.32), across.y1), "met1", "met2"))
    gate = figure.terminal("sela.gate")
    upper = figure.place(via_stack(gate, "met1", "met2", "y"))
    climb, level = lower.terminal("met2"), upper.terminal("met2")
    x, y = climb.center[0], level.center[1]
    route = figure.place(wire("met2", [(x, climb.center[1]), (x, y), (level.x1, y)], nm(0.26)))
    edge_pin(figure, "met2", route.terminals("path")[-1], outline, "K")


def switch_n(table):
    """The NMOS pass switch: A anode (source and p-well), K cathode, G gate, the deep n-well on W from
    the two-PMOS max selector, VSS on the guard ring."""
    main = mos(**device(table, "switch_n", "pass"))
    figure = dnw_switch(main, "n", selectors(table, main.terminal("drain")))
    selector_wiring(figure, figure.terminal("pass.source"), figure.terminal("pass.drain"))

    # A, G and VSS pins
    outline = figure.terminal("outline")
    edge_pin(figure, "met1", figure.terminal("pass.source"), outline, "A")
    edge_pin(figure, "met1", figure.terminal("pass.gate"), outline, "G")
    ground_pin(figure)
    return figure


def switch_p(table):
    """The PMOS pass switch: A anode (drain), K cathode (source, n-well and deep n-well), G gate, VSS
    on the guard ring."""
    main = mos(**device(table, "switch_p", "pass"))
    figure = dnw_switch(main, "p")
    outline = figure.terminal("outline")
    source = figure.terminal("pass.source")
    tie(figure, source, figure.terminals("nwell_tap")[0])
    edge_pin(figure, "met1", source, outline, "K")
    edge_pin(figure, "met1", figure.terminal("pass.drain"), outline, "A")
    edge_pin(figure, "met1", figure.terminal("pass.gate"), outline, "G")
    ground_pin(figure)
    return figure


def row_limit(size):
    """The most fingers of a device that one row holds while the middle of the row stays within the
    latch-up reach of the tap ring at its ends (LU.2, LU.3)."""
    column = nm(2 * rules.LICON_TO_GATE + rules.LICON)
    clearance = nm(max(rules.DIFF_SPACE, rules.GATE_TO_TAP))
    return max(1, (2 * (nm(rules.LATCHUP_REACH) - clearance) - column) // (column + nm(size["l"])))


def shares(count, rows):
    """`count` fingers dealt over `rows` rows, the larger shares first."""
    share, extra = divmod(count, rows)
    return [share + 1] * extra + [share] * (rows - extra)


def above(lower, upper):
    """How far `upper` moves up to clear `lower` on every layer of ROW_SPACE."""
    rise = 0
    for layer, space in ROW_SPACE.items():
        if lower.boxes(layer) and upper.boxes(layer):
            rise = max(rise, lower.bbox(layer).y1 + nm(space) - upper.bbox(layer).y0)
    return up(rise)


def slave_devices(main, start):
    """The pass device in one row on top of the start-up device, which is folded into an odd count of
    rows. The rows turn alternately, so that neighbours share a drain or a source strap, and the pass
    device's drain faces the start-up device's top drain. A met1 spine on the left joins the start-up
    gates and sources, and one on the right every drain, up to the top of the pass device.

    Returns the pass device and the start-up figure, in one frame. Ports of the start-up figure:
    source (the lowest source strap) and drain (the top of the right spine)."""
    if (main["kind"], main["flavour"]) != (start["kind"], start["flavour"]):
        raise RumpaError("a start-up device shares its pass device's well and threshold adjust, so it "
                         "takes the same type and flavour")
    if main["fingers"] > row_limit(main):
        raise RumpaError(f"a pass device of {main['fingers']} fingers of l = {main['l']} um is longer than "
                         f"the one row of {row_limit(main)} that the slave layout draws")
    count = -(-start["fingers"] // row_limit(start))
    count += 1 - count % 2
    finger = start["w"] / start["fingers"]
    rows = [mos(start["kind"], start["flavour"], finger * share, start["l"], share, "bottom" if index % 2 else "top")
            for index, share in enumerate(shares(start["fingers"], count))]
    rows.append(mos(**main, gate_contacts="bottom"))

    # rows stacked from the bottom up
    placed = [rows[0]]
    for row in rows[1:]:
        placed.append(row.moved(0, above(placed[-1], row)))
    *starts, main = placed
    block = Figure()
    for row in starts:
        block.place(row, ports=False)
    for layer in ("nsdm", "psdm", "lvtn"):
        boxes = [box for row in placed for box in row.boxes(layer)]
        if boxes:
            block.add(layer, bound(boxes))

    # shared straps, the drains out to the right spine
    right = max(row.bbox("met1").x1 for row in placed) + nm(rules.M1_SPACE)
    drains = []
    for index, (lower, upper) in enumerate(zip(placed, placed[1:])):
        if index % 2:
            block.add("met1", between(lower.terminal("source"), upper.terminal("source")))
        else:
            joint = bound([lower.terminal("drain"), upper.terminal("drain")])
            drains.append(block.add("met1", Box(joint.x0, joint.y0, right + SPINE, joint.y1)))
    source = main.terminal("source")
    block.add("met1", Box(right, drains[0].y0, right + SPINE, source.y1))
    block.port("drain", "met1", Box(right, source.y0, right + SPINE, source.y1))

    # start-up gates on its sources
    sources = [row.terminal("source") for row in starts]
    left = min(row.terminal("gate").x0 for row in starts)
    spine = block.add("met1", Box(left, sources[0].y0, sources[0].x0, starts[-1].terminal("gate").y1))
    block.port("source", "met1", sources[0])

    # The pass gate sits between the left spine and the pass source, so met2 takes the source over it.
    x, low = spine.center[0], starts[-1].terminal("gate").center[1]
    via(block, x, low, "met1", "met2")
    upper = via(block, x, source.center[1], "met1", "met2")
    block.add("met2", Box(x - TRACK // 2, low, x + TRACK // 2, source.center[1]))
    block.add("met1", bound([upper.terminal("met1"), Box(x, source.y0, source.x0, source.y1)]))
    return main, block


def slave(table, name):
    """The slave switch of pump position `name` with its start-up device in the same well, both from
    [pump.NAME] and [startup.NAME]. An NMOS slave is switch_n with the start-up device's gate,
    source and body on A; a PMOS slave is switch_p with them on K. Pins A, K, G and VSS."""
    size = device(table, "pump", name)
    main, block = slave_devices(size, device(table, "startup", name))
    drain = block.terminal("drain")
    if size["kind"] == "n":
        figure = dnw_switch(main, "n", selectors(table, drain), block)
        selector_wiring(figure, figure.terminal("start.source"), drain)
        source_pin, drain_pin = "A", None
    else:
        figure = dnw_switch(main, "p", beside=block)
        tie(figure, figure.terminal("start.source"), figure.terminals("nwell_tap")[0])
        source_pin, drain_pin = "K", "A"

    # both terminal pins at the pass device, out of the start-up spines' way
    outline = figure.terminal("outline")
    edge_pin(figure, "met1", figure.terminal("pass.source"), outline, source_pin)
    if drain_pin:
        edge_pin(figure, "met1", drain, outline, drain_pin)
    edge_pin(figure, "met1", figure.terminal("pass.gate"), outline, "G")
    ground_pin(figure)
    return figure


def channel_order(runs):
    """The nets from left to right so that no net's run to the left of its riser meets another net's
    run to the right of its own: a net whose left run lies within a track pitch of another's right run
    takes the riser further left."""
    pitch = TRACK + nm(rules.M2_SPACE)
    before = {name: set() for name in runs}
    for name, (lefts, _) in runs.items():
        for other, (_, rights) in runs.items():
            if other != name and any(abs(left - right) < pitch for left in lefts for right in rights):
                before[other].add(name)
    order = []
    while len(order) < len(runs):
        ready = [name for name in runs if name not in order and before[name] <= set(order)]
        if not ready:
            raise RumpaError(f"the channel cannot order the nets {', '.join(sorted(set(runs) - set(order)))}")
        order.append(ready[0])
    return order


def active_diode(table):
    """The sensed switch: switch_n, mirrored so that its pins face the comparator, with the driver above
    it, the comparator on the right, and a channel of met1 risers between. Pins A, K, VDDC, VSS, PH
    and INH on the left edge."""
    figure = Figure()
    sensor = figure.instance(comparator(table), "comparator")
    edge = sensor.terminal("outline")
    right = edge.x0 - 2 * CHANNEL_MARGIN - (len(CHANNEL_NETS) - 1) * RISER_PITCH

    # switch, driver above it
    switch = switch_n(table)
    outline = switch.mirrored().terminal("outline")
    switch = figure.instance(switch, "switch_n", right - outline.x1, edge.y0 - outline.y0, mirrored=True)
    pins = {text: box for _, text, box in switch.labels}
    gate_driver = driver(table)
    box = gate_driver.terminal("outline")
    above = max(switch.terminal("dnwell").y1 + nm(rules.NWELL_TO_DNWELL) - gate_driver.bbox("nwell").y0,
                switch.terminal("outline").y1 + nm(rules.DIFF_SPACE) - box.y0)
    gate_driver = figure.instance(gate_driver, "driver", right - box.x1, above)

    # each net across the channel
    starts = {name: via(figure, *pins[name].center, "met1", "met2").terminal("met2").center for name in ("A", "G")}
    rail = gate_driver.terminal("VDDC")
    lift = via(figure, rail.x1 - TRACK, rail.center[1], "met1", "met2").terminal("met2")
    sources = {"A": starts["A"], "K": pins["K"].center, "PH": gate_driver.terminal("PH").center,
               "ON": gate_driver.terminal("ON").center, "OUT": gate_driver.terminal("OUT").center,
               "WAIT": gate_driver.terminal("WAIT").center, "VDDC": lift.center,
               "G": gate_driver.terminal("G").center}
    entries = {"A": "INA", "K": "INK", "ON": "HYS", "OUT": "OUT", "WAIT": "WAIT", "VDDC": "VDDC"}
    ends = {name: (sensor.terminal(entry).x0 + TRACK, sensor.terminal(entry).center[1])
            for name, entry in entries.items()}
    ends["G"] = starts["G"]
    runs = {name: ([sources[name][1]], [ends[name][1]]) if name in entries else ([sources[name][1], ends[name][1]], [])
            for name in CHANNEL_NETS}
    for index, name in enumerate(channel_order(runs)):
        join(figure, sources[name], ends[name], right + CHANNEL_MARGIN + index * RISER_PITCH)

    # VSS to both guard rings
    ring = switch.terminals("guard")
    rail = gate_driver.terminal("VSS")
    x = down((max(ring[1].x0, rail.x0) + min(ring[1].x1, rail.x1)) // 2)
    stack = figure.place(via_stack(Box(x - GUARD_TIE // 2, ring[1].y0, x + GUARD_TIE // 2, ring[1].y1), "li1", "met1"))
    figure.add("met1", Box(x - RISER // 2, stack.terminal("met1").y0, x + RISER // 2, rail.y1))
    # a tie's width in from the corners, where the li rings turn
    low = sensor.terminals("guard")[0]
    ties = [figure.place(via_stack(Box(x, low.y0, x + GUARD_TIE, low.y1), "li1", "met1")).terminal("met1")
            for x in (ring[0].x1 - 2 * GUARD_TIE, low.x0 + GUARD_TIE)]
    figure.add("met1", bound(ties))

    # pins on the left edge
    left = min(switch.terminal("outline").x0, gate_driver.terminal("outline").x0)
    for name, layer in (("INH", "met2"), ("VDDC", "met1"), ("VSS", "met1")):
        run = gate_driver.terminal(name)
        figure.add(layer, Box(left, run.y0, run.x1, run.y1))
        figure.place(pin(layer, Box(left, run.y0, left + PIN_LENGTH, run.y1), name), ports=False)
    for name in ("A", "K", "PH"):
        top = via(figure, *sources[name], "met2", "met3", "x").terminal("met3")
        figure.add("met3", Box(left, top.y0, top.x1, top.y1))
        figure.place(pin("met3", Box(left, top.y0, left + PIN_LENGTH, top.y1), name), ports=False)
    return figure


CELLS = {"switch_n": switch_n, "switch_p": switch_p, "active_diode": active_diode,
         **{f"slave_{name}": partial(slave, name=name) for name in SLAVES}}


def write(figure, name, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(*figure.cells(name))
    path = Path(folder, f"{name}.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    return path


def build(sizes_path, folder):
    """Draws every cell from the sizes file and writes NAME.gds into the folder."""
    table = sizes.load(sizes_path)
    return [write(draw(table), name, folder) for name, draw in CELLS.items()]
