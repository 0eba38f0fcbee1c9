from pathlib import Path

import gdstk

from rumpa import sizes
from rumpa.errors import RumpaError
from rumpa.layout import rules
from rumpa.layout.comparator import comparator
from rumpa.layout.driver import driver
from rumpa.layout.primitives import Box, Figure, bound, dnw_switch, down, mos, nm, pin, via_stack, wire
from rumpa.layout.routing import PIN_LENGTH, RISER, TRACK, edge_pin, ground_pin, join, tie, via
from rumpa.layout.table import device

# channel risers, one a net
# WAIT enters the comparator under every other net and takes the first riser, so that its runs cross
# no other riser and keep clear of OUT's.
CHANNEL_NETS = ("WAIT", "A", "K", "G", "ON", "OUT", "VDDC")
RISER_PITCH = nm(0.6)
CHANNEL_MARGIN = nm(0.6)

GUARD_TIE = nm(1.0)


def switch_n(table):
    """The NMOS pass switch: A anode (source and p-well), K cathode, G gate, the deep n-well on W from
    the two-PMOS max selector, VSS on the guard ring."""
    main = mos(**device(table, "switch_n", "pass"))
    selector = device(table, "switch_n", "selector")
    sela = mos(**selector)
    selk = mos(**selector).mirrored()

    # selectors centred on the pass drain
    band = Figure()
    gap = nm(rules.DIFF_SPACE)
    middle = main.terminal("drain").center[0]
    band.place(sela, middle - gap // 2 - sela.bbox("diff").x1, 0, name="sela")
    band.place(selk, middle + gap // 2 - selk.bbox("diff").x0, 0, name="selk")
    band.add("psdm", bound(band.boxes("psdm")))
    band.add("met1", bound([band.terminal("sela.drain"), band.terminal("selk.drain")]))

    figure = dnw_switch(main, "n", band)
    outline = figure.terminal("outline")
    ptap_bottom, ptap_top = figure.terminals("well_tap")[:2]
    ntap_top = figure.terminals("nwell_tap")[1]

    # W to the n+ ring
    drains = bound([figure.terminal("sela.drain"), figure.terminal("selk.drain")])
    tie(figure, drains, ntap_top)

    # A to the p+ ring
    source = figure.terminal("pass.source")
    tie(figure, source, ptap_bottom)
    tie(figure, figure.terminal("sela.source"), ptap_top)
    tie(figure, figure.terminal("selk.gate"), ptap_top)
    edge_pin(figure, "met1", source, outline, "A")

    # K up to the selectors
    drain = figure.terminal("pass.drain")
    selector_source = figure.terminal("selk.source")
    x = drain.center[0]
    half = nm(0.115)
    riser = figure.add("met1", Box(x - half, drain.y0, x + half, selector_source.y1))
    across = figure.add("met1", Box(riser.x0, selector_source.y0, selector_source.x1, selector_source.y1))
    lower = figure.place(via_stack(Box(across.x0, across.y0, across.x0 + nm(0.32), across.y1), "met1", "met2"))
    gate = figure.terminal("sela.gate")
    upper = figure.place(via_stack(gate, "met1", "met2", "y"))
    climb, level = lower.terminal("met2"), upper.terminal("met2")
    x, y = climb.center[0], level.center[1]
    route = figure.place(wire("met2", [(x, climb.center[1]), (x, y), (level.x1, y)], nm(0.26)))
    edge_pin(figure, "met2", route.terminals("path")[-1], outline, "K")

    # G and VSS pins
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


CELLS = {"switch_n": switch_n, "switch_p": switch_p, "active_diode": active_diode}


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
