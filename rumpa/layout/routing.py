from rumpa.layout import rules
from rumpa.layout.primitives import STACK, Box, Figure, down, nm, pin, via_stack

PIN_LENGTH = nm(0.5)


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


def via_size(bottom, top, direction="y"):
    """The smallest metal box (nm) that holds one cut of each level from `bottom` to `top`, its larger
    enclosures along `direction`."""
    across = along = 0
    for lower in STACK[STACK.index(bottom):STACK.index(top)]:
        size, _, (below, below_one), (above, above_one) = rules.CUT_RULES[rules.CUTS[lower]]
        across = max(across, nm(size + 2 * max(below, above)))
        along = max(along, nm(size + 2 * max(below_one, above_one)))
    return (along, across) if direction == "x" else (across, along)


# a met2 track as tall as the pads of the vias that land on it, so that no pad sticks out of a track
TRACK = max(via_size("met1", "met2")[1], via_size("met2", "met3", "x")[1])
RISER = nm(0.3)


def via(figure, x, y, bottom, top, direction="y"):
    """One cut of each level from `bottom` to `top` metal centred on (x, y) nm, each level on a pad of
    its own so that the lower metals stay as small as their cuts allow. Returns the stack as placed,
    with a port for each metal."""
    stack = Figure()
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        width, height = via_size(lower, upper, direction)
        x0, y0 = down(x - width // 2), down(y - height // 2)
        stack.place(via_stack(Box(x0, y0, x0 + width, y0 + height), lower, upper, direction))
    return figure.place(stack, ports=False)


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


def join(figure, start, end, x):
    """Joins two points (nm) on met2 through a met1 riser at `x`: met2 along from `start` to the riser,
    met1 up or down it, met2 along to `end`. Ends closer than a track pitch jog on met2 instead."""
    (x0, y0), (x1, y1) = start, end
    half = TRACK // 2
    for x_end, y in ((x0, y0), (x1, y1)):
        figure.add("met2", Box(min(x_end, x) - half, y - half, max(x_end, x) + half, y + half))
    if abs(y1 - y0) < TRACK + nm(rules.M2_SPACE):
        figure.add("met2", Box(x - half, min(y0, y1) - half, x + half, max(y0, y1) + half))
        return
    for y in (y0, y1):
        via(figure, x, y, "met1", "met2")
    figure.add("met1", Box(x - RISER // 2, min(y0, y1), x + RISER // 2, max(y0, y1)))
