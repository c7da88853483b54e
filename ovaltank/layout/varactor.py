import klayout.db as db

from .primitives import LANDING, Canvas, guard_ring, isolating_ring, landing, mim_cap, mos, pin, tap, via_stack
from .tech import LAYERS, PIN_DATATYPE, TEXT_DATATYPE, rule, um

# layers of the kit's rhigh that tech.LAYERS does not hold (layer table of the layout rules)
RESISTOR_LAYERS = {"nSD": (7, 0), "SalBlock": (28, 0), "PolyRes": (128, 0), "EXTBlock": (111, 0)}

# rules of the rhigh resistor, layout rules section 5.11, and SalBlock's own
RHI_C = um(0.18)
RHI_D = um(0.20)
RHI_E = um(0.18)
SAL_C = um(0.20)

TAP = um(0.36)
TIE = um(0.70)
TRACK = um(1.00)
TRACK_GAP = um(0.50)
RING_GAP = um(0.60)
STRAP = um(1.00)
ISOLBOX_RING = um(1.05)
BANK_GAP = um(1.50)

PIN_METALS = ("Metal1", "Metal2", "Metal3", "Metal4")


def new_cell(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def column(box, bottom, top, width=None):
    if width is None:
        return db.Box(box.left, bottom, box.right, top)
    left = box.center().x - width // 2 // 5 * 5
    return db.Box(left, bottom, left + width, top)


def resistor_head():
    """Length of a contact head of the resistor beyond its body: contact, its poly enclosure and Rhi.d."""
    return rule("Cnt.a") + rule("Cnt.d") + RHI_D


def rhigh(canvas, width, length, origin):
    """rhigh along x with its body from `origin`; gives the Metal1 of the left and the right contact.

    The body is PolyRes under SalBlock and the heads are GatPoly, each with one contact that keeps
    exactly Rhi.d from the SalBlock. pSD, nSD and EXTBlock cover heads and body by Rhi.c and Rhi.e.
    """
    x0, y0 = origin
    head = resistor_head()
    body = db.Box(x0, y0, x0 + length, y0 + width)
    layout = canvas.layout

    def put(name, box):
        canvas.cell.shapes(layout.layer(*RESISTOR_LAYERS[name])).insert(box)

    put("PolyRes", body)
    put("SalBlock", db.Box(body.left, body.bottom - SAL_C, body.right, body.top + SAL_C))
    whole = db.Box(body.left - head, body.bottom, body.right + head, body.top)
    put("nSD", whole.enlarged(RHI_C, RHI_C))
    put("EXTBlock", whole.enlarged(RHI_E, RHI_E))
    canvas.box("pSD", whole.enlarged(RHI_C, RHI_C))
    ends = []
    for left in (body.left - head, body.right):
        canvas.box("GatPoly", db.Box(left, body.bottom, left + head, body.top))
        cut_left = body.left - RHI_D - rule("Cnt.a") if left < body.left else body.right + RHI_D
        middle = body.center().y
        cut = canvas.box("Cont", db.Box(cut_left, middle - rule("Cnt.a") // 2, cut_left + rule("Cnt.a"),
                                        middle + rule("Cnt.a") // 2))
        centre = cut.center()
        ends.append(canvas.box("Metal1", db.Box(centre.x - LANDING[0] // 2, centre.y - LANDING[1] // 2,
                                                centre.x + LANDING[0] // 2, centre.y + LANDING[1] // 2)))
    return ends


def pins_of(cell):
    """{port name: (metal, pin box)} of the labelled ports of a drawn cell."""
    layout = cell.layout()
    found = {}
    for name in PIN_METALS + ("TopMetal1",):
        number, _ = LAYERS[name]
        shapes = db.Region(cell.shapes(layout.layer(number, PIN_DATATYPE)))
        for shape in cell.shapes(layout.layer(number, TEXT_DATATYPE)).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            boxes = [polygon.bbox() for polygon in shapes.each() if polygon.bbox().contains(point)]
            if len(boxes) != 1:
                raise ValueError(f"the label {shape.text.string} of {cell.name} lies on {len(boxes)} pin shapes")
            found[shape.text.string] = (name, boxes[0])
    return found


def bank_b(sizes, cell_name="vco10g_varactor_b"):
    """Bank B: MB1 and MB2 with source, drain and body on VSS, gates GP and GN coupled to OUTP and OUTN
    through CB1 and CB2 and biased from VTUNEN through RB1 and RB2."""
    layout, cell = new_cell(cell_name)
    canvas = Canvas(layout, cell)
    fingers = sizes["b_fingers"]
    row = mos(canvas, "nmos", sizes["b_finger_width"], sizes["b_length"], 2 * fingers, heads=("top",),
              groups=[(0, fingers - 1), (fingers, 2 * fingers - 1)])

    # substrate ring on VSS, with every strip down to its lower side
    inner = cell.bbox().enlarged(RING_GAP, RING_GAP)
    outer = inner.enlarged(TAP, TAP)
    guard_ring(canvas, "ptap", outer, TAP)
    for strip in row.strips:
        canvas.box("Metal1", db.Box(strip.left, outer.bottom + TAP // 2, strip.right, strip.bottom + um(0.05)))

    # gate lines GP and GN up from the heads on Metal2
    lines = {}
    for head, net in zip(row.heads, ("GP", "GN")):
        middle = head.center().x
        stub = db.Box(middle - um(0.15), head.bottom, middle + um(0.15), head.top)
        via_stack(canvas, "Metal1", "Metal2", stub)
        lines[net] = middle

    # bias resistors above the ring, RB2 above RB1; their left contacts on the gate lines
    width, length = sizes["resistor_width"], sizes["resistor_length"]
    cut_offset = RHI_D + rule("Cnt.a") // 2
    resistor_gap = um(1.50)
    first_y = outer.top + um(1.20)
    ends = {}
    for index, net in enumerate(("GP", "GN")):
        y = first_y + index * (width + resistor_gap)
        ends[net] = rhigh(canvas, width, length, (lines[net] + cut_offset, y))
    for net in ("GP", "GN"):
        via_stack(canvas, "Metal1", "Metal2", ends[net][0])
    right_x = ends["GN"][1].center().x
    for net in ("GP", "GN"):
        via_stack(canvas, "Metal1", "Metal2", ends[net][1])
    bias_bottom = ends["GP"][1].bottom
    bias_top = ends["GN"][1].top
    canvas.box("Metal2", db.Box(ends["GP"][1].left, bias_bottom, ends["GP"][1].right, bias_top))
    bias = canvas.box("Metal2", db.Box(ends["GP"][1].left, ends["GN"][1].bottom, right_x + LANDING[0] // 2, bias_top))

    # coupling capacitors above the resistors, CB1 on the left over GP, CB2 on the right
    mim_w, mim_l = sizes["mim_width"], sizes["mim_length"]
    plate = mim_w + 2 * rule("MIM.c")
    plate_bottom = ends["GN"][0].top + um(2.00)
    lefts = (min(lines["GP"], lines["GN"]) - um(1.00), 0)
    lefts = (lefts[0], lefts[0] + plate + um(2.00))
    caps = [mim_cap(canvas, mim_w, mim_l, (left + rule("MIM.c"), plate_bottom + rule("MIM.c"))) for left in lefts]

    # GP straight up into CB1's bottom plate, GN across on Metal3 into CB2's
    jog_y = plate_bottom - um(1.00)
    gp = lines["GP"]
    canvas.box("Metal2", db.Box(gp - um(0.15), row.heads[0].bottom, gp + um(0.15), plate_bottom + um(1.00)))
    via_stack(canvas, "Metal2", "Metal5", db.Box(gp - um(0.50), plate_bottom + um(0.20), gp + um(0.50),
                                                 plate_bottom + um(1.20)))
    gn = lines["GN"]
    canvas.box("Metal2", db.Box(gn - um(0.15), row.heads[1].bottom, gn + um(0.15), jog_y + um(0.50)))
    via_stack(canvas, "Metal2", "Metal3", db.Box(gn - um(0.25), jog_y - um(0.50), gn + um(0.25), jog_y + um(0.50)))
    target = caps[1].bottom.left + um(1.00)
    canvas.box("Metal3", db.Box(gn - um(0.25), jog_y - um(0.50), target + um(0.50), jog_y + um(0.50)))
    canvas.box("Metal3", db.Box(target - um(0.50), jog_y - um(0.50), target + um(0.50), plate_bottom + um(1.20)))
    via_stack(canvas, "Metal3", "Metal5", db.Box(target - um(0.50), plate_bottom + um(0.20), target + um(0.50),
                                                 plate_bottom + um(1.20)))

    # top plates up past the capacitors to Metal4 landings, OUTN's one landing higher than OUTP's
    ports = {}
    top = max(cap.bottom.top for cap in caps)
    for index, (cap, name) in enumerate(zip(caps, ("OUTP", "OUTN"))):
        centre = cap.top.center().x
        land_bottom = top + rule("MIM.c") + index * um(3.00)
        land = db.Box(centre - um(1.10), land_bottom, centre + um(1.10), land_bottom + um(2.20))
        canvas.box("TopMetal1", db.Box(centre - um(1.10), cap.top.bottom, centre + um(1.10), land.top))
        via_stack(canvas, "Metal4", "TopMetal1", land)
        ports[name] = land

    for name, box in ports.items():
        pin(canvas, "Metal4", box, name)
    pin(canvas, "Metal2", db.Box(bias.right - um(0.60), bias.bottom, bias.right, bias.top), "VTUNEN")
    pin(canvas, "Metal1", db.Box(outer.left, outer.bottom, outer.right, outer.bottom + TAP), "VSS")

    corner = cell.bbox().p1
    cell.transform(db.Trans(-corner.x, -corner.y))
    return layout


def isolated_bank(canvas, sizes):
    """Bank A in its isolated p-well; gives the boxes that the cell's ports and routes need."""
    fingers = 2 * sizes["a_fingers"]
    order = ["ABBA"[index % 4] for index in range(fingers)]
    row = mos(canvas, "nmos", sizes["a_finger_width"], sizes["a_length"], fingers, heads=("top",),
              groups=[(index, index) for index in range(fingers)])
    active = row.active

    # isolated p-well tie under the row, with every strip on it, all VTUNEP
    tie_top = active.bottom - rule("pSD.j") - rule("pSD.c1")
    tie = tap(canvas, "ptap", db.Box(active.left, tie_top - TIE, active.right, tie_top))
    for strip in row.strips:
        canvas.box("Metal1", db.Box(strip.left, tie.top - um(0.05), strip.right, strip.bottom + um(0.05)))
    tune = via_stack(canvas, "Metal1", "Metal3", tie)

    # isolating ring on VDD and substrate ring on VSS
    head_top = max(head.top for head in row.heads)
    ntap_outer, ptap_outer, well_outer = isolating_ring(canvas, active + tie, head_top, TAP, ISOLBOX_RING)

    # gate tracks over the ring: OUTP near, OUTN far
    near = head_top + um(0.40)
    tracks = {"OUTP": (near, near + TRACK), "OUTN": (near + TRACK + TRACK_GAP, near + 2 * TRACK + TRACK_GAP)}
    for unit, device in enumerate(order):
        head = row.heads[unit]
        net = "OUTP" if device == "A" else "OUTN"
        middle = head.center().x
        stub = db.Box(middle - um(0.15), head.bottom, middle + um(0.15), head.top)
        via_stack(canvas, "Metal1", "Metal2", stub)
        bottom, top = tracks[net]
        canvas.box("Metal2", db.Box(stub.left, stub.bottom, stub.right, top))
        via_stack(canvas, "Metal2", "Metal3", db.Box(stub.left, bottom, stub.right, top))
    return {"row": row, "tune": tune, "tracks": tracks, "ntap": ntap_outer, "ptap": ptap_outer, "well": well_outer}


def varactor(sizes, cell_name="vco10g_varactor", bank="vco10g_varactor_b"):
    """vco10g_varactor: bank A drawn here in its isolated well, bank B placed as its own cell `bank` to the right."""
    layout, cell = new_cell(cell_name)
    canvas = Canvas(layout, cell)
    drawn = isolated_bank(canvas, sizes)
    ptap = drawn["ptap"]

    drawn_b = bank_b(sizes, bank)
    child = layout.create_cell(bank)
    child.copy_tree(drawn_b.top_cell())
    origin = db.Point(ptap.right + BANK_GAP, ptap.bottom)
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(origin.x, origin.y))))
    placed = {name: (metal, box.moved(origin.x, origin.y)) for name, (metal, box) in pins_of(child).items()}

    # VSS: one Metal1 bar along both substrate rings
    _, vss = placed["VSS"]
    bar = canvas.box("Metal1", db.Box(ptap.left, ptap.bottom, vss.right, ptap.bottom + TAP))

    # OUTN goes up on Metal3 from the far track's end, OUTP on Metal4 from the near track's, beyond it
    _, outp = placed["OUTP"]
    _, outn = placed["OUTN"]
    row = drawn["row"]
    near, far = drawn["tracks"]["OUTP"], drawn["tracks"]["OUTN"]
    left = row.active.left - um(0.20)
    x_n = ptap.right - um(2.50)
    x_p = x_n + STRAP + um(1.00)
    canvas.box("Metal3", db.Box(left, far[0], x_n + STRAP, far[1]))
    canvas.box("Metal3", db.Box(left, near[0], x_p + STRAP, near[1]))
    canvas.box("Metal3", db.Box(x_n, far[0], x_n + STRAP, outn.top))
    via_stack(canvas, "Metal3", "Metal4", db.Box(x_n, outn.bottom, x_n + STRAP, outn.top))
    canvas.box("Metal4", db.Box(x_n, outn.bottom, outn.right, outn.top))
    via_stack(canvas, "Metal3", "Metal4", db.Box(x_p, near[0], x_p + STRAP, near[1]))
    canvas.box("Metal4", db.Box(x_p, near[0], x_p + STRAP, outp.top))
    canvas.box("Metal4", db.Box(x_p, outp.bottom, outp.right, outp.top))

    # ports
    pin(canvas, "Metal4", outp, "OUTP")
    pin(canvas, "Metal4", outn, "OUTN")
    pin(canvas, "Metal2", placed["VTUNEN"][1], "VTUNEN")
    pin(canvas, "Metal3", drawn["tune"], "VTUNEP")
    ntap = drawn["ntap"]
    pin(canvas, "Metal1", db.Box(ntap.left, ntap.bottom, ntap.right, ntap.bottom + TAP), "VDD")
    pin(canvas, "Metal1", db.Box(vss.left, bar.bottom, vss.right, bar.top), "VSS")

    corner = cell.bbox().p1
    cell.transform(db.Trans(-corner.x, -corner.y))
    return layout
