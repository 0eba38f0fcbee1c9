from pathlib import Path

import gdstk

from rumpa import sizes
from rumpa.errors import RumpaError
from rumpa.layout import rules
from rumpa.layout.primitives import Box, Figure, bound, dnw_switch, mos, nm, pin, via_stack, wire

MOS_MODELS = {
    "nfet_01v8": ("n", "01v8"),
    "nfet_01v8_lvt": ("n", "lvt"),
    "pfet_01v8": ("p", "01v8"),
    "pfet_01v8_lvt": ("p", "lvt"),
}

PIN_LENGTH = nm(0.5)


def device(table, cell, name):
    """The mos arguments of one device of the sizes table."""
    entry = table.get(cell, {}).get(name)
    if entry is None:
        raise RumpaError(f"the sizes hold no [{cell}.{name}]")
    if entry["model"] not in MOS_MODELS:
        raise RumpaError(f"{cell}.{name}: {entry['model']} is not a MOS model")
    kind, flavour = MOS_MODELS[entry["model"]]
    return {"kind": kind, "flavour": flavour, "w": entry["w"], "l": entry["l"], "fingers": entry.get("fingers", 1)}


def between(a, b):
    """The rectangle that joins two boxes across the gap between them, as wide as their overlap."""
    if a.x0 < b.x1 and b.x0 < a.x1:
        return Box(max(a.x0, b.x0), min(a.y0, b.y0), min(a.x1, b.x1), max(a.y1, b.y1))
    if a.y0 < b.y1 and b.y0 < a.y1:
        return Box(min(a.x0, b.x0), max(a.y0, b.y0), max(a.x1, b.x1), min(a.y1, b.y1))
    raise ValueError(f"{a} and {b} share no span to join across")


def tie(figure, strap, li, x=None):
    """Joins a met1 strap to the li below or above it through contacts at `x` (default: the strap's middle)."""
    x = strap.center[0] if x is None else x
    # A pad wider than its strap leaves a notch under any wire that carries the strap on sideways, so
    # the pad is a contact column's width, that of the narrowest strap (a single finger's), and grows
    # along the join to reach its area.
    half = nm(rules.MCON / 2 + rules.M1_ENCL_MCON)
    stack = figure.place(via_stack(Box(x - half, li.y0, x + half, li.y1), "li1", "met1", "y"))
    figure.add("met1", between(stack.terminal("met1"), strap))


def edge_pin(figure, layer, wire, outline, name):
    """Runs a horizontal wire out to the cell's left or right edge and ends it in a pin."""
    if wire.x0 - outline.x0 < outline.x1 - wire.x1:
        run = Box(outline.x0, wire.y0, wire.x1, wire.y1)
        end = Box(outline.x0, wire.y0, outline.x0 + PIN_LENGTH, wire.y1)
    else:
        run = Box(wire.x0, wire.y0, outline.x1, wire.y1)
        end = Box(outline.x1 - PIN_LENGTH, wire.y0, outline.x1, wire.y1)
    figure.add(layer, run)
    figure.place(pin(layer, end, name), ports=False)


def ground_pin(figure):
    """The VSS pin on met1 over the middle of the guard ring's bottom side."""
    li = figure.terminals("guard")[0]
    x = li.center[0]
    half = nm(0.5)
    stack = figure.place(via_stack(Box(x - half, li.y0, x + half, li.y1), "li1", "met1"))
    figure.place(pin("met1", stack.terminal("met1"), "VSS"), ports=False)


def switch_n(table):
    """The NMOS pass switch: A anode (source and p-well), K cathode, G gate, the deep n-well on W from
    the two-PMOS max selector, VSS on the guard ring."""
    main = mos(**device(table, "switch_n", "pass"))
    selector = device(table, "switch_n", "selector")
    sela = mos(**selector)
    selk = mos(**selector).mirrored()

    # max selector: drains face each other on W, the gap between them over the pass drain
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

    # W: selector drains to the n+ ring
    drains = bound([figure.terminal("sela.drain"), figure.terminal("selk.drain")])
    tie(figure, drains, ntap_top)

    # A: source and both selector terminals to the p+ ring
    source = figure.terminal("pass.source")
    tie(figure, source, ptap_bottom)
    tie(figure, figure.terminal("sela.source"), ptap_top)
    tie(figure, figure.terminal("selk.gate"), ptap_top)
    edge_pin(figure, "met1", source, outline, "A")

    # K: drain up to the selector source on met1, over to the selector gate on met2
    drain = figure.terminal("pass.drain")
    selk_source = figure.terminal("selk.source")
    x = drain.center[0]
    half = nm(0.115)
    riser = figure.add("met1", Box(x - half, drain.y0, x + half, selk_source.y1))
    across = figure.add("met1", Box(riser.x0, selk_source.y0, selk_source.x1, selk_source.y1))
    lower = figure.place(via_stack(Box(across.x0, across.y0, across.x0 + nm(0.32), across.y1), "met1", "met2"))
    gate = figure.terminal("sela.gate")
    upper = figure.place(via_stack(gate, "met1", "met2", "y"))
    climb, level = lower.terminal("met2"), upper.terminal("met2")
    x, y = climb.center[0], level.center[1]
    route = figure.place(wire("met2", [(x, climb.center[1]), (x, y), (level.x1, y)], nm(0.26)))
    edge_pin(figure, "met2", route.terminals("path")[-1], outline, "K")

    # G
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


CELLS = {"switch_n": switch_n, "switch_p": switch_p}


def write(figure, name, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(figure.cell(name))
    path = Path(folder, f"{name}.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    return path


def build(sizes_path, folder):
    """Draws every cell from the sizes file and writes NAME.gds into the folder."""
    table = sizes.load(sizes_path)
    return [write(draw(table), name, folder) for name, draw in CELLS.items()]
