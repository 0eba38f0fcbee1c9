import math
from dataclasses import dataclass

import gdstk

from rumpa.errors import RumpaError
from rumpa.layout import rules

# Geometry is held in whole nanometres on the 5 nm grid and written in um. Every shape is a rectangle.
GRID = round(rules.GRID * 1000)
STACK = ("li1", "met1", "met2", "met3")


def nm(um):
    """A length in um as whole nanometres, snapped to the grid."""
    return int(round(um * 1000 / GRID)) * GRID


def down(value):
    return value // GRID * GRID


def up(value):
    return -(-value // GRID) * GRID


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return down((self.x0 + self.x1) // 2), down((self.y0 + self.y1) // 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def contains(self, other):
        return self.x0 <= other.x0 and self.y0 <= other.y0 and self.x1 >= other.x1 and self.y1 >= other.y1

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def mirrored(self):
        return Box(-self.x1, self.y0, -self.x0, self.y1)

    def flipped(self):
        return Box(self.x0, -self.y1, self.x1, -self.y0)


def bound(boxes):
    boxes = list(boxes)
    if not boxes:
        raise ValueError("no boxes to bound")
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


def at_least(box, width=0, height=0):
    """The box grown about its middle to at least the given width and height."""
    dx = up(-(-max(0, width - box.width) // 2))
    dy = up(-(-max(0, height - box.height) // 2))
    return box.grown(dx, dy)


def grown_to_area(box, area, vertical=True):
    """The box stretched about its middle along one axis until it holds `area` um2."""
    need = math.ceil(round(area * 1e6, 3))
    if vertical:
        return at_least(box, height=-(-need // box.width))
    return at_least(box, width=-(-need // box.height))


class Figure:
    """Rectangles by layer, named terminals, pin labels and instances of other cells, placed into one
    another and written as one cell."""

    def __init__(self):
        self.shapes = []
        self.ports = {}
        self.labels = []
        self.instances = []

    def add(self, layer, box):
        if layer not in rules.LAYERS:
            raise ValueError(f"unknown layer {layer}")
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"empty {layer} box {box}")
        self.shapes.append((layer, box))
        return box

    def port(self, name, layer, box):
        self.ports.setdefault(name, []).append((layer, box))
        return box

    def terminal(self, name):
        """The first box of a port, where routes land."""
        return self.ports[name][0][1]

    def terminals(self, name):
        return [box for _, box in self.ports[name]]

    def flat(self):
        """Every shape, those of the instances included, where it lies in this figure."""
        shapes = list(self.shapes)
        for _, figure, dx, dy, mirrored in self.instances:
            shapes.extend((layer, (box.mirrored() if mirrored else box).moved(dx, dy)) for layer, box in figure.flat())
        return shapes

    def boxes(self, *layers):
        return [box for layer, box in self.flat() if layer in layers]

    def bbox(self, *layers):
        return bound(box for layer, box in self.flat() if not layers or layer in layers)

    def copied(self, change):
        """The shapes, ports and labels, each box changed; instances are left out."""
        result = Figure()
        result.shapes = [(layer, change(box)) for layer, box in self.shapes]
        result.ports = {name: [(layer, change(box)) for layer, box in entries] for name, entries in self.ports.items()}
        result.labels = [(layer, text, change(box)) for layer, text, box in self.labels]
        return result

    def transformed(self, change):
        if self.instances:
            raise ValueError("a figure with instances moves but does not turn")
        return self.copied(change)

    def moved(self, dx, dy):
        result = self.copied(lambda box: box.moved(dx, dy))
        result.instances = [(cell, figure, x + dx, y + dy, mirrored) for cell, figure, x, y, mirrored in self.instances]
        return result

    def mirrored(self):
        """Mirrored about the y axis."""
        return self.transformed(Box.mirrored)

    def flipped(self):
        """Mirrored about the x axis."""
        return self.transformed(Box.flipped)

    def place(self, other, dx=0, dy=0, name=None, ports=True):
        """Copies another figure in, moved; its ports come along under `name.port`, or as they are."""
        moved = other.moved(dx, dy)
        self.shapes.extend(moved.shapes)
        self.labels.extend(moved.labels)
        self.instances.extend(moved.instances)
        if ports:
            for port, entries in moved.ports.items():
                self.ports.setdefault(f"{name}.{port}" if name else port, []).extend(entries)
        return moved

    def instance(self, other, cell, dx=0, dy=0, mirrored=False):
        """Places another figure as an instance of the cell `cell`, mirrored about the y axis if asked;
        its ports come along under `cell.port`."""
        if any(name == cell and figure is not other for name, figure, *_ in self.instances):
            raise ValueError(f"two different figures are both called {cell}")
        self.instances.append((cell, other, dx, dy, mirrored))
        moved = (other.mirrored() if mirrored else other).moved(dx, dy)
        for port, entries in moved.ports.items():
            self.ports.setdefault(f"{cell}.{port}", []).extend(entries)
        return moved

    def cell(self, name):
        cell = gdstk.Cell(name)
        for layer, box in self.shapes:
            number, datatype = rules.LAYERS[layer]
            cell.add(gdstk.rectangle(*corners(box), layer=number, datatype=datatype))
        for layer, text, box in self.labels:
            number = rules.LAYERS[layer][0]
            cell.add(gdstk.rectangle(*corners(box), layer=number, datatype=rules.PIN_PURPOSE))
            x, y = box.center
            for texttype in (rules.LABEL_PURPOSE, rules.PIN_PURPOSE):
                cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=texttype))
        return cell

    def cells(self, name):
        """This figure's cell and, below it, one cell for each figure that it instances."""
        top = self.cell(name)
        below = {}
        for cell, figure, dx, dy, mirrored in self.instances:
            if cell not in below:
                below.update({each.name: each for each in figure.cells(cell)})
            turn = math.pi if mirrored else 0
            top.add(gdstk.Reference(below[cell], (dx / 1000, dy / 1000), rotation=turn, x_reflection=mirrored))
        return [top, *below.values()]


def corners(box):
    return (box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000)


def cut_array(length, size, space, count=None):
    """Offsets of `count` cuts (as many as fit if None, at least one) centred along `length` nm."""
    fit = max(1, (length + space) // (size + space))
    count = fit if count is None else max(1, min(count, fit))
    span = count * size + (count - 1) * space
    start = down((length - span) // 2)
    return [start + index * (size + space) for index in range(count)]


def implant(kind):
    return "nsdm" if kind == "n" else "psdm"


def ring_width():
    return nm(rules.LICON + 2 * rules.TAP_ENCL_LICON_ONE)


def mos(kind, flavour, w, l, fingers=1, gate_contacts="top", diffusion_contacts=None, dummies=0):
    """A MOS transistor of `fingers` gates over one diffusion, sources at the even columns.

    `w` is the total width in um, shared evenly by the fingers; `gate_contacts` puts the gate contacts
    at the "top", "bottom" or "both" ends of the gates; `diffusion_contacts` caps the contacts in each
    source or drain column; `dummies` adds that many unconnected poly stripes beyond each end.
    Ports: gate (met1 pad left of the gate contacts), source (met1 strap on the far side from the
    gate contacts), drain (met1 strap beyond the gate contacts), diffusion. Origin at the lower left
    corner of the diffusion. Wells are the caller's.
    """
    if gate_contacts not in ("top", "bottom", "both"):
        raise RumpaError(f"gate contacts must be top, bottom or both, not {gate_contacts!r}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise RumpaError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    check_gate(kind, flavour, w / fingers, l)
    if gate_contacts == "bottom":
        top = mos(kind, flavour, w, l, fingers, "top", diffusion_contacts, dummies)
        return top.flipped().moved(0, nm(w / fingers))

    finger = nm(w / fingers)
    length = nm(l)
    licon = nm(rules.LICON)
    to_gate = nm(rules.LICON_TO_GATE)
    column = 2 * to_gate + licon
    pitch = column + length
    mcon_side = nm(rules.M1_ENCL_MCON)
    mcon_end = nm(rules.M1_ENCL_MCON_ONE)
    gap = nm(rules.M1_SPACE)
    figure = Figure()

    # diffusion and implants
    diff = figure.add("diff", Box(0, 0, fingers * pitch + column, finger))
    figure.port("diffusion", "diff", diff)
    figure.add(implant(kind), diff.grown(nm(rules.IMPLANT_ENCL_DIFF)))
    if flavour == "lvt":
        figure.add("lvtn", diff.grown(nm(rules.VT_ENCL_GATE)))

    # gates and dummies
    # gate contacts keep the p-diffusion spacing on either type, which also clears the implant's edge
    head = nm(rules.POLY_LICON_TO_PDIFF)
    rows = [(finger + head, finger + head + licon)]
    if gate_contacts == "both":
        rows.append((-head - licon, -head))
    poly_top = rows[0][1] + nm(rules.POLY_ENCL_LICON_ONE)
    poly_bottom = -nm(rules.POLY_ENDCAP) if gate_contacts == "top" else finger - poly_top
    gate_x = [column + index * pitch for index in range(fingers)]
    for x in gate_x:
        figure.add("poly", Box(x, poly_bottom, x + length, poly_top))
    for index in range(1, dummies + 1):
        for x in (-index * pitch, diff.x1 + index * pitch - length):
            figure.add("poly", Box(x, -nm(rules.POLY_ENDCAP), x + length, finger + nm(rules.POLY_ENDCAP)))

    # gate contacts, strip and pad
    pad_right = to_gate - mcon_side - gap
    pad_width = licon + 2 * mcon_end
    pads = []
    for y0, y1 in rows:
        contacts = []
        for x in gate_x:
            cx = x + down((length - licon) // 2)
            contacts.append(figure.add("licon1", Box(cx, y0, cx + licon, y1)))
        figure.add("npc", bound(contacts).grown(nm(rules.NPC_ENCL_LICON)))
        li = figure.add("li1", Box(pad_right - pad_width, y0, contacts[-1].x1 + nm(rules.LI_ENCL_LICON_ONE), y1))
        mcon = figure.add("mcon", Box(li.x0 + mcon_end, y0, li.x0 + mcon_end + licon, y1))
        pads.append(figure.add("met1", mcon.grown(mcon_end)))
    if len(pads) > 1:
        figure.add("met1", bound(pads))
    for box in pads:
        figure.port("gate", "met1", box)

    # source and drain columns
    inset = nm(rules.DIFF_ENCL_LICON_ONE)
    contact_rows = cut_array(finger - 2 * inset, licon, nm(rules.LICON_SPACE), diffusion_contacts)
    sources, drains = [], []
    for index in range(fingers + 1):
        cx = index * pitch + to_gate
        for y in contact_rows:
            figure.add("licon1", Box(cx, inset + y, cx + licon, inset + y + licon))
        li = Box(cx, inset + contact_rows[0], cx + licon, inset + contact_rows[-1] + licon)
        li = grown_to_area(li.grown(0, nm(rules.LI_ENCL_LICON_ONE)), rules.LI_AREA)
        figure.add("li1", li)
        mcons = [figure.add("mcon", Box(cx, li.y0 + y, cx + licon, li.y0 + y + licon))
                 for y in cut_array(li.height, licon, nm(rules.MCON_SPACE))]
        (sources if index % 2 == 0 else drains).append(bound(mcons).grown(mcon_side, mcon_end))

    # source and drain straps
    strap = nm(0.3)
    source_top = min(box.y0 for box in sources + drains) - gap
    source = Box(sources[0].x0, source_top - strap, sources[-1].x1, source_top)
    drain_bottom = max(box.y1 for box in sources) + gap
    drain = Box(drains[0].x0, drain_bottom, drains[-1].x1, drain_bottom + strap)
    for box in sources:
        figure.add("met1", Box(box.x0, source.y0, box.x1, box.y1))
    for box in drains:
        figure.add("met1", Box(box.x0, box.y0, box.x1, drain.y1))
    figure.port("source", "met1", figure.add("met1", source))
    figure.port("drain", "met1", figure.add("met1", drain))
    return figure


def check_gate(kind, flavour, finger, length):
    """Refuses a device type, finger width or gate length (um) that the layouts cannot draw."""
    if kind not in ("n", "p"):
        raise RumpaError(f"mos type must be n or p, not {kind!r}")
    if flavour not in ("01v8", "lvt"):
        raise RumpaError(f"mos flavour must be 01v8 or lvt, not {flavour!r}")
    if length < rules.MIN_LENGTH - 1e-9:
        raise RumpaError(f"l = {length} um is under the {rules.MIN_LENGTH} um that the layouts allow")
    if abs(length * 1000 - nm(length)) > 1e-3 or abs(finger * 1000 - nm(finger)) > 1e-3:
        raise RumpaError(f"l = {length} um or a finger of {finger} um is off the {rules.GRID} um grid")
    if nm(finger) < nm(rules.GATE_WIDTH):
        raise RumpaError(f"a finger of {finger} um is under the {rules.GATE_WIDTH} um gate width")


def fingers(kind, flavour, w, lengths, heads, column=None):
    """Gates side by side across one diffusion `w` um wide, every column beside and between them contacted.

    `lengths` are the gates' lengths in um from the left, and `heads` says where each gate's contacts
    go: "top", "bottom" or None; `column` widens the source and drain columns (um) beyond the least
    that holds a contact. Ports: columnN (met1 over column N, counted from the left), liN (its
    li), gateN (li over the contacts of gate N), polyN, diffusion. Origin at the lower left corner of
    the diffusion. Wells are the caller's.
    """
    if not lengths or len(heads) != len(lengths):
        raise RumpaError("fingers need one head side for each gate length")
    if any(head not in ("top", "bottom", None) for head in heads):
        raise RumpaError(f"gate heads are top, bottom or None, not {heads!r}")
    for length in lengths:
        check_gate(kind, flavour, w, length)
    finger = nm(w)
    licon = nm(rules.LICON)
    column = max(nm(2 * rules.LICON_TO_GATE + rules.LICON), nm(column or 0))
    to_gate = down((column - licon) // 2)
    figure = Figure()

    # diffusion and implants
    starts, gates = [0], []
    for length in lengths:
        gates.append((starts[-1] + column, starts[-1] + column + nm(length)))
        starts.append(gates[-1][1])
    diff = figure.add("diff", Box(0, 0, starts[-1] + column, finger))
    figure.port("diffusion", "diff", diff)
    figure.add(implant(kind), diff.grown(nm(rules.IMPLANT_ENCL_DIFF)))
    if flavour == "lvt":
        figure.add("lvtn", diff.grown(nm(rules.VT_ENCL_GATE)))

    # gates and their contacts
    head = nm(rules.POLY_LICON_TO_PDIFF)
    reach = head + licon + nm(rules.POLY_ENCL_LICON_ONE)
    rows = {"top": finger + head, "bottom": -head - licon}
    inset = nm(rules.POLY_ENCL_LICON)
    contacts = {"top": [], "bottom": []}
    for index, ((x0, x1), side) in enumerate(zip(gates, heads)):
        bottom = -reach if side == "bottom" else -nm(rules.POLY_ENDCAP)
        top = finger + reach if side == "top" else finger + nm(rules.POLY_ENDCAP)
        figure.port(f"poly{index}", "poly", figure.add("poly", Box(x0, bottom, x1, top)))
        if side is None:
            continue
        y = rows[side]
        cuts = [figure.add("licon1", Box(x0 + inset + offset, y, x0 + inset + offset + licon, y + licon))
                for offset in cut_array(x1 - x0 - 2 * inset, licon, nm(rules.LICON_SPACE))]
        contacts[side].extend(cuts)
        figure.port(f"gate{index}", "li1", figure.add("li1", bound(cuts).grown(nm(rules.LI_ENCL_LICON_ONE), 0)))
    for cuts in contacts.values():
        if cuts:
            figure.add("npc", bound(cuts).grown(nm(rules.NPC_ENCL_LICON)))

    # source and drain columns
    edge = nm(rules.DIFF_ENCL_LICON_ONE)
    cuts = cut_array(finger - 2 * edge, licon, nm(rules.LICON_SPACE))
    for index, x in enumerate(starts):
        cx = x + to_gate
        for y in cuts:
            figure.add("licon1", Box(cx, edge + y, cx + licon, edge + y + licon))
        li = Box(cx, edge + cuts[0], cx + licon, edge + cuts[-1] + licon)
        li = grown_to_area(li.grown(0, nm(rules.LI_ENCL_LICON_ONE)), rules.LI_AREA)
        figure.port(f"li{index}", "li1", figure.add("li1", li))
        mcons = [figure.add("mcon", Box(cx, li.y0 + y, cx + licon, li.y0 + y + licon))
                 for y in cut_array(li.height, licon, nm(rules.MCON_SPACE))]
        metal = bound(mcons).grown(nm(rules.M1_ENCL_MCON), nm(rules.M1_ENCL_MCON_ONE))
        figure.port(f"column{index}", "met1", figure.add("met1", grown_to_area(metal, rules.M1_AREA)))
    return figure


def resistor(length, width, runs):
    """A high-sheet poly resistor of one body that meanders up in `runs` horizontal runs, an even count,
    joined by poly bends at alternate ends, so that both contact heads sit on the left.

    `length` is the body's length in nm as extraction counts it: its straight parts and half its width
    for each corner. `width` is the poly's width in nm. The first and last runs hold their heads within
    the span of the others, flush with the bends on the left. Ports: start (li over the bottom head),
    end (li over the top head), body (the marker, a box for each run and bend). Origin at the lower
    left corner of the poly.
    """
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 2 or runs % 2:
        raise RumpaError(f"a bent resistor needs an even count of runs, at least 2, not {runs!r}")
    slot_width = nm(rules.RES_CONTACT_WIDTH)
    slot_length = nm(rules.RES_CONTACT_LENGTH)
    cover = nm(rules.POLY_ENCL_LICON_ONE)
    if width < max(nm(rules.RES_WIDTH), slot_width + 2 * cover):
        raise RumpaError(f"a resistor of {width / 1000} um holds no contact slot")
    head = slot_length + cover
    pitch = width + nm(rules.RES_SPACE)

    # Magic counts a corner square as half a square, near the 0.56 that it conducts as, where the
    # centre line counts a whole one. The straight runs make up the rest of the length.
    need = length - (runs - 1) * pitch - 2 * (width - head)
    span = up(-(-need // runs))
    surplus = runs * span - need
    # The grid's leftover lengthens the first and last heads inwards. Magic's check of poly near the
    # resistor (rpm.3 + rpm.7) widens any sliver of the resistor's outline to 1.27 um, so a head that
    # stood back from the bends by a few nm would reach the devices beside it.
    inset = {0: down(surplus // 2), runs - 1: surplus - down(surplus // 2)}
    if span < head + max(inset.values()):
        raise RumpaError(f"a resistor of {length / 1000} um is too short for {runs} runs")
    right = width + span
    figure = Figure()

    # runs, bends and heads
    heads = []
    for index in range(runs):
        y = index * pitch
        start = width
        if index in inset:
            start = inset[index] + head
            figure.add("poly", Box(0, y, start, y + width))
            heads.append(Box(start - head, y, start + cover, y + width))
        pieces = [Box(start, y, right, y + width)]
        if index < runs - 1:
            x = right if index % 2 == 0 else 0
            pieces.append(Box(x, y, x + width, y + pitch + width))
        for box in pieces:
            figure.add("poly", box)
            figure.port("body", "polyres", figure.add("polyres", box))

    # contact slots
    for box in heads:
        for offset in cut_array(width - 2 * cover, slot_width, nm(rules.RES_CONTACT_SPACE)):
            y = box.y0 + cover + offset
            figure.add("licon1", Box(box.x0 + cover, y, box.x0 + cover + slot_length, y + slot_width))
        figure.add("li1", box)
    figure.port("start", "li1", heads[0])
    figure.port("end", "li1", heads[-1])

    # resistor implants
    poly = figure.bbox("poly")
    figure.add("npc", poly.grown(nm(rules.NPC_ENCL_RES)))
    figure.add("psdm", poly.grown(nm(rules.PSDM_ENCL_RES)))
    figure.add("urpm", poly.grown(nm(rules.URPM_ENCL_RES)))
    return figure


def tap_contacts(box, inset=None):
    """Contacts in a row along the longer side of a tap box, with li over them."""
    licon = nm(rules.LICON)
    inset = nm(rules.TAP_ENCL_LICON_ONE) if inset is None else inset
    along = box.width >= box.height
    length = (box.width if along else box.height) - 2 * inset
    across = (box.height if along else box.width) - licon
    if across < 2 * nm(rules.DIFF_ENCL_LICON) or length < licon:
        raise RumpaError(f"a tap of {box.width / 1000} x {box.height / 1000} um holds no contact")
    offset = down(across // 2)
    cuts = []
    for position in cut_array(length, licon, nm(rules.LICON_SPACE)):
        if along:
            x, y = box.x0 + inset + position, box.y0 + offset
        else:
            x, y = box.x0 + offset, box.y0 + inset + position
        cuts.append(Box(x, y, x + licon, y + licon))
    figure = Figure()
    for cut in cuts:
        figure.add("licon1", cut)
    end = nm(rules.LI_ENCL_LICON_ONE)
    li = bound(cuts).grown(end, 0) if along else bound(cuts).grown(0, end)
    figure.port("li", "li1", figure.add("li1", li))
    return figure


def tap(kind, box):
    """A p+ or n+ tap over the box (nm), its implant, and a row of contacts under li. Port: li."""
    if kind not in ("n", "p"):
        raise RumpaError(f"tap type must be n or p, not {kind!r}")
    figure = Figure()
    figure.add("tap", box)
    figure.add(implant(kind), box.grown(nm(rules.IMPLANT_ENCL_DIFF)))
    figure.place(tap_contacts(box))
    return figure


def frame(inner, outer):
    """Four rectangles that fill the space between two nested boxes."""
    return [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
            Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]


def ring(kind, inner, width=None):
    """A closed p+ or n+ guard ring whose inner edge is the box `inner` (nm), contacted all round.

    Ports: li (the four sides of its li ring: bottom, top, left, right), inner and outer (its edges).
    """
    if kind not in ("n", "p"):
        raise RumpaError(f"ring type must be n or p, not {kind!r}")
    width = ring_width() if width is None else width
    if width < ring_width():
        raise RumpaError(f"a ring of {width / 1000} um is narrower than its contacts need ({ring_width() / 1000} um)")
    outer = inner.grown(width)
    figure = Figure()
    li_inset = down((width - nm(rules.LICON)) // 2)
    corner = li_inset + nm(rules.LI_ENCL_LICON_ONE)
    for index, side in enumerate(frame(inner, outer)):
        figure.add("tap", side)
        # the corner contacts of the top and bottom sides sit in from the ends, where li encloses them
        inset = corner if index < 2 else nm(rules.TAP_ENCL_LICON_ONE)
        if max(side.width, side.height) >= nm(rules.LICON) + 2 * inset:
            for box in tap_contacts(side, inset).boxes("licon1"):
                figure.add("licon1", box)
    for box in frame(inner.grown(li_inset), outer.grown(-li_inset)):
        figure.port("li", "li1", figure.add("li1", box))
    enclosure = nm(rules.IMPLANT_ENCL_DIFF)
    for box in frame(inner.grown(-enclosure), outer.grown(enclosure)):
        figure.add(implant(kind), box)
    figure.port("inner", "tap", inner)
    figure.port("outer", "tap", outer)
    return figure


def via_stack(box, bottom="li1", top="met2", direction="x"):
    """Cuts from `bottom` up to `top` metal filling the box (nm); each metal covers the box and grows
    where its cuts need more enclosure (the larger one along `direction`) or it needs more area.
    Ports: one per metal."""
    if bottom not in STACK or top not in STACK or STACK.index(bottom) >= STACK.index(top):
        raise RumpaError(f"a via stack runs up the metals {', '.join(STACK)}, not {bottom} to {top}")
    if direction not in ("x", "y"):
        raise RumpaError(f"a via stack's direction is x or y, not {direction!r}")
    figure = Figure()
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    metal = {layer: [box] for layer in levels}
    for lower, upper in zip(levels, levels[1:]):
        cut = rules.CUTS[lower]
        size, space, (below, below_one), (above, above_one) = rules.CUT_RULES[cut]
        size, space = nm(size), nm(space)
        side = max(nm(below), nm(above))
        end = max(nm(below_one), nm(above_one))
        dx, dy = (end, side) if direction == "x" else (side, end)
        region = at_least(box.grown(-dx, -dy), size, size)
        cuts = [Box(region.x0 + x, region.y0 + y, region.x0 + x + size, region.y0 + y + size)
                for x in cut_array(region.width, size, space) for y in cut_array(region.height, size, space)]
        for each in cuts:
            figure.add(cut, each)
        array = bound(cuts)
        for layer, (all_round, one) in ((lower, (below, below_one)), (upper, (above, above_one))):
            grow = (nm(one), nm(all_round)) if direction == "x" else (nm(all_round), nm(one))
            metal[layer].append(array.grown(*grow))
    for layer in levels:
        width, _, area = rules.METAL_RULES[layer]
        shape = at_least(bound(metal[layer]), nm(width), nm(width))
        shape = grown_to_area(shape, area, vertical=shape.height >= shape.width)
        figure.port(layer, layer, figure.add(layer, shape))
    return figure


def wire(layer, points, width=None):
    """A Manhattan path of rectangles through `points` (nm), `width` wide, squared off at its ends."""
    if layer not in STACK:
        raise RumpaError(f"wires run on {', '.join(STACK)}, not {layer}")
    width = nm(rules.METAL_RULES[layer][0]) if width is None else width
    if len(points) < 2:
        raise RumpaError("a wire needs two points at least")
    half = down(width // 2)
    figure = Figure()
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise RumpaError(f"a wire turns only at right angles, not from {(x0, y0)} to {(x1, y1)}")
        box = Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) - half + width, max(y0, y1) - half + width)
        figure.port("path", layer, figure.add(layer, box))
    return figure


def pin(layer, box, name):
    """A pin on metal: the drawn metal, its pin shape and its label, which Magic reads as a port."""
    if layer not in STACK[1:]:
        raise RumpaError(f"pins sit on {', '.join(STACK[1:])}, not {layer}")
    figure = Figure()
    figure.add(layer, box)
    figure.labels.append((layer, name, box))
    figure.port(name, layer, box)
    return figure


def tap_clearance(figure):
    """The smallest inner box of a tap ring around a figure's diffusion, poly, li and implants."""
    li_inset = down((ring_width() - nm(rules.LICON)) // 2)
    limits = [box.grown(nm(max(rules.DIFF_SPACE, rules.GATE_TO_TAP))) for box in figure.boxes("diff", "tap")]
    limits += [box.grown(nm(rules.POLY_TO_TAP)) for box in figure.boxes("poly")]
    poly = figure.boxes("poly")
    limits += [box.grown(nm(rules.POLY_LICON_TO_PDIFF)) for box in figure.boxes("licon1")
               if any(box.overlaps(each) for each in poly)]
    limits += [box.grown(max(0, nm(rules.LI_SPACE) - li_inset)) for box in figure.boxes("li1")]
    limits += [box.grown(nm(rules.IMPLANT_ENCL_DIFF)) for box in figure.boxes("nsdm", "psdm")]
    return bound(limits)


def band_lift(band, hole, ptap):
    """How far up the n-well band's devices go: as low as the p+ ring and its implant allow, and
    inside the n-well by its enclosure of p+ diffusion."""
    ptap_top = ptap.terminal("outer").y1
    li_top = max(box.y1 for box in ptap.terminals("li"))
    floors = [(band.bbox("diff").y0, hole.y1 + nm(rules.NWELL_ENCL_PDIFF))]
    if band.boxes("psdm"):
        floors.append((band.bbox("psdm").y0, ptap_top + nm(rules.IMPLANT_ENCL_DIFF + rules.IMPLANT_SPACE)))
    if band.boxes("poly"):
        floors.append((band.bbox("poly").y0, ptap_top + nm(rules.POLY_TO_TAP)))
    if band.boxes("li1"):
        floors.append((band.bbox("li1").y0, li_top + nm(rules.LI_SPACE)))
    return up(max(floor - bottom for bottom, floor in floors))


def dnw_switch(device, kind, band=None, beside=None):
    """A pass device in its own deep n-well, with a p+ guard ring on the substrate around it all.

    kind "n": the device sits in an isolated p-well with a p+ tap ring, inside an n-well ring with an
    n+ tap ring; `band`, a figure of p-channel devices drawn where they go across, is lifted into
    the n-well ring above the hole.
    kind "p": the device sits in an n-well over the deep n-well, inside an n+ tap ring.
    `beside`, a figure drawn in the device's coordinates, shares the device's well and rings.
    Ports: the device's under pass., those of `beside` under start., the band's as they are, well_tap
    (li of the p+ ring, kind n), nwell_tap (li of the n+ ring), guard (li of the guard ring), hole
    (kind n), dnwell, nwell, outline.
    """
    if kind not in ("n", "p"):
        raise RumpaError(f"dnw_switch kind must be n or p, not {kind!r}")
    if band is not None and kind == "p":
        raise RumpaError("only an n-channel switch has an n-well band")
    figure = Figure()
    figure.place(device, name="pass")
    if beside is not None:
        figure.place(beside, name="start")
    width = ring_width()
    inner = tap_clearance(figure)

    if kind == "p":
        ntap = ring("n", inner, width)
        dnwell = at_least(ntap.terminal("outer"), nm(rules.DNWELL_WIDTH), nm(rules.DNWELL_WIDTH))
        nwell = dnwell.grown(nm(rules.NWELL_OVER_DNWELL_OUT))
        figure.add("nwell", nwell)
    else:
        # the p-well spans the band too, so that the band's devices reach the p+ ring from above
        if band is not None:
            span = band.bbox()
            inner = Box(min(inner.x0, span.x0), inner.y0, max(inner.x1, span.x1), inner.y1)
        ptap = ring("p", inner, width)
        figure.place(ptap, ports=False)
        figure.ports["well_tap"] = ptap.ports["li"]
        hole = ptap.terminal("outer").grown(nm(rules.PTAP_TO_NWELL))
        margin = max(nm(rules.NWELL_ENCL_NTAP), down((nm(rules.NWELL_OVER_DNWELL_IN) - width) // 2))
        ntap_inner = hole.grown(margin)
        if band is not None:
            placed = figure.place(band, 0, band_lift(band, hole, ptap))
            ntap_inner = ntap_inner.union(tap_clearance(placed))
        ntap = ring("n", ntap_inner, width)
        dnwell = ntap.terminal("outer").grown(margin)
        nwell = dnwell.grown(nm(rules.NWELL_OVER_DNWELL_OUT))
        for box in frame(hole, nwell):
            figure.add("nwell", box)
        figure.port("hole", "nwell", hole)
    figure.place(ntap, ports=False)
    figure.ports["nwell_tap"] = ntap.ports["li"]
    figure.port("dnwell", "dnwell", figure.add("dnwell", dnwell))
    figure.port("nwell", "nwell", nwell)

    guard = ring("p", nwell.grown(nm(rules.PTAP_TO_NWELL)), width)
    figure.place(guard, ports=False)
    figure.ports["guard"] = guard.ports["li"]
    figure.port("outline", "tap", guard.terminal("outer"))
    return figure
