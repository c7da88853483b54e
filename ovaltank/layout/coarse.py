import klayout.db as db

from .primitives import Canvas, pin, via_stack
from .tech import LAYERS, PIN_DATATYPE, um

# bits from the side that faces the pair, the largest first
BITS = (3, 2, 1, 0)

STUB_REACH = um(1.0)
BAR_WIDTH = um(6.0)
BAR_GAP = um(4.0)
BAR_CLEARANCE = um(1.5)
LINE_WIDTH = um(0.70)
LINE_DROP = um(1.50)
LINE_REACH = um(1.0)
PIN_LENGTH = um(5.0)


def unit_pins(layout):
    """Pin box of each port of a drawn unit, by name, with its layer."""
    names = {value: key for key, value in LAYERS.items()}
    pins = {}
    cell = layout.top_cell()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != PIN_DATATYPE:
            continue
        for shape in cell.shapes(index).each():
            texts = [text for text in cell.shapes(layout.layer(info.layer, 25)).each()
                     if shape.box.contains(text.text.trans.disp)]
            if len(texts) != 1:
                raise ValueError(f"the unit's pin at {shape.box} on layer {info.layer} has {len(texts)} labels")
            pins[texts[0].text.string] = (names[(info.layer, 0)], shape.box)
    return pins


def placement():
    """Unit slots from the pair's side, each with its bit."""
    return [bit for bit in BITS for _ in range(2 ** bit)]


def bank(sizes):
    """Coarse bank: units of COARSE3 to COARSE0 in one row, P and N on TopMetal2 from the left side."""
    from .cells import coarse_unit, new_cell

    unit = coarse_unit(sizes)
    width, height = unit.top_cell().bbox().width(), unit.top_cell().bbox().height()
    pins = unit_pins(unit)
    for name in ("P", "N", "B", "VDD", "VSS"):
        if name not in pins:
            raise ValueError(f"the coarse unit has no {name} pin")

    layout, cell = new_cell("vco10g_coarse")
    canvas = Canvas(layout, cell)
    slots = placement()

    # units drawn flat, without their own pins and labels
    source = unit.top_cell()
    for index in unit.layer_indexes():
        info = unit.get_info(index)
        if info.datatype == PIN_DATATYPE or info.datatype == 25:
            continue
        region = db.Region(source.shapes(index))
        target = layout.layer(info.layer, info.datatype)
        for slot in range(len(slots)):
            cell.shapes(target).insert(region.moved(slot * width, 0))

    # P and N bars on TopMetal2 above the row, each unit's feed rising to its bar on TopMetal1
    p_bar = db.Box(0, height + BAR_CLEARANCE, 0, height + BAR_CLEARANCE + BAR_WIDTH)
    n_bar = p_bar.moved(0, BAR_WIDTH + BAR_GAP)
    right = {"P": 0, "N": 0}
    for slot in range(len(slots)):
        for name, bar in (("P", p_bar), ("N", n_bar)):
            feed = pins[name][1].moved(slot * width, 0)
            stub = db.Box(feed.left - STUB_REACH, feed.bottom, feed.right + STUB_REACH, bar.top)
            canvas.box("TopMetal1", stub)
            via_stack(canvas, "TopMetal1", "TopMetal2", db.Box(stub.left, bar.bottom, stub.right, bar.top))
            right[name] = stub.right
    for name, bar in (("P", p_bar), ("N", n_bar)):
        canvas.box("TopMetal2", db.Box(0, bar.bottom, right[name], bar.top))
        pin(canvas, "TopMetal2", db.Box(0, bar.bottom, PIN_LENGTH, bar.top), name)

    # one COARSE line under each bit's units, on Metal2 from their B spines
    layer, gate = pins["B"]
    line_top = -LINE_DROP
    for bit in BITS:
        first = slots.index(bit)
        last = first + 2 ** bit - 1
        for slot in range(first, last + 1):
            spine = gate.moved(slot * width, 0)
            canvas.box(layer, db.Box(spine.left, line_top - LINE_WIDTH, spine.right, spine.top))
        line = db.Box(gate.left + first * width - LINE_REACH, line_top - LINE_WIDTH,
                      gate.right + last * width + LINE_REACH, line_top)
        canvas.box(layer, line)
        pin(canvas, layer, line, f"COARSE{bit}")

    # supplies on the first unit's rails
    for name in ("VDD", "VSS"):
        layer, rail = pins[name]
        pin(canvas, layer, rail, name)

    return layout
