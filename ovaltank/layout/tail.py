import klayout.db as db

from .primitives import Canvas, cut_array, floor_grid, landing, mos, mos_width, pin, rppd, tap, via_stack
from .tech import CUT_ABOVE, DBU, rule, um

# legs of TAIL0 to TAIL3 in repeated units, the MSB's nearest the pins' far end
LEGS = (1, 2, 4, 8)

PITCH = um(3.0)
TIE = um(0.70)
LINE = um(0.30)
LINE_PITCH = um(0.80)
STUB = um(0.20)
HEAD_REACH = um(0.70)
BAR_GAP = um(0.40)
PIN_LENGTH = um(1.0)

# TAIL and VSS carry the whole tail: 5.24 mA at fast_cold with the full code before the common source adds its
# rectified share (about a sixth), so they are drawn for 6.5 mA, which takes 3.25 um of Metal2 or Metal4.
STRAP = um(3.50)


def columns():
    """Leg of each unit column from left to right: the MSB's eight, then four, two and the LSB's one."""
    return [bit for bit in reversed(range(len(LEGS))) for _ in range(LEGS[bit])]


def tail_array(sizes, cell_name="vco10g_tail"):
    """Tail array: each unit an rppd from TAIL to its switch's drain, the switch's source on VSS, gate on its leg."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(cell_name)
    canvas = Canvas(layout, cell)
    fingers = sizes["switch_fingers"]
    if fingers % 2:
        raise ValueError(f"the switch needs an even number of fingers, so that both outer strips are sources, "
                         f"not {fingers}")
    switch_span = mos_width(sizes["switch_length"], fingers)
    if switch_span + rule("Act.b") > PITCH or sizes["resistor_width"] + um(0.80) > PITCH:
        raise ValueError(f"a unit of {switch_span} dbu switch and {sizes['resistor_width']} dbu resistor does not "
                         f"fit the {PITCH} dbu column")
    order = columns()
    width = len(order) * PITCH

    # substrate tie under the switches
    ptap = tap(canvas, "ptap", db.Box(0, 0, width, TIE))
    via_stack(canvas, "Metal1", "Metal2", ptap)

    # switches, gate heads up
    bottom = ptap.top + rule("pSD.c1") + rule("pSD.j")
    switches = []
    for index in range(len(order)):
        left = index * PITCH + floor_grid((PITCH - switch_span) // 2)
        switches.append(mos(canvas, "nmos", sizes["switch_finger_width"], sizes["switch_length"], fingers,
                            (left, bottom), heads=("top",)))

    # sources down to the VSS strap through one Via1 each, drains up through one Via1 each
    via1 = CUT_ABOVE["Metal1"]
    feet = []
    for device in switches:
        for strip in device.sources:
            foot = canvas.box("Metal1", landing(strip, "bottom"))
            cut_array(canvas, "Via1", foot.enlarged(-via1.enclose_below, -via1.endcap_below), via1.size, via1.space)
            feet.append(foot)
    vss = canvas.box("Metal2", db.Box(0, max(foot.top for foot in feet) - STRAP, width,
                                       max(foot.top for foot in feet)))
    for foot in feet:
        canvas.box("Metal2", foot)

    # gate lines above the heads, TAIL0 lowest
    head_top = max(device.heads[0].top for device in switches)
    first_line = head_top + um(0.60)
    lines = []
    for bit in range(len(LEGS)):
        low = first_line + bit * LINE_PITCH
        lines.append(canvas.box("Metal3", db.Box(-PIN_LENGTH, low, width, low + LINE)))

    # gate stubs on Metal2 from the middle of each head to the unit's line
    via2 = CUT_ABOVE["Metal2"]
    for device, bit in zip(switches, order):
        head = device.heads[0]
        middle = device.sources[len(device.sources) // 2].center().x
        stub = canvas.box("Metal2", db.Box(middle - STUB // 2, head.bottom - via1.endcap_above, middle + STUB // 2,
                                           lines[bit].top))
        cut_array(canvas, "Via1", db.Box(stub.left - um(0.10), head.bottom, stub.right + um(0.10), head.top)
                  .enlarged(-via1.endcap_below, -via1.enclose_below), via1.size, via1.space)
        cut_array(canvas, "Via2", db.Box(stub.left, lines[bit].bottom, stub.right, lines[bit].top)
                  .enlarged(-via2.enclose_below, -via2.endcap_above), via2.size, via2.space)

    # resistors above the lines
    drain_bar_bottom = lines[-1].top + BAR_GAP
    resistor_bottom = drain_bar_bottom + HEAD_REACH + rule("Rppd.c") + rule("Cnt.a") + rule("Cnt.d")
    resistors = []
    for index, device in enumerate(switches):
        left = index * PITCH + floor_grid((PITCH - sizes["resistor_width"]) // 2)
        resistors.append(rppd(canvas, sizes["resistor_width"], sizes["resistor_length"], (left, resistor_bottom)))

    # drains up on Metal2 into a bar under the resistor's low head, joined to it by Via1
    for device, resistor in zip(switches, resistors):
        risers = []
        for strip in device.drains:
            foot = canvas.box("Metal1", landing(strip, "top"))
            cut_array(canvas, "Via1", foot.enlarged(-via1.enclose_below, -via1.endcap_below), via1.size, via1.space)
            risers.append(canvas.box("Metal2", db.Box(foot.left, foot.bottom, foot.right, drain_bar_bottom)))
        head = resistor.heads[0]
        reach = canvas.box("Metal1", db.Box(head.left, drain_bar_bottom, head.right, head.top))
        bar = canvas.box("Metal2", db.Box(min(riser.left for riser in risers), drain_bar_bottom,
                                          max(riser.right for riser in risers), head.bottom))
        joint = reach & bar
        cut_array(canvas, "Via1", joint.enlarged(-via1.endcap_below, -via1.endcap_below), via1.size, via1.space)

    # high heads up to the TAIL strap on Metal4
    for resistor in resistors:
        head = resistor.heads[1]
        via_stack(canvas, "Metal1", "Metal4", db.Box(head.left, head.bottom, head.right, head.top + HEAD_REACH))
    strap_bottom = resistors[0].heads[1].bottom
    strap = db.Box(0, strap_bottom, width, strap_bottom + STRAP)

    # ports
    pin(canvas, "Metal4", strap, "TAIL")
    pin(canvas, "Metal2", vss, "VSS")
    for bit, line in enumerate(lines):
        pin(canvas, "Metal3", db.Box(line.left, line.bottom, line.left + PIN_LENGTH, line.top), f"TAIL{bit}")

    corner = cell.bbox().p1
    cell.transform(db.Trans(-corner.x, -corner.y))
    return layout
