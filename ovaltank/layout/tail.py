import math

import klayout.db as db

from ovaltank import kit

from .primitives import LANDING, Canvas, ceil_div, ceil_grid, cut_array, floor_grid, landing, mos, mos_width, pin, \
    rppd, tap, via_stack
from .straps import line_width, resistor_limit
from .tech import CUT_ABOVE, DBU, GRID, rule, um

# legs of TAIL0 to TAIL3 in repeated units, the MSB's nearest the pins' far end
LEGS = (1, 2, 4, 8)

# least column pitch; a wider switch or resistor widens it
PITCH = um(3.0)
TIE = um(0.70)
LINE = um(0.30)
LINE_PITCH = um(0.80)
STUB = um(0.20)
HEAD_REACH = um(0.70)
BAR_GAP = um(0.40)
PIN_LENGTH = um(1.0)

# The straps are drawn for the most current that a unit can draw: the TAIL voltage over the unit's least rppd
# resistance, at the lowest corner's sheet resistance and the temperature that gives the least and without the
# switch, plus the rectified share of about a sixth that the running core adds. TAIL stays under 0.85 V with one
# unit on (0.83 V at 0001 at fast_cold) and under 0.68 V with every unit on (0.67 V at 1111 at fast_cold for the
# first tail, less for a stronger one); tests/test_tail.py holds design/tail_currents.txt to both.
UNIT_VOLTAGE = 0.85
FULL_VOLTAGE = 0.68
RUNNING_SHARE = 7 / 6

# TAIL and VSS straps are rounded up to a quarter micron
STRAP_STEP = um(0.25)


def least_resistance(sizes):
    """Least resistance in ohm of a unit's rppd over the kit's corners and measured temperatures."""
    width, length = sizes["resistor_width"] * DBU, sizes["resistor_length"] * DBU
    sheet = kit.RPPD["sheet"] * min(factors.rppd for factors in kit.CORNER_FACTORS.values())
    low, high = kit.MEASURED_TEMPERATURES
    found = []
    for temperature in range(math.floor(low), math.ceil(high) + 1):
        heat = temperature - kit.REFERENCE_TEMPERATURE
        body = sheet * length / (width + kit.RPPD["width_bias"]) * (1 + kit.RPPD["tc1"] * heat
                                                                    + kit.RPPD["tc2"] * heat ** 2)
        heads = 2 * kit.RPPD["head"] / width * (1 + kit.RPPD["head_tc1"] * heat)
        found.append(body + heads)
    return min(found)


def design_currents(sizes):
    """(unit, whole) DC current in mA that a unit's straps and the TAIL and VSS straps are drawn for."""
    conductance = 1e3 / least_resistance(sizes) * RUNNING_SHARE
    return UNIT_VOLTAGE * conductance, len(columns()) * FULL_VOLTAGE * conductance


def drawn_width(layer, current, step=GRID):
    """Least width in dbu of a `layer` line that carries `current` mA, rounded up to `step`."""
    return ceil_div(math.ceil(round(line_width(layer, current) / DBU, 6)), step) * step


def column_pitch(sizes):
    switch_span = mos_width(sizes["switch_length"], sizes["switch_fingers"])
    return max(PITCH, ceil_grid(switch_span + rule("Act.b")), sizes["resistor_width"] + um(0.80))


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
    pitch = column_pitch(sizes)
    order = columns()
    width = len(order) * pitch

    # strap widths from the design currents
    unit, whole = design_currents(sizes)
    if resistor_limit("rppd", sizes["resistor_width"] * DBU) < unit:
        raise ValueError(f"an rppd {sizes['resistor_width'] * DBU:g} um wide carries less than the unit's "
                         f"{unit:.3f} mA")
    strap = max(drawn_width("Metal2", whole, STRAP_STEP), drawn_width("Metal4", whole, STRAP_STEP))
    riser_width = max(LANDING[0], drawn_width("Metal2", unit))
    head_height = rule("Cnt.a") + 2 * rule("M1.c1")
    head_reach = max(HEAD_REACH, drawn_width("Metal1", unit) - head_height)

    # substrate tie under the switches
    ptap = tap(canvas, "ptap", db.Box(0, 0, width, TIE))
    via_stack(canvas, "Metal1", "Metal2", ptap)

    # switches, gate heads up
    bottom = ptap.top + rule("pSD.c1") + rule("pSD.j")
    switches = []
    for index in range(len(order)):
        left = index * pitch + floor_grid((pitch - switch_span) // 2)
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
    vss = canvas.box("Metal2", db.Box(0, max(foot.top for foot in feet) - strap, width,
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
    resistor_bottom = drain_bar_bottom + head_reach + rule("Rppd.c") + rule("Cnt.a") + rule("Cnt.d")
    resistors = []
    for index, device in enumerate(switches):
        left = index * pitch + floor_grid((pitch - sizes["resistor_width"]) // 2)
        resistors.append(rppd(canvas, sizes["resistor_width"], sizes["resistor_length"], (left, resistor_bottom)))

    # drains up on Metal2 into a bar under the resistor's low head, joined to it by Via1
    # A riser wider than its foot grows away from the gate stub, which runs up beside it from the middle source.
    for device, resistor in zip(switches, resistors):
        risers = []
        middle = device.sources[len(device.sources) // 2].center().x
        for strip in device.drains:
            foot = canvas.box("Metal1", landing(strip, "top"))
            cut_array(canvas, "Via1", foot.enlarged(-via1.enclose_below, -via1.endcap_below), via1.size, via1.space)
            left, right = (foot.right - riser_width, foot.right) if strip.center().x < middle else \
                (foot.left, foot.left + riser_width)
            risers.append(canvas.box("Metal2", db.Box(left, foot.bottom, right, drain_bar_bottom)))
        head = resistor.heads[0]
        reach = canvas.box("Metal1", db.Box(head.left, drain_bar_bottom, head.right, head.top))
        bar = canvas.box("Metal2", db.Box(min(riser.left for riser in risers), drain_bar_bottom,
                                          max(riser.right for riser in risers), head.bottom))
        joint = reach & bar
        cut_array(canvas, "Via1", joint.enlarged(-via1.endcap_below, -via1.endcap_below), via1.size, via1.space)

    # high heads up to the TAIL strap on Metal4
    for resistor in resistors:
        head = resistor.heads[1]
        via_stack(canvas, "Metal1", "Metal4", db.Box(head.left, head.bottom, head.right, head.top + head_reach))
    strap_bottom = resistors[0].heads[1].bottom
    tail = db.Box(0, strap_bottom, width, strap_bottom + strap)

    # ports
    pin(canvas, "Metal4", tail, "TAIL")
    pin(canvas, "Metal2", vss, "VSS")
    for bit, line in enumerate(lines):
        pin(canvas, "Metal3", db.Box(line.left, line.bottom, line.left + PIN_LENGTH, line.top), f"TAIL{bit}")

    corner = cell.bbox().p1
    cell.transform(db.Trans(-corner.x, -corner.y))
    return layout
