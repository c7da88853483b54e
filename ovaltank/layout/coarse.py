import klayout.db as db

from .primitives import Canvas, pin, via_stack
from .tech import LAYERS, PIN_DATATYPE, um

# bits from the side that faces the pair, the largest first
BITS = (3, 2, 1, 0)

STUB_REACH = um(1.0)
# Narrow bars far apart: with bars 6 um wide and 4 um apart, and feeds 4 um wide under the other bar, the
# extracted bank's differential capacitance with all bits clear was 16.0 fF higher at tt than with these.
BAR_WIDTH = um(3.0)
BAR_GAP = um(12.0)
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

    # P and N bars on TopMetal2 above the row, each unit's feed rising to its bar on TopMetal1 and
    # widening only where its vias land
    p_bar = db.Box(0, height + BAR_CLEARANCE, 0, height + BAR_CLEARANCE + BAR_WIDTH)
    n_bar = p_bar.moved(0, BAR_WIDTH + BAR_GAP)
    right = {"P": 0, "N": 0}
    for slot in range(len(slots)):
        for name, bar in (("P", p_bar), ("N", n_bar)):
            feed = pins[name][1].moved(slot * width, 0)
            canvas.box("TopMetal1", db.Box(feed.left, feed.bottom, feed.right, bar.top))
            landing = db.Box(feed.left - STUB_REACH, bar.bottom, feed.right + STUB_REACH, bar.top)
            via_stack(canvas, "TopMetal1", "TopMetal2", landing)
            right[name] = landing.right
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


FEED_LAYERS = ("TopMetal1", "TopVia2", "TopMetal2")


def feed_terminals(sizes):
    """For each bit, from the pair's side, the band of its units' P and N pins in um.

    The band is the units' pin boxes at their top edge, where the unit's own
    feeds end. It holds the P and the N pins of the bit alike; a solve from the
    bank's P pin reaches only the P net, so only the P pins carry its current.
    """
    from .cells import coarse_unit

    unit = coarse_unit(sizes)
    width = unit.top_cell().bbox().width()
    pins = unit_pins(unit)
    dbu = unit.dbu
    bottom = min(pins[name][1].bottom for name in ("P", "N"))
    top = max(pins[name][1].top for name in ("P", "N"))
    left = min(pins[name][1].left for name in ("P", "N"))
    right = max(pins[name][1].right for name in ("P", "N"))
    slots = placement()
    bands = {}
    for bit in BITS:
        first = slots.index(bit)
        last = first + 2 ** bit - 1
        bands[bit] = ((left + first * width) * dbu, bottom * dbu, (right + last * width) * dbu, top * dbu)
    return bands


def feed_resistances(cell, sizes, frequency=None):
    """Drawn feed resistance of each bit in ohm: from the bank's P and N pins to its units' pins."""
    from ovaltank.resistance import Terminal, extract_resistance

    rows = []
    for bit, band in feed_terminals(sizes).items():
        sides = {}
        for name in ("P", "N"):
            terminals = (Terminal(layer="TopMetal2", label=name), Terminal(layer="TopMetal1", box=band))
            sides[name] = extract_resistance(cell, FEED_LAYERS, terminals, frequency=frequency).resistance
        rows.append((bit, 2 ** bit, sides["P"], sides["N"]))
    return rows


def feed_table(rows, source):
    lines = [f"generated by ovaltank.layout.coarse from {source}; make coarse-feeds writes it again",
             "feed resistance from the bank's P and N pins (TopMetal2, left end) to the P and N pins of each bit's",
             "units (their top edge), through TopMetal1, TopVia2 and TopMetal2, at DC and 27 C",
             "",
             f"{'bit':<9}{'units':>6}{'R_P ohm':>10}{'R_N ohm':>10}{'R_diff ohm':>12}"]
    for bit, units, p, n in rows:
        lines.append(f"{'COARSE' + str(bit):<9}{units:>6}{p:>10.4f}{n:>10.4f}{p + n:>12.4f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse

    from . import sizes as design_sizes

    parser = argparse.ArgumentParser(prog="python -m ovaltank.layout.coarse",
                                     description="print the drawn feed resistance of each coarse bit")
    parser.add_argument("--gds", default="build/gds/vco10g_coarse.gds")
    parser.add_argument("--design", default="design/vco10g.toml")
    parser.add_argument("--report")
    arguments = parser.parse_args(argv)
    layout = db.Layout()
    layout.read(arguments.gds)
    cell = layout.cell("vco10g_coarse")
    if cell is None:
        raise SystemExit(f"{arguments.gds} holds no cell vco10g_coarse")
    rows = feed_resistances(cell, design_sizes.load(arguments.design)["coarse_unit"])
    table = feed_table(rows, arguments.gds)
    print(table, end="")
    if arguments.report:
        with open(arguments.report, "w") as stream:
            stream.write(table)


if __name__ == "__main__":
    main()
