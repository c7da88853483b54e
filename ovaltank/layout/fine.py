import klayout.db as db

from .primitives import LANDING, Canvas, floor_grid, mos, mos_width, pin, strip_width, tap, via_stack
from .tech import DBU, rule, um

BITS = 5

# P and N each run on a TopMetal1 strap over a stack from the gate bars, both TM1.a wide and more.
STRAP = um(1.80)
TAP = um(0.40)
RAIL = um(0.60)
LINE = um(0.20)

# Bit wells sit on different nets (the bit's channel level), so they keep NW.b1, 1.8 um, apart and
# from the VDD well of the drivers.
WELL_GAP = um(2.00)

# The source and drain landings of a driver lie at the same end of their strips, so each is moved
# off its strip's centre, away from the other, to keep Metal2 space between them.
SHIFT = um(0.10)

# Gate stubs reach past the head, away from the device, so that their Metal2 meets Mn.d without widening.
STUB = um(0.50)


def new_cell(name):
    layout = db.Layout()
    layout.dbu = DBU
    return layout, layout.create_cell(name)


def column(box, bottom, top, width):
    left = box.center().x - floor_grid(width // 2)
    return db.Box(left, bottom, left + width, top)


def shifted_landing(strip, end, side):
    """A Via1 landing at the `end` of a strip, moved off its centre towards `side` (-1 left, +1 right).

    A strip shorter than the landing is met at its end away from the gate head, and the landing
    reaches past the strip there, so that it keeps its Metal1 space from the head.
    """
    width, length = LANDING
    left = strip.center().x - floor_grid(width // 2) + side * SHIFT
    if end == "top":
        top = max(strip.top, strip.bottom + length)
        return db.Box(left, top - length, left + width, top)
    bottom = min(strip.bottom, strip.top - length)
    return db.Box(left, bottom, left + width, bottom + length)


def landing_reach(width, length):
    """How far the top landing of a one-finger pmos with its head at the bottom reaches above its Activ."""
    layout, cell = new_cell("probe")
    device = mos(Canvas(layout, cell), "pmos", width, length, 1, heads=("bottom",), strip_metal=LANDING[0])
    return shifted_landing(device.strips[0], "top", -1).top - device.active.top


def bit_rows(canvas, sizes, units, left):
    """Capacitor rows of one bit: gates on P above the well tie, on N below it, all strips on the tie."""
    width, length = sizes["cap_width"], sizes["cap_length"]
    row_left = left + rule("NW.c")
    span = mos_width(length, units)
    lower = mos(canvas, "pmos", width, length, units, (row_left, 0), heads=("bottom",))
    tie_bottom = lower.active.top + rule("pSD.i") + rule("pSD.d1")
    upper_bottom = tie_bottom + TAP + rule("pSD.i") + rule("pSD.d1")
    upper = mos(canvas, "pmos", width, length, units, (row_left, upper_bottom), heads=("top",))

    # gate bars up to the straps
    stack_width = max(span, STRAP)
    head = lower.heads[0]
    via_stack(canvas, "Metal1", "TopMetal1", db.Box(row_left, head.top - STRAP, row_left + stack_width, head.top))
    head = upper.heads[0]
    via_stack(canvas, "Metal1", "TopMetal1",
              db.Box(row_left, head.bottom, row_left + stack_width, head.bottom + STRAP))

    # channel node: every strip onto the well tie, which runs out past the rows to the driver's line
    channel_x = row_left + stack_width + um(0.60)
    tie = tap(canvas, "ntap", db.Box(row_left, tie_bottom, channel_x + um(0.35), tie_bottom + TAP))
    for strip in lower.strips:
        canvas.box("Metal1", db.Box(strip.left, strip.bottom, strip.right, tie.top))
    for strip in upper.strips:
        canvas.box("Metal1", db.Box(strip.left, tie.bottom, strip.right, strip.top))
    drop = via_stack(canvas, "Metal1", "Metal2", column(tie, tie.bottom, tie.top, um(0.30)).moved(
        channel_x - tie.center().x, 0))
    right = max(upper.active.right + rule("NW.c"), tie.right + rule("NW.e"))
    canvas.box("NWell", db.Box(left, lower.active.bottom - rule("NW.c"), right, upper.active.top + rule("NW.c")))
    return {"lower": lower, "upper": upper, "tie": tie, "drop": drop, "channel_x": channel_x, "right": right}


def narrowest():
    """Least channel width of a device with its gate head on one side: a contact and its space from the head."""
    head_gap = max(rule("Gat.d"), rule("Cnt.e") - rule("Cnt.d")) + rule("Cnt.d")
    inset = max(rule("Cnt.c"), rule("M1.b") + 2 * rule("M1.c1") - head_gap)
    return inset + rule("Cnt.a") + rule("Cnt.c")


def fine(sizes, cell_name="vco10g_fine"):
    """Fine bank: bit i is 2**i units of two PMOS capacitors on its channel node, driven from FINE<i>."""
    for name in ("cap", "pullup", "pulldown", "upper", "middle", "diode"):
        if sizes[f"{name}_width"] < narrowest():
            raise ValueError(f"[fine_unit] {name}_width of {sizes[f'{name}_width'] * DBU:g} um is under the "
                             f"{narrowest() * DBU:g} um that a contact needs beside the gate head")
    layout, cell = new_cell(cell_name)
    canvas = Canvas(layout, cell)

    # capacitor rows, largest bit nearest the left side, where P and N leave the cell
    bits = {}
    left = 0
    for bit in reversed(range(BITS)):
        bits[bit] = bit_rows(canvas, sizes, 2 ** bit, left)
        left = bits[bit]["right"] + WELL_GAP
    lower_head = min(bits[bit]["lower"].heads[0].top for bit in bits) - STRAP
    upper_head = max(bits[bit]["upper"].heads[0].bottom for bit in bits) + STRAP
    well_bottom = min(bits[bit]["lower"].active.bottom for bit in bits) - rule("NW.c")

    # driver rows: pull-ups and the level legs in one VDD well, pull-downs and the diode under it
    vdd_top = min(well_bottom - WELL_GAP - rule("NW.e"), lower_head - rule("M1.b"))
    vdd_tap = db.Box(0, vdd_top - TAP, 0, vdd_top)
    reach = max(landing_reach(sizes[f"{name}_width"], sizes[f"{name}_length"]) for name in ("pullup", "upper", "middle"))
    pmos_top = vdd_tap.bottom - max(rule("pSD.i") + rule("pSD.d1"), reach + rule("M1.b"))
    head_gap = um(0.92)
    devices = {}

    def driver(name, kind, width, length, drain_x):
        x = floor_grid(drain_x - mos_width(length, 1) + strip_width() // 2)
        if kind == "pmos":
            device = mos(canvas, "pmos", width, length, 1, (x, pmos_top - width), heads=("bottom",),
                         strip_metal=LANDING[0])
        else:
            nmos_top = pmos_top - max(sizes["pullup_width"], sizes["upper_width"], sizes["middle_width"]) - head_gap
            device = mos(canvas, "nmos", width, length, 1, (x, nmos_top - width), heads=("top",),
                         strip_metal=LANDING[0])
        devices[name] = device
        return device

    # inverters under their bits
    for bit, rows in bits.items():
        x = rows["channel_x"]
        driver(f"up{bit}", "pmos", sizes["pullup_width"], sizes["pullup_length"], x)
        driver(f"down{bit}", "nmos", sizes["pulldown_width"], sizes["pulldown_length"], x)

    # level legs and diode at the right end, past the smallest bit
    start = bits[0]["right"] + um(1.50)
    upper_leg = driver("upper", "pmos", sizes["upper_width"], sizes["upper_length"],
                       start + mos_width(sizes["upper_length"], 1))
    middle_leg = driver("middle", "pmos", sizes["middle_width"], sizes["middle_length"],
                        upper_leg.active.right + um(1.50) + mos_width(sizes["middle_length"], 1))
    diode = driver("diode", "nmos", sizes["diode_width"], sizes["diode_length"],
                   middle_leg.active.right + um(1.50) + mos_width(sizes["diode_length"], 1))
    right = diode.active.right + um(1.00)

    # supplies
    pmos_bottom = min(devices[name].active.bottom for name in devices if devices[name].kind == "pmos")
    vdd_tap = tap(canvas, "ntap", db.Box(rule("NW.e"), vdd_tap.bottom, right - rule("NW.e"), vdd_tap.top))
    canvas.box("NWell", db.Box(0, pmos_bottom - rule("NW.c"), right, vdd_tap.top + rule("NW.e")))
    nmos_bottom = min(devices[name].active.bottom for name in devices if devices[name].kind == "nmos")
    vss_top = nmos_bottom - rule("pSD.j") - rule("pSD.c1") - um(0.40)
    vss_tap = tap(canvas, "ptap", db.Box(rule("pSD.c1"), vss_top - RAIL, right, vss_top))

    # HIGH over the pmos landings and LOW over the pull-down landings, on Metal3
    spans = [shifted_landing(device.strips[0], "top", -1) for device in devices.values() if device.kind == "pmos"]
    high = canvas.box("Metal3", db.Box(0, min(box.bottom for box in spans), right, max(box.top for box in spans)))
    spans = [shifted_landing(devices[f"down{bit}"].strips[0], "bottom", -1) for bit in bits]
    low = canvas.box("Metal3", db.Box(0, min(box.bottom for box in spans), right, max(box.top for box in spans)))

    for bit, rows in bits.items():
        up, down = devices[f"up{bit}"], devices[f"down{bit}"]
        via_stack(canvas, "Metal1", "Metal3", shifted_landing(up.strips[0], "top", -1))
        via_stack(canvas, "Metal1", "Metal3", shifted_landing(down.strips[0], "bottom", -1))
        up_drain = via_stack(canvas, "Metal1", "Metal2", shifted_landing(up.strips[1], "top", 1))
        down_drain = via_stack(canvas, "Metal1", "Metal2", shifted_landing(down.strips[1], "bottom", 1))

        # channel line from the well tie down to both drains
        drop = rows["drop"]
        canvas.box("Metal2", db.Box(up_drain.right - um(0.30), down_drain.bottom, up_drain.right, drop.top))

        # gate: both heads bridged, out to the left and down to the pin on Metal2
        gate_top, gate_bottom = up.heads[0], down.heads[0]
        reach = up.strips[0].center().x - SHIFT - LANDING[0] // 2 - um(0.21) - um(0.30)
        bridge = canvas.box("Metal1", db.Box(reach, gate_bottom.bottom, max(gate_top.right, gate_bottom.right),
                                             gate_top.top))
        entry = via_stack(canvas, "Metal1", "Metal2", db.Box(reach, bridge.bottom, reach + um(0.30), bridge.top))
        line = canvas.box("Metal2", db.Box(entry.left, vss_tap.bottom - um(0.60), entry.right, entry.top))
        pin(canvas, "Metal2", db.Box(line.left, line.bottom, line.right, line.bottom + um(0.50)), f"FINE{bit}")

    # upper leg: source on VDD, drain on HIGH, gate on VSS
    via_stack(canvas, "Metal1", "Metal3", shifted_landing(upper_leg.strips[1], "top", 1))
    source = upper_leg.strips[0]
    canvas.box("Metal1", db.Box(source.left, source.top - um(0.05), source.right, vdd_tap.bottom + um(0.05)))

    # middle leg: source on HIGH, drain down to LOW
    via_stack(canvas, "Metal1", "Metal3", shifted_landing(middle_leg.strips[0], "top", -1))
    drain = via_stack(canvas, "Metal1", "Metal2", shifted_landing(middle_leg.strips[1], "top", 1))
    canvas.box("Metal2", db.Box(drain.left, low.bottom, drain.left + LINE, drain.top))
    via_stack(canvas, "Metal2", "Metal3", db.Box(drain.left, low.bottom, drain.left + LINE + um(0.10), low.top))

    # both leg gates down to VSS
    for leg in (upper_leg, middle_leg):
        head = leg.heads[0]
        stub = column(head, head.top - STUB, head.top, um(0.30))
        via_stack(canvas, "Metal1", "Metal2", stub)
        canvas.box("Metal2", column(stub, vss_tap.bottom, stub.top, um(0.30)))
        via_stack(canvas, "Metal1", "Metal2", column(stub, vss_tap.bottom, vss_tap.top, um(0.30)))

    # diode: drain and gate on LOW, source on VSS
    drain = diode.strips[1]
    via_stack(canvas, "Metal1", "Metal3", db.Box(drain.left, low.bottom, drain.right, low.top))
    head = diode.heads[0]
    stub = column(head, head.bottom, head.bottom + STUB, um(0.30))
    via_stack(canvas, "Metal1", "Metal2", stub)
    canvas.box("Metal2", column(stub, low.bottom, stub.top, um(0.30)))
    via_stack(canvas, "Metal2", "Metal3", column(stub, low.bottom, low.top, um(0.30)))
    source = diode.strips[0]
    canvas.box("Metal1", db.Box(source.left, vss_tap.top - um(0.05), source.right, source.bottom + um(0.05)))

    # P and N straps to the left side
    width = max(right, bits[0]["right"])
    upper_strap = canvas.box("TopMetal1", db.Box(0, upper_head - STRAP, width, upper_head))
    lower_strap = canvas.box("TopMetal1", db.Box(0, lower_head, width, lower_head + STRAP))
    pin(canvas, "TopMetal1", db.Box(0, upper_strap.bottom, STRAP, upper_strap.top), "P")
    pin(canvas, "TopMetal1", db.Box(0, lower_strap.bottom, STRAP, lower_strap.top), "N")
    pin(canvas, "Metal1", vdd_tap, "VDD")
    pin(canvas, "Metal1", vss_tap, "VSS")

    corner = cell.bbox().p1
    cell.transform(db.Trans(-corner.x, -corner.y))
    return layout
