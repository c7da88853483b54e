from dataclasses import dataclass, field

import klayout.db as db

from .tech import CUT_ABOVE, DBU, GRID, LAYERS, METALS, PIN_DATATYPE, TEXT_DATATYPE, area_rule, metal_area, metal_width, rule, um


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def index(self, name, datatype=None):
        layer, drawing = LAYERS[name]
        return self.layout.layer(layer, drawing if datatype is None else datatype)

    def box(self, name, box, datatype=None):
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {name} box {box}")
        self.cell.shapes(self.index(name, datatype)).insert(box)
        return box

    def region(self, name, region):
        self.cell.shapes(self.index(name)).insert(region)
        return region

    def text(self, name, text, point, datatype=TEXT_DATATYPE):
        self.cell.shapes(self.index(name, datatype)).insert(db.Text(text, db.Trans(point)))


def new_cell(name):
    layout = db.Layout()
    layout.dbu = DBU
    return layout, layout.create_cell(name)


def column(box, bottom, top, width=None):
    """Box from `bottom` to `top` over the middle of `box`, `width` wide or as wide as `box`."""
    if width is None:
        return db.Box(box.left, bottom, box.right, top)
    left = box.center().x - floor_grid(width // 2)
    return db.Box(left, bottom, left + width, top)


def floor_grid(value):
    return value // GRID * GRID


def ceil_grid(value):
    return -(-value // GRID) * GRID


def ceil_div(numerator, denominator):
    return -(-numerator // denominator)


def centred(low, high, size):
    """Lower edge of a span of `size` centred in [low, high], on the grid."""
    return low + floor_grid((high - low - size) // 2)


def cut_array(canvas, layer, area, size, space, array_space=None, array_rows=None):
    """Fill `area` with square cuts; gives the cut boxes."""
    def count(span, gap):
        return (span + gap) // (size + gap) if span >= size else 0

    columns = count(area.width(), space)
    rows = count(area.height(), space)
    if array_space is not None and columns > array_rows and rows > array_rows:
        columns = count(area.width(), array_space)
        rows = count(area.height(), array_space)
        space = array_space
    if not columns or not rows:
        raise ValueError(f"no room for a {layer} cut in {area}")
    x0 = centred(area.left, area.right, columns * size + (columns - 1) * space)
    y0 = centred(area.bottom, area.top, rows * size + (rows - 1) * space)
    cuts = []
    for row in range(rows):
        for column in range(columns):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            cuts.append(canvas.box(layer, db.Box(x, y, x + size, y + size)))
    return cuts


def enclosed_area(box, side, endcap):
    """Area left for cuts in `box` with the side enclosure along the long edges and the endcap at the ends."""
    if box.width() >= box.height():
        return db.Box(box.left + endcap, box.bottom + side, box.right - endcap, box.top - side)
    return db.Box(box.left + side, box.bottom + endcap, box.right - side, box.top - endcap)


def contacts(canvas, box, enclosure):
    area = box.enlarged(-enclosure, -enclosure)
    return cut_array(canvas, "Cont", area, rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.b1"), 4)


def via_stack(canvas, bottom, top, box):
    """Metal on every level from `bottom` to `top` over `box`, joined by as many vias as fit."""
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise ValueError(f"a via stack runs upwards, not from {bottom} to {top}")
    for name in METALS[low:high + 1]:
        if min(box.width(), box.height()) < metal_width(name):
            raise ValueError(f"{box} is narrower than {name} may be")
        canvas.box(name, with_area(box, metal_area(name)))
    for name in METALS[low:high]:
        cut = CUT_ABOVE[name]
        side = max(cut.enclose_below, cut.enclose_above)
        endcap = max(cut.endcap_below, cut.endcap_above)
        cut_array(canvas, cut.layer, enclosed_area(box, side, endcap), cut.size, cut.space,
                  cut.array_space, cut.array_rows)
    return box


def with_area(box, area):
    """`box`, stretched evenly along its longer side until it has `area`."""
    if box.width() * box.height() >= area:
        return box
    if box.width() >= box.height():
        grow = ceil_grid(ceil_div(ceil_div(area, box.height()) - box.width(), 2))
        return box.enlarged(grow, 0)
    grow = ceil_grid(ceil_div(ceil_div(area, box.width()) - box.height(), 2))
    return box.enlarged(0, grow)


def wire(canvas, name, start, end, width):
    """Straight horizontal or vertical wire of `width` between two centre points."""
    (x0, y0), (x1, y1) = start, end
    half = width // 2
    if y0 == y1:
        box = db.Box(min(x0, x1), y0 - half, max(x0, x1), y0 - half + width)
    elif x0 == x1:
        box = db.Box(x0 - half, min(y0, y1), x0 - half + width, max(y0, y1))
    else:
        raise ValueError(f"wire from {start} to {end} is not straight")
    return canvas.box(name, box)


def pin(canvas, name, box, text):
    """Port on metal: drawing, pin shape and the text that names it."""
    canvas.box(name, box)
    canvas.box(name, box, PIN_DATATYPE)
    canvas.text(name, text, box.center())
    return box


@dataclass
class Mos:
    kind: str
    width: int
    length: int
    active: db.Box
    gates: list = field(default_factory=list)
    strips: list = field(default_factory=list)
    heads: list = field(default_factory=list)

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]


LANDING = (260, 400)


def strip_width():
    return 2 * rule("Cnt.f") + rule("Cnt.a")


def mos_width(length, fingers):
    return fingers * (strip_width() + length) + strip_width()


def head_bar(active_edge, outward):
    """Lower and upper edge of a gate contact bar beside an Activ edge, and of its contact."""
    gap = max(rule("Gat.d"), rule("Cnt.e") - rule("Cnt.d"))
    height = rule("Cnt.a") + 2 * rule("Cnt.d")
    if outward > 0:
        bar = (active_edge + gap, active_edge + gap + height)
    else:
        bar = (active_edge - gap - height, active_edge - gap)
    cont = (bar[0] + rule("Cnt.d"), bar[1] - rule("Cnt.d"))
    return bar, cont


def mos(canvas, kind, width, length, fingers, origin=(0, 0), heads=("top",), groups=None, strip_metal=None,
        sides=None):
    """A row of `fingers` gates over one Activ, diffusion strips alternating source and drain.

    Adjacent fingers share their diffusion strip. `groups` lists (first, last) finger
    ranges whose gates join in one poly bar with contacts on each side named in `heads`;
    the default joins all fingers. Strips get Metal1 `strip_metal` wide, by default the
    narrowest, which keeps the coupling between source and drain low; `landing` gives
    room for a Via1 at a strip's end. `sides` gives each group its own head sides in
    place of `heads`; there a finger ends at Gat.c on a side without its group's head,
    and the heads come in group order.
    """
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"unknown transistor kind {kind!r}")
    if fingers < 1:
        raise ValueError(f"a transistor needs a finger, not {fingers}")
    if length < rule("Gat.a"):
        raise ValueError(f"gate length {length} dbu is under Gat.a")
    if width < rule("Act.a"):
        raise ValueError(f"finger width {width} dbu is under Act.a")
    groups = groups or [(0, fingers - 1)]
    if sides is not None and len(sides) != len(groups):
        raise ValueError(f"{len(sides)} head sides for {len(groups)} gate groups")
    for side in [side for own in (sides or [heads]) for side in own]:
        if side not in ("top", "bottom"):
            raise ValueError(f"gate heads go top or bottom, not {side!r}")
    if sides is None:
        order = [(side, group) for side in heads for group in groups]
    else:
        order = [(side, group) for group, own in zip(groups, sides) for side in own]

    x0, y0 = origin
    strip = strip_width()
    pitch = strip + length
    active = canvas.box("Activ", db.Box(x0, y0, x0 + mos_width(length, fingers), y0 + width))
    device = Mos(kind, width, length, active)

    # gate contact bars
    bars = {}
    need = rule("Cnt.a") + 2 * rule("Cnt.d")
    for side, (first, last) in order:
        outward = 1 if side == "top" else -1
        bar, cont = head_bar(active.top if side == "top" else active.bottom, outward)
        bars[side] = (bar, cont)
        left = x0 + strip + first * pitch
        right = x0 + strip + last * pitch + length
        if right - left < need:
            left = centred(left, right, need)
            right = left + need
        canvas.box("GatPoly", db.Box(left, bar[0], right, bar[1]))
        row = db.Box(left + rule("Cnt.d"), cont[0], right - rule("Cnt.d"), cont[1])
        span = db.Box()
        for cut in cut_array(canvas, "Cont", row, rule("Cnt.a"), rule("Cnt.b")):
            span += cut
        metal = db.Box(min(left, span.left - rule("M1.c1")), cont[0] - rule("M1.c1"),
                       max(right, span.right + rule("M1.c1")), cont[1] + rule("M1.c1"))
        device.heads.append(canvas.box("Metal1", lengthened(metal, area_rule("M1.d"), outward)))

    # gate fingers
    own = {index: group_sides for (first, last), group_sides in zip(groups, sides or []) for index in range(first, last + 1)}
    for index in range(fingers):
        reach = own.get(index, ()) if sides is not None else bars
        bottom = bars["bottom"][0][0] if "bottom" in reach else active.bottom - rule("Gat.c")
        top = bars["top"][0][1] if "top" in reach else active.top + rule("Gat.c")
        left = x0 + strip + index * pitch
        canvas.box("GatPoly", db.Box(left, bottom, left + length, top))
        device.gates.append(db.Box(left, active.bottom, left + length, active.top))

    # source and drain strips
    clearance = rule("M1.b") + rule("M1.c1")
    inset = {"top": rule("Cnt.c"), "bottom": rule("Cnt.c")}
    if "top" in bars:
        inset["top"] = max(inset["top"], clearance + rule("M1.c1") - (bars["top"][1][0] - active.top))
    if "bottom" in bars:
        inset["bottom"] = max(inset["bottom"], clearance + rule("M1.c1") - (active.bottom - bars["bottom"][1][1]))
    strip_metal = strip_metal or rule("M1.a")
    for index in range(fingers + 1):
        left = x0 + index * pitch
        cut_left = centred(left, left + strip, rule("Cnt.a"))
        column = db.Box(cut_left, active.bottom + inset["bottom"], cut_left + rule("Cnt.a"), active.top - inset["top"])
        cuts = cut_array(canvas, "Cont", column, rule("Cnt.a"), rule("Cnt.b"))
        middle = centred(left, left + strip, strip_metal)
        metal = db.Box(middle, cuts[0].bottom - rule("M1.c1"), middle + strip_metal, cuts[-1].top + rule("M1.c1"))
        if len(bars) < 2:
            metal = lengthened(metal, area_rule("M1.d"), -1 if "top" in bars else 1)
        elif metal.width() * metal.height() < area_rule("M1.d"):
            raise ValueError(f"finger width {width} dbu leaves too little Metal1 between gate heads on both sides")
        device.strips.append(canvas.box("Metal1", metal))

    if kind == "pmos":
        canvas.box("pSD", active.enlarged(rule("pSD.c"), rule("pSD.i")))
        canvas.box("NWell", active.enlarged(rule("NW.c"), rule("NW.c")))
    return device


def landing(strip, end):
    """Metal1 box at the `end` of a strip, wide and long enough to take a Via1."""
    width, length = LANDING
    left = strip.center().x - floor_grid(width // 2)
    if end == "top":
        return db.Box(left, strip.top - length, left + width, strip.top)
    if end == "bottom":
        return db.Box(left, strip.bottom, left + width, strip.bottom + length)
    raise ValueError(f"a strip ends at the top or the bottom, not {end!r}")


def lengthened(box, area, outward):
    """`box` stretched away from the device until it has `area`."""
    if box.width() * box.height() >= area:
        return box
    height = ceil_grid(ceil_div(area, box.width()))
    if outward > 0:
        return db.Box(box.left, box.bottom, box.right, box.bottom + height)
    return db.Box(box.left, box.top - height, box.right, box.top)


def tap(canvas, kind, box):
    """Substrate tap (ptap) or well tap (ntap) over the Activ `box`; the caller draws an ntap's NWell."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown tap kind {kind!r}")
    canvas.box("Activ", box)
    contacts(canvas, box, rule("Cnt.c"))
    canvas.box("Metal1", box)
    if kind == "ptap":
        canvas.box("pSD", box.enlarged(rule("pSD.c1"), rule("pSD.c1")))
    return box


def ring_region(outer, width):
    return db.Region(outer) - db.Region(outer.enlarged(-width, -width))


# LU.d and LU.d1 allow a tap's Activ to reach 6 um beyond its nearest contact
ISLAND_PITCH = um(10.0)


def guard_ring(canvas, kind, outer, width, bare=()):
    """Closed ring of ptap or ntap inside `outer`, `width` wide, with Metal1 over it; gives the inner box.

    The sides named in `bare`, top or bottom, carry Metal1 only over a contact at each end and at least every
    ISLAND_PITCH between, which the latch-up rules allow, so that wires drawn above them pass over no Metal1.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown tap kind {kind!r}")
    for side in bare:
        if side not in ("top", "bottom"):
            raise ValueError(f"a bare side is top or bottom, not {side!r}")
    inner = outer.enlarged(-width, -width)
    if inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise ValueError(f"guard ring {outer} is too small for a width of {width}")
    canvas.region("Activ", ring_region(outer, width))
    sides = {"bottom": db.Box(outer.left, outer.bottom, outer.right, outer.bottom + width),
             "top": db.Box(outer.left, inner.top, outer.right, outer.top)}
    metal = ring_region(outer, width)
    for side in bare:
        metal -= db.Region(sides[side])
    canvas.region("Metal1", metal)
    enclosure = rule("Cnt.c")
    for name, strip in sides.items():
        if name not in bare:
            contacts(canvas, strip, enclosure)
            continue
        count = ceil_div(strip.width() - width, ISLAND_PITCH) + 1
        for index in range(count):
            left = strip.left + floor_grid((strip.width() - width) * index // (count - 1))
            island = canvas.box("Metal1", db.Box(left, strip.bottom, left + width, strip.top))
            contacts(canvas, island, enclosure)
    for left in (outer.left, inner.right):
        side = db.Box(left, inner.bottom + rule("Cnt.b"), left + width, inner.top - rule("Cnt.b"))
        cut_array(canvas, "Cont", side.enlarged(-enclosure, 0), rule("Cnt.a"), rule("Cnt.b"))
    if kind == "ptap":
        grow = rule("pSD.c1")
        canvas.region("pSD", ring_region(outer.enlarged(grow, grow), width + 2 * grow))
    return inner


@dataclass
class MimCap:
    mim: db.Box
    bottom: db.Box
    top: db.Box


def mim_cap(canvas, width, length, origin=(0, 0)):
    """cap_cmim: Metal5 bottom plate, MIM, Vmim cuts to a TopMetal1 top plate."""
    if min(width, length) < rule("MIM.a"):
        raise ValueError(f"MIM {width} x {length} dbu is under MIM.a")
    x0, y0 = origin
    mim = canvas.box("MIM", db.Box(x0, y0, x0 + width, y0 + length))
    bottom = canvas.box("Metal5", mim.enlarged(rule("MIM.c"), rule("MIM.c")))
    # Vmim sits at least TV1.d inside the MIM edge, so the top plate around it stays on the MIM
    inset = max(rule("MIM.d"), rule("TV1.d"))
    cuts = cut_array(canvas, "Vmim", mim.enlarged(-inset, -inset), rule("TV1.a"), rule("TV1.b"))
    span = db.Box()
    for cut in cuts:
        span += cut
    top = canvas.box("TopMetal1", span.enlarged(rule("TV1.d"), rule("TV1.d")))
    return MimCap(mim, bottom, top)


# The kit's LVS deck (rule_decks/diode_derivations.lvs) finds an isolbox where nBuLay, an NWell ring and the diode
# recognition layer meet under a TEXT label that reads isolbox. The layer is not in tech.LAYERS, so it is kept here.
DIODE_RECOGNITION = (99, 31)
KIT_TEXT = (63, 0)


def isolbox_marker(canvas, ring, label):
    """Diode recognition over the isolating NWell `ring` (a Region) and the isolbox label at `label`.

    The recognition stays on the ring, because over the isolated p-well it would turn the well's own
    ties into something other than ptap for the deck.
    """
    if not ring.interacting(db.Region(db.Box(label, label).enlarged(1, 1))).count():
        raise ValueError(f"the isolbox label at {label} is off the ring")
    layout = canvas.layout
    canvas.cell.shapes(layout.layer(*DIODE_RECOGNITION)).insert(ring)
    canvas.cell.shapes(layout.layer(*KIT_TEXT)).insert(db.Text("isolbox", db.Trans(label)))
    return ring


def narrow_mos(canvas, kind, width, length, origin=(0, 0), drain="left"):
    """One gate across a horizontal channel, down to Act.a wide, with contact pads at both ends.

    The pads are at least one contact wide, so a channel narrower than that is drawn
    as a dogbone. The gate poly keeps Gat.d from the pads and its contact bar lies
    above the taller of channel and pad. `drain` names the pad that is the drain;
    strips gives the Metal1 of source and drain in that order, heads the gate's.
    """
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"unknown transistor kind {kind!r}")
    if drain not in ("left", "right"):
        raise ValueError(f"the drain pad is left or right, not {drain!r}")
    if length < rule("Gat.a"):
        raise ValueError(f"gate length {length} dbu is under Gat.a")
    if width < rule("Act.a"):
        raise ValueError(f"channel width {width} dbu is under Act.a")

    x0, y0 = origin
    pad_width = strip_width()
    pad_height = max(width, rule("Cnt.a") + 2 * rule("Cnt.c"))
    middle = y0 + pad_height // 2
    channel = db.Box(x0 + pad_width, middle - width // 2, x0 + pad_width + 2 * rule("Gat.d") + length,
                     middle - width // 2 + width)
    pads = [db.Box(x0, y0, x0 + pad_width, y0 + pad_height),
            db.Box(channel.right, y0, channel.right + pad_width, y0 + pad_height)]
    canvas.region("Activ", (db.Region(channel) + db.Region(pads[0]) + db.Region(pads[1])).merged())
    gate = db.Box(channel.left + rule("Gat.d"), channel.bottom, channel.right - rule("Gat.d"), channel.top)
    device = Mos(kind, width, length, db.Box(x0, y0, pads[1].right, y0 + pad_height))
    device.gates.append(gate)

    # gate poly and its contact bar above the pads
    bar, cont = head_bar(pads[0].top, 1)
    canvas.box("GatPoly", db.Box(gate.left, min(channel.bottom - rule("Gat.c"), pads[0].bottom), gate.right, bar[1]))
    need = rule("Cnt.a") + 2 * rule("Cnt.d")
    inset = rule("M1.b") + LANDING[0] // 2 - pad_width // 2 + rule("M1.c1")
    left, right = gate.left + inset, gate.right - inset
    if right - left < need:
        left = centred(gate.left, gate.right, need)
        right = left + need
    canvas.box("GatPoly", db.Box(min(left, gate.left), bar[0], max(right, gate.right), bar[1]))
    row = db.Box(left + rule("Cnt.d"), cont[0], right - rule("Cnt.d"), cont[1])
    span = db.Box()
    for cut in cut_array(canvas, "Cont", row, rule("Cnt.a"), rule("Cnt.b")):
        span += cut
    metal = db.Box(span.left - rule("M1.c1"), cont[0] - rule("M1.c1"), span.right + rule("M1.c1"), cont[1] + rule("M1.c1"))
    device.heads.append(canvas.box("Metal1", lengthened(metal, area_rule("M1.d"), 1)))

    # contact pads, source first
    if drain == "left":
        pads.reverse()
    for pad in pads:
        cuts = contacts(canvas, pad, rule("Cnt.c"))
        span = db.Box()
        for cut in cuts:
            span += cut
        strip = db.Box(pad.center().x - LANDING[0] // 2, span.bottom - rule("M1.c1"),
                       pad.center().x - LANDING[0] // 2 + LANDING[0], span.top + rule("M1.c1"))
        device.strips.append(canvas.box("Metal1", lengthened(strip, area_rule("M1.d"), -1)))

    if kind == "pmos":
        canvas.box("pSD", device.active.enlarged(rule("pSD.c"), rule("pSD.i")))
        canvas.box("NWell", device.active.enlarged(rule("NW.c"), rule("NW.c")))
    return device


def narrow_mos_width(length):
    return 2 * strip_width() + 2 * rule("Gat.d") + length


def narrow_stack(canvas, kind, width, length, segments, origin=(0, 0), drain="left"):
    """`segments` gates of `length` in series across one narrow channel, joined by one contact bar above.

    Drawn as narrow_mos, with the channel split into gates Gat.b apart; the diffusion between
    two gates has no contact. A stack of short gates keeps a long device's gate capacitance
    off its drain in a quasi-static model, where one long gate puts about half of it there.
    """
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"unknown transistor kind {kind!r}")
    if drain not in ("left", "right"):
        raise ValueError(f"the drain pad is left or right, not {drain!r}")
    if segments < 1:
        raise ValueError(f"a stack needs a gate, not {segments}")
    if length < rule("Gat.a"):
        raise ValueError(f"gate length {length} dbu is under Gat.a")
    if width < rule("Act.a"):
        raise ValueError(f"channel width {width} dbu is under Act.a")

    x0, y0 = origin
    pad_width = strip_width()
    pad_height = max(width, rule("Cnt.a") + 2 * rule("Cnt.c"))
    middle = y0 + pad_height // 2
    span = segments * length + (segments - 1) * rule("Gat.b")
    channel = db.Box(x0 + pad_width, middle - width // 2, x0 + pad_width + 2 * rule("Gat.d") + span,
                     middle - width // 2 + width)
    pads = [db.Box(x0, y0, x0 + pad_width, y0 + pad_height),
            db.Box(channel.right, y0, channel.right + pad_width, y0 + pad_height)]
    canvas.region("Activ", (db.Region(channel) + db.Region(pads[0]) + db.Region(pads[1])).merged())
    device = Mos(kind, width, length, db.Box(x0, y0, pads[1].right, y0 + pad_height))

    # gates and their contact bar above the pads
    bar, cont = head_bar(pads[0].top, 1)
    for index in range(segments):
        left = channel.left + rule("Gat.d") + index * (length + rule("Gat.b"))
        gate = db.Box(left, channel.bottom, left + length, channel.top)
        device.gates.append(gate)
        canvas.box("GatPoly", db.Box(gate.left, min(channel.bottom - rule("Gat.c"), pads[0].bottom), gate.right,
                                     bar[1]))
    first, last = device.gates[0], device.gates[-1]
    need = rule("Cnt.a") + 2 * rule("Cnt.d")
    inset = rule("M1.b") + LANDING[0] // 2 - pad_width // 2 + rule("M1.c1")
    left, right = first.left + inset, last.right - inset
    if right - left < need:
        left = centred(first.left, last.right, need)
        right = left + need
    canvas.box("GatPoly", db.Box(min(left, first.left), bar[0], max(right, last.right), bar[1]))
    row = db.Box(left + rule("Cnt.d"), cont[0], right - rule("Cnt.d"), cont[1])
    cuts = db.Box()
    for cut in cut_array(canvas, "Cont", row, rule("Cnt.a"), rule("Cnt.b")):
        cuts += cut
    metal = db.Box(cuts.left - rule("M1.c1"), cont[0] - rule("M1.c1"), cuts.right + rule("M1.c1"), cont[1] + rule("M1.c1"))
    device.heads.append(canvas.box("Metal1", lengthened(metal, area_rule("M1.d"), 1)))

    # contact pads, source first
    if drain == "left":
        pads.reverse()
    for pad in pads:
        found = db.Box()
        for cut in contacts(canvas, pad, rule("Cnt.c")):
            found += cut
        strip = db.Box(pad.center().x - LANDING[0] // 2, found.bottom - rule("M1.c1"),
                       pad.center().x - LANDING[0] // 2 + LANDING[0], found.top + rule("M1.c1"))
        device.strips.append(canvas.box("Metal1", lengthened(strip, area_rule("M1.d"), -1)))

    if kind == "pmos":
        canvas.box("pSD", device.active.enlarged(rule("pSD.c"), rule("pSD.i")))
        canvas.box("NWell", device.active.enlarged(rule("NW.c"), rule("NW.c")))
    return device


def narrow_stack_width(length, segments):
    return 2 * strip_width() + 2 * rule("Gat.d") + segments * length + (segments - 1) * rule("Gat.b")


@dataclass
class Rppd:
    body: db.Box
    ends: list
    heads: list


def rppd(canvas, width, length, origin=(0, 0)):
    """rppd: a straight unsalicided p+ poly body `length` long upwards from `origin`, a contact head at each end.

    The body is drawn on PolyRes and the heads on GatPoly, which is what the kit's decks recognise; SalBlock covers
    the body alone, so its length is the device's l, and pSD and EXTBlock cover the whole resistor. Each head takes
    one row of square contacts, Rppd.c from the SalBlock edge, and no contact bar. ends gives the GatPoly of the
    heads and heads their Metal1, the low end first.
    """
    if width < rule("Rppd.a"):
        raise ValueError(f"rppd width {width} dbu is under Rppd.a")
    if length < rule("Rppd.e"):
        raise ValueError(f"rppd length {length} dbu is under Rppd.e")

    x0, y0 = origin
    body = canvas.box("PolyRes", db.Box(x0, y0, x0 + width, y0 + length))
    block = canvas.box("SalBlock", body.enlarged(rule("Sal.c"), 0))
    head = rule("Rppd.c") + rule("Cnt.a") + rule("Cnt.d")
    device = Rppd(body, [], [])
    for bottom, inner in ((y0 - head, y0 - rule("Rppd.c") - rule("Cnt.a")), (body.top, body.top + rule("Rppd.c"))):
        device.ends.append(canvas.box("GatPoly", db.Box(x0, bottom, x0 + width, bottom + head)))
        row = db.Box(x0 + rule("Cnt.d"), inner, x0 + width - rule("Cnt.d"), inner + rule("Cnt.a"))
        span = db.Box()
        for cut in cut_array(canvas, "Cont", row, rule("Cnt.a"), rule("Cnt.b")):
            span += cut
        device.heads.append(canvas.box("Metal1", span.enlarged(rule("M1.c1"), rule("M1.c1"))))

    whole = db.Box(x0, device.ends[0].bottom, x0 + width, device.ends[1].top)
    canvas.box("pSD", whole.enlarged(rule("Rppd.b"), rule("Rppd.b")))
    canvas.box("EXTBlock", whole.enlarged(rule("Rppd.d"), rule("Rppd.d")))
    canvas.box("EXTBlock", block)
    return device


def isolating_ring(canvas, isolated, head_top, tap_width, ring_width, bare=()):
    """NWell ring over nBuLay around the p-well box `isolated`, marked as the kit's isolbox, with an ntap ring
    inside it and a ptap ring on the substrate outside; gives the outer boxes of the ntap and ptap rings and of the
    nBuLay.

    `head_top` is the top of the gate heads inside the well, which sets the gap to the ring above them. Both
    rings leave the sides named in `bare` without Metal1 between their contacts (guard_ring).
    """
    gap = max(rule("nmosi.c"), rule("M1.e") + rule("NW.e"), head_top + rule("M1.b") - rule("NW.e") - isolated.top)
    well_width = max(tap_width + 2 * rule("NW.e"), rule("nmosi.b") - gap, rule("nmosi.d"), ring_width)
    well_inner = isolated.enlarged(gap, gap)
    well_outer = well_inner.enlarged(well_width, well_width)
    ring = canvas.region("NWell", ring_region(well_outer, well_width))
    canvas.box("nBuLay", well_outer)
    isolbox_marker(canvas, ring, db.Point(well_outer.center().x, well_outer.bottom + well_width // 2))
    ntap_outer = well_inner.enlarged(rule("NW.e") + tap_width, rule("NW.e") + tap_width)
    guard_ring(canvas, "ntap", ntap_outer, tap_width, bare)

    spacing = max(rule("NBL.f"), rule("NW.f"))
    ptap_outer = well_outer.enlarged(spacing + tap_width, spacing + tap_width)
    guard_ring(canvas, "ptap", ptap_outer, tap_width, bare)
    return ntap_outer, ptap_outer, well_outer
