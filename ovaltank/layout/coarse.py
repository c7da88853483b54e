import argparse
from dataclasses import dataclass

import klayout.db as db

from ovaltank.resistance import Terminal, extract_resistance

from . import sizes as design_sizes
from .primitives import (LANDING, Canvas, column, floor_grid, head_bar, landing, mim_cap, mos, mos_width, narrow_mos,
                         narrow_mos_width, narrow_stack, narrow_stack_width, new_cell, pin, strip_width, tap, via_stack,
                         wire)
from .tech import LAYERS, PIN_DATATYPE, metal_space, metal_width, rule, um

# the unit
RAIL = um(0.60)
LINE = um(0.30)
NWELL_TO_ACTIV = um(0.31)
ROW_GAP = um(0.25)

# Via1 on each end of a switch strip; one cut is 9 ohm, the largest part of a finger's feed
FEED_CUTS = 3

# bits from the side that faces the pair, the largest first
BITS = (3, 2, 1, 0)

STUB_REACH = um(1.0)
ROWS = 2
BAR_WIDTH = um(4.0)
BAR_GAP = um(8.0)
BAR_CLEARANCE = um(1.5)
LINE_WIDTH = um(0.70)
LINE_SPACE = um(0.50)
LINE_DROP = um(1.50)
LINE_REACH = um(1.0)
JOINT_OFFSET = um(1.0)
JOINT_REACH = um(0.45)
JOINT_PITCH = um(1.5)
PIN_LENGTH = um(5.0)
SUPPLIES = ("VDD", "VSS")


def feed_landing(strip, end, cuts=None):
    """Metal1 at the `end` of a switch strip, long enough for `cuts` Via1 in a column."""
    cuts = cuts or FEED_CUTS
    length = cuts * rule("V1.a") + (cuts - 1) * rule("V1.b") + 2 * rule("V1.c1")
    left = strip.center().x - floor_grid(LANDING[0] // 2)
    if length > strip.height():
        raise ValueError(f"a strip of {strip.height()} dbu has no room for {cuts} Via1")
    if end == "top":
        return db.Box(left, strip.top - length, left + LANDING[0], strip.top)
    return db.Box(left, strip.bottom, left + LANDING[0], strip.bottom + length)


def narrow_extent(width, length, heads=False, segments=1):
    """Box that a narrow nmos stack drawn at the origin covers, on every layer or only its gate head's."""
    layout, cell = new_cell("extent")
    device = narrow_stack(Canvas(layout, cell), "nmos", width, length, segments)
    return device.heads[0] if heads else cell.bbox()


def coarse_unit(sizes, cell_name="vco10g_coarse_unit"):
    """Coarse bank unit: C1 (P, BP1) and C2 (N, BP2) with switch M0 between the bottom plates."""
    layout, cell = new_cell(cell_name)
    canvas = Canvas(layout, cell)
    plate = sizes["mim_width"] + 2 * rule("MIM.c")
    plate_gap = um(1.5)
    width = 2 * plate + 2 * plate_gap
    middle = floor_grid(width // 2)
    rail, line = RAIL, LINE
    half_strip = strip_width() // 2

    def left_of(device_width, side, drain_x):
        """Left Activ edge that puts the outer strip of a one-finger device on `drain_x`."""
        return drain_x - half_strip if side == "left" else drain_x + half_strip - device_width

    drain_x = {"left": um(1.0), "right": width - um(1.0)}

    # VDD rail and pull-ups M3, M4 in one NWell, drains outward
    ntap = tap(canvas, "ntap", db.Box(rule("NW.e"), rule("NW.e"), width - rule("NW.e"), rule("NW.e") + rail))
    vdd = canvas.box("Metal1", db.Box(0, ntap.bottom, width, ntap.top))
    pullup_bottom = ntap.top + rule("pSD.d1") + rule("pSD.i")
    pullup_span = narrow_mos_width(sizes["pullup_length"])
    pullups = {}
    for side in ("left", "right"):
        x = drain_x[side] - half_strip if side == "left" else drain_x[side] + half_strip - pullup_span
        pullups[side] = narrow_mos(canvas, "pmos", sizes["pullup_width"], sizes["pullup_length"],
                                   (x, pullup_bottom), drain=side)
    well_top = max(device.active.top for device in pullups.values()) + rule("NW.c")
    canvas.box("NWell", db.Box(0, 0, width, well_top))

    # off-state divider legs under the NWell, each a stack of short gates on VDD, on their own VSS rail
    divider = (sizes["divider_width"], sizes["divider_length"])
    segments = sizes["divider_segments"]
    leg_span = narrow_stack_width(sizes["divider_length"], segments)
    upper_origin = (drain_x["left"] - half_strip, -NWELL_TO_ACTIV - narrow_extent(*divider, segments=segments).top)
    upper = narrow_stack(canvas, "nmos", *divider, segments, upper_origin, drain="left")
    upper_bottom = min(upper.active.bottom - rule("Gat.c"), min(strip.bottom for strip in upper.strips))
    lower_top = narrow_extent(*divider, heads=True, segments=segments).top
    lower = narrow_stack(canvas, "nmos", *divider, segments,
                         (drain_x["right"] + half_strip - leg_span, upper_bottom - ROW_GAP - lower_top), drain="right")
    legs = {"left": upper, "right": lower}
    lower_bottom = min(lower.active.bottom - rule("Gat.c") - rule("Gat.d"),
                       min(strip.bottom for strip in lower.strips) - rule("M1.b"),
                       lower.active.bottom - rule("pSD.c1") - rule("pSD.j"))
    leg_tap = tap(canvas, "ptap", db.Box(um(0.20), lower_bottom - rail, width - um(0.20), lower_bottom))
    leg_vss = canvas.box("Metal1", db.Box(0, leg_tap.bottom, width, leg_tap.top))
    head = upper.heads[0]
    canvas.box("Metal1", db.Box(head.left, head.top - um(0.05), head.left + um(0.30), vdd.top))
    canvas.box("Metal1", column(lower.strips[0], leg_vss.top - um(0.05), lower.strips[0].top))

    # The lower leg's VDD tie and the upper leg's VSS column both run up on Metal2; a tie in the middle of
    # the head lands on the column for some cell widths (a plate gap of 2.0 um), which shorts VDD to VSS.
    source = upper.strips[0]
    head = lower.heads[0]
    tie_width = um(0.30)
    clearance = metal_space("Metal2")
    tie_x = floor_grid((head.left + head.right) // 2)
    if tie_x < source.right + clearance and tie_x + tie_width > source.left - clearance:
        tie_x = floor_grid(source.left - clearance - tie_width)
    if tie_x < head.left or tie_x + tie_width > head.right:
        raise ValueError("the lower divider leg's VDD tie has no room on its gate head clear of the upper leg's "
                         "VSS column")
    tie = db.Box(tie_x, head.bottom, tie_x + tie_width, head.top)
    via_stack(canvas, "Metal1", "Metal2", tie)
    via_stack(canvas, "Metal1", "Metal2", db.Box(tie.left, vdd.bottom, tie.right, vdd.top))
    canvas.box("Metal2", db.Box(tie.left, tie.bottom, tie.right, vdd.top))
    foot = via_stack(canvas, "Metal1", "Metal2", source)
    via_stack(canvas, "Metal1", "Metal2", column(source, leg_vss.bottom, leg_vss.top))
    canvas.box("Metal2", column(source, leg_vss.bottom, foot.top))

    # VSS rail
    head_top = max(device.heads[0].top for device in pullups.values())
    implant_top = max(device.active.top for device in pullups.values()) + rule("pSD.i")
    vss_bottom = max(well_top + rule("NW.f"), head_top + rule("M1.e"), implant_top + rule("pSD.b") + rule("pSD.c1"))
    ptap = tap(canvas, "ptap", db.Box(um(0.20), vss_bottom, width - um(0.20), vss_bottom + rail))
    vss = canvas.box("Metal1", db.Box(0, ptap.bottom, width, ptap.top))

    # pull-downs M1, M2 with heads up, switch M0 with heads down, all heads in one row
    pulldown_bottom = ptap.top + rule("pSD.c1") + rule("pSD.j")
    pulldown_width = mos_width(sizes["pulldown_length"], 1)
    pulldowns = {}
    for side in ("left", "right"):
        x = left_of(pulldown_width, side, drain_x[side])
        pulldowns[side] = mos(canvas, "nmos", sizes["pulldown_width"], sizes["pulldown_length"], 1,
                              (x, pulldown_bottom), heads=("top",), strip_metal=LANDING[0])
    pulldown_bar, _ = head_bar(pulldowns["left"].active.top, 1)
    switch_bar, _ = head_bar(0, -1)
    switch_bottom = pulldown_bar[0] - switch_bar[0]
    switch_width = mos_width(sizes["switch_length"], sizes["switch_fingers"])
    switch = mos(canvas, "nmos", sizes["switch_finger_width"], sizes["switch_length"], sizes["switch_fingers"],
                 (middle - floor_grid(switch_width // 2), switch_bottom), heads=("bottom",))

    # gate line B: Metal2 to the bias gates, the switch's Metal1 head strap across the switch
    # The strap reaches past the switch so that its Via1 clears the landings of the sources.
    strap = switch.heads[0]
    reach = um(1.10)
    strap = canvas.box("Metal1", db.Box(strap.left - reach, strap.bottom, strap.right + reach, strap.top))
    gate_y = strap.center().y
    ends = {"left": db.Box(strap.left, strap.bottom, strap.left + um(0.30), strap.top),
            "right": db.Box(strap.right - um(0.30), strap.bottom, strap.right, strap.top)}
    for side in ("left", "right"):
        head = pulldowns[side].heads[0]
        via_stack(canvas, "Metal1", "Metal2", head)
        via_stack(canvas, "Metal1", "Metal2", ends[side])
        wire(canvas, "Metal2", (head.center().x, gate_y), (ends[side].center().x, gate_y), metal_width("Metal2"))
    spine_x = ends["left"].center().x
    for side, device in pullups.items():
        head = device.heads[0]
        if side == "left":
            foot = db.Box(head.right - um(0.30), head.bottom, head.right, head.top)
        else:
            foot = db.Box(head.left, head.bottom, head.left + um(0.30), head.top)
        via_stack(canvas, "Metal1", "Metal2", foot)
        wire(canvas, "Metal2", (foot.center().x, foot.center().y), (spine_x, foot.center().y), metal_width("Metal2"))
    spine = wire(canvas, "Metal2", (spine_x, leg_vss.bottom), (spine_x, gate_y), um(0.30))

    # both VSS rails joined at the left edge
    joint = db.Box(um(0.10), leg_vss.bottom, um(0.40), vss.top)
    for rail_box in (leg_vss, vss):
        via_stack(canvas, "Metal1", "Metal2", db.Box(joint.left, rail_box.bottom, joint.right, rail_box.top))
    canvas.box("Metal2", joint)

    # sources of the bias devices to the rails
    for side in ("left", "right"):
        source = pullups[side].strips[0]
        canvas.box("Metal1", column(source, vdd.bottom + um(0.05), source.top))
        source = pulldowns[side].strips[1 if side == "left" else 0]
        canvas.box("Metal1", column(source, vss.top - um(0.05), source.top))

    # switch drains up to BP1, sources down to BP2, both on Metal2, each strip through FEED_CUTS vias
    # The BP1 bar stays above the Activ and takes the drains on columns, so no BP1 metal lies over a source strip.
    feeds = {"top": [feed_landing(strip, "top") for strip in switch.drains],
             "bottom": [feed_landing(strip, "bottom") for strip in switch.sources]}
    bp1_bottom = switch.active.top + um(0.10)
    bp1_bar = canvas.box("Metal2", db.Box(drain_x["left"] - line // 2, bp1_bottom,
                                          switch.drains[-1].right + um(0.05), bp1_bottom + um(0.80)))
    for box in feeds["top"]:
        foot = via_stack(canvas, "Metal1", "Metal2", box)
        canvas.box("Metal2", column(foot, foot.bottom, bp1_bar.bottom + um(0.10)))
    # BP2 climbs past the switch in a riser two um wide, with as many cuts on each level as fit
    riser = db.Box(switch.active.right + um(0.40), 0, switch.active.right + um(2.40), 0)
    bp2_top = min(head.bottom for head in (pulldowns["left"].heads[0], strap)) - metal_space("Metal2")
    bp2_bar = canvas.box("Metal2", db.Box(switch.sources[0].left - um(0.05), bp2_top - um(0.70),
                                          riser.right, bp2_top))
    for box in feeds["bottom"]:
        foot = via_stack(canvas, "Metal1", "Metal2", box)
        canvas.box("Metal2", column(foot, bp2_bar.bottom, foot.top))

    # capacitors over the switch, half a plate gap in from each side so that units abut
    plate_bottom = bp1_bar.bottom - um(0.10)
    caps = []
    for left in (plate_gap // 2, plate + plate_gap * 3 // 2):
        caps.append(mim_cap(canvas, sizes["mim_width"], sizes["mim_length"],
                            (left + rule("MIM.c"), plate_bottom + rule("MIM.c"))))
    via_stack(canvas, "Metal2", "Metal5", db.Box(bp1_bar.left, bp1_bar.bottom, switch.active.left - um(0.40),
                                                 bp1_bar.top))
    riser = db.Box(riser.left, bp2_bar.bottom, riser.right, plate_bottom + um(2.00))
    via_stack(canvas, "Metal2", "Metal3", db.Box(riser.left, bp2_bar.bottom, riser.right, bp2_bar.top))
    via_stack(canvas, "Metal3", "Metal4", riser)
    via_stack(canvas, "Metal4", "Metal5", db.Box(riser.left, plate_bottom + um(0.10), riser.right, riser.top))

    # bias drains to BP1 and BP2 on Metal3, the right ones straight up into the bottom plate of C2
    for side in ("left", "right"):
        up = pullups[side].strips[1]
        leg = legs[side].strips[1]
        down = pulldowns[side].strips[0 if side == "left" else 1]
        via_stack(canvas, "Metal1", "Metal3", landing(up, "top"))
        via_stack(canvas, "Metal1", "Metal3", landing(leg, "top"))
        via_stack(canvas, "Metal1", "Metal3", landing(down, "bottom"))
        top = bp1_bar.top if side == "left" else plate_bottom + um(1.20)
        wire(canvas, "Metal3", (drain_x[side], leg.top - LANDING[1]), (drain_x[side], top), line)
        if side == "right":
            via_stack(canvas, "Metal3", "Metal5", db.Box(drain_x[side] - line // 2 - um(0.35), plate_bottom + um(0.20),
                                                         drain_x[side] + line // 2, top))

    # ports
    top = caps[0].bottom.top
    for cap, name in zip(caps, ("P", "N")):
        centre = cap.top.center().x
        feed = db.Box(centre - um(1.0), cap.top.top - um(1.0), centre + um(1.0), top)
        canvas.box("TopMetal1", feed)
        pin(canvas, "TopMetal1", db.Box(feed.left, top - um(1.0), feed.right, top), name)
    pin(canvas, "Metal2", db.Box(spine.left, spine.bottom, spine.right, spine.bottom + um(0.50)), "B")
    pin(canvas, "Metal1", vdd, "VDD")
    pin(canvas, "Metal1", vss, "VSS")

    corner = cell.bbox().p1
    cell.transform(db.Trans(-corner.x, -corner.y))
    return layout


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
    """Unit slots from the feed end of the channel, each as (bit, row, column), the largest bit first.

    Both rows of a column are filled before the next column, so that each bit lies as near the feed as the bits
    above it allow.
    """
    bits = [bit for bit in BITS for _ in range(2 ** bit)]
    places = [(row, column) for column in range(columns()) for row in range(ROWS)]
    return [(bit, row, column) for bit, (row, column) in zip(bits, places)]


def columns():
    return -(-sum(2 ** bit for bit in BITS) // ROWS)


@dataclass(frozen=True)
class Floorplan:
    """The bank's frame: unit size, the bars' extents in y, and where the upper row is mirrored to."""

    width: int
    height: int
    p_bar: tuple
    n_bar: tuple
    channel_top: int

    def trans(self, row, column):
        """The unit's placement: the lower row as drawn, the upper row mirrored so its P and N face the channel."""
        flip = column % 2 == 1
        if row == 0:
            return db.Trans(2 if flip else 0, flip, (column + flip) * self.width, 0)
        return db.Trans(2 if flip else 0, not flip, (column + flip) * self.width, self.channel_top + self.height)

    def bar(self, name):
        return self.p_bar if name == "P" else self.n_bar


def floorplan(unit):
    box = unit.top_cell().bbox()
    p_bottom = box.height() + BAR_CLEARANCE
    n_bottom = p_bottom + BAR_WIDTH + BAR_GAP
    return Floorplan(box.width(), box.height(), (p_bottom, p_bottom + BAR_WIDTH), (n_bottom, n_bottom + BAR_WIDTH),
                     n_bottom + BAR_WIDTH + BAR_CLEARANCE)


def bank(sizes, cell_name="vco10g_coarse"):
    """Coarse bank: units of COARSE3 to COARSE0 in two rows about a channel, P and N on TopMetal2 bars in the
    channel, fed from its left end."""
    unit = coarse_unit(sizes)
    plan = floorplan(unit)
    pins = unit_pins(unit)
    for name in ("P", "N", "B", "VDD", "VSS"):
        if name not in pins:
            raise ValueError(f"the coarse unit has no {name} pin")

    layout, cell = new_cell(cell_name)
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
        for _, row, column in slots:
            cell.shapes(target).insert(region.transformed(plan.trans(row, column)))

    # Where two units meet at their left edges, their VSS joints on Metal2 stand 0.2 um apart; one box joins them.
    joint = db.Region(source.begin_shapes_rec(unit.layer(*LAYERS["Metal2"]))).merged() & db.Region(
        db.Box(0, 0, JOINT_REACH, plan.height))
    if joint.is_empty():
        raise ValueError("the coarse unit has no VSS joint on Metal2 at its left edge")
    joint = joint.bbox()
    placed = {(row, column) for _, row, column in slots}
    for row, column in placed:
        if column % 2 == 0 and (row, column - 1) in placed:
            bridge = db.Box(-joint.right, joint.bottom, joint.right, joint.top)
            canvas.box("Metal2", bridge.transformed(plan.trans(row, column)))

    # P and N bars on TopMetal2 in the channel, each unit's feeds on TopMetal1 from its pins across the channel to
    # its bar, widening only where their vias land; the lower row's N feeds and the upper row's P feeds pass under
    # the other bar
    right = {"P": 0, "N": 0}
    for _, row, column in slots:
        for name in ("P", "N"):
            feed = pins[name][1].transformed(plan.trans(row, column))
            bottom, top = plan.bar(name)
            if row == 0:
                canvas.box("TopMetal1", db.Box(feed.left, feed.bottom, feed.right, top))
            else:
                canvas.box("TopMetal1", db.Box(feed.left, bottom, feed.right, feed.top))
            landing = db.Box(feed.left - STUB_REACH, bottom, feed.right + STUB_REACH, top)
            via_stack(canvas, "TopMetal1", "TopMetal2", landing)
            right[name] = max(right[name], landing.right)
    for name in ("P", "N"):
        bottom, top = plan.bar(name)
        canvas.box("TopMetal2", db.Box(0, bottom, right[name], top))
        pin(canvas, "TopMetal2", db.Box(0, bottom, PIN_LENGTH, top), name)

    # one COARSE line for each bit on a track of its own outside each row, the tracks of the bits that lie further
    # from the feed nearer the units, so that no unit's B crosses another bit's line; the lines of a bit in both
    # rows run to the right end and meet on Metal3
    layer, gate = pins["B"]
    end = columns() * plan.width
    joined = [bit for bit in sorted(BITS) if len({row for slot_bit, row, _ in slots if slot_bit == bit}) == ROWS]
    for track, bit in enumerate(sorted(BITS)):
        spines = {}
        for slot_bit, row, column in slots:
            if slot_bit == bit:
                spines.setdefault(row, []).append(gate.transformed(plan.trans(row, column)))
        offset = LINE_DROP + track * (LINE_WIDTH + LINE_SPACE)
        if bit in joined:
            joint = end + JOINT_OFFSET + (len(SUPPLIES) + joined.index(bit)) * JOINT_PITCH
        lines = {}
        for row, boxes in spines.items():
            if row == 0:
                bottom = min(box.bottom for box in boxes) - offset - LINE_WIDTH
            else:
                bottom = max(box.top for box in boxes) + offset
            left = min(box.left for box in boxes) - LINE_REACH
            right = joint + LINE_WIDTH if bit in joined else max(box.right for box in boxes) + LINE_REACH
            lines[row] = canvas.box(layer, db.Box(left, bottom, right, bottom + LINE_WIDTH))
            for box in boxes:
                canvas.box(layer, box + db.Box(box.left, lines[row].bottom, box.right, lines[row].top))
        if bit in joined:
            for line in lines.values():
                via_stack(canvas, "Metal2", "Metal3", db.Box(joint, line.bottom, joint + LINE_WIDTH, line.top))
            canvas.box("Metal3", db.Box(joint, lines[0].bottom, joint + LINE_WIDTH, lines[1].top))
        pin(canvas, layer, lines[min(lines)], f"COARSE{bit}")

    # supplies: each row's rails run to the right end, where a Metal2 riser joins the two rows' rails
    for index, name in enumerate(SUPPLIES):
        rail_layer, rail = pins[name]
        x = end + JOINT_OFFSET + index * JOINT_PITCH
        boxes = [rail.transformed(plan.trans(row, 0)) for row in range(ROWS)]
        for box in boxes:
            canvas.box(rail_layer, db.Box(box.left, box.bottom, x + LINE_WIDTH, box.top))
            via_stack(canvas, rail_layer, "Metal2", db.Box(x, box.bottom, x + LINE_WIDTH, box.top))
        canvas.box("Metal2", db.Box(x, min(box.bottom for box in boxes), x + LINE_WIDTH,
                                    max(box.top for box in boxes)))
        pin(canvas, rail_layer, boxes[0], name)

    return layout


def row_length(sizes):
    """Drawn length of the bank's rows of units in um: as many unit slots as a row holds, the units abutting."""
    unit = coarse_unit(sizes)
    return columns() * unit.top_cell().bbox().width() * unit.dbu


FEED_LAYERS = ("TopMetal1", "TopVia2", "TopMetal2")


def feed_terminals(sizes):
    """For each bit, from the feed end, the bands of its units' P and N pins in um, one in each row it holds.

    A band is the units' pin boxes at their edge that faces the channel, where the unit's own feeds end. It
    holds the P and the N pins of the bit alike; a solve from the bank's P pin reaches only the P net, so only
    the P pins carry its current.
    """
    unit = coarse_unit(sizes)
    plan = floorplan(unit)
    pins = unit_pins(unit)
    dbu = unit.dbu
    bands = {}
    for bit in BITS:
        rows = {}
        for slot_bit, row, column in placement():
            if slot_bit == bit:
                for name in ("P", "N"):
                    box = pins[name][1].transformed(plan.trans(row, column))
                    rows[row] = rows[row] + box if row in rows else box
        bands[bit] = tuple((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
                           for _, box in sorted(rows.items()))
    return bands


def feed_resistances(cell, sizes, frequency=None):
    """Drawn feed resistance of each bit in ohm: from the bank's P and N pins to its units' pins."""
    rows = []
    for bit, bands in feed_terminals(sizes).items():
        sides = {}
        for name in ("P", "N"):
            terminals = (Terminal(layer="TopMetal2", label=name), Terminal(layer="TopMetal1", boxes=bands))
            sides[name] = extract_resistance(cell, FEED_LAYERS, terminals, frequency=frequency).resistance
        rows.append((bit, 2 ** bit, sides["P"], sides["N"]))
    return rows


# each bank with the section of the design file that its units are drawn from
BANKS = {"vco10g_coarse": "coarse_unit", "vco10g_coarse_second": "second.coarse_unit",
         "vco10g_coarse_narrow": "narrow.coarse_unit"}


def feed_table(banks, source):
    """The table of make coarse-feeds from {bank: rows of feed_resistances}."""
    lines = [f"generated by ovaltank.layout.coarse from {source}; make coarse-feeds writes it again",
             "feed resistance from the bank's P and N pins (TopMetal2, left end of the channel) to the P and N pins",
             "of each bit's units (their edge that faces the channel), through TopMetal1, TopVia2 and TopMetal2,",
             "at DC and 27 C",
             "",
             f"{'cell':<22}{'bit':<9}{'units':>6}{'R_P ohm':>10}{'R_N ohm':>10}{'R_diff ohm':>12}"]
    for name, rows in banks.items():
        for bit, units, p, n in rows:
            lines.append(f"{name:<22}{'COARSE' + str(bit):<9}{units:>6}{p:>10.4f}{n:>10.4f}{p + n:>12.4f}")
    return "\n".join(lines) + "\n"


def read_feed_table(path):
    """{bank: [(bit, units, R_P, R_N)]} of a table that feed_table wrote; a line it cannot read fails."""
    banks = {}
    header = False
    for number, line in enumerate(open(path).read().splitlines(), start=1):
        words = line.split()
        if words[:2] == ["cell", "bit"]:
            header = True
            continue
        if not header or not words:
            continue
        try:
            name, bit, units, p, n, total = words
            row = (int(bit.removeprefix("COARSE")), int(units), float(p), float(n))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of cell, bit, units and three resistances: {line!r}") \
                from None
        if abs(row[2] + row[3] - float(total)) > 1e-4:
            raise ValueError(f"{path}:{number}: R_diff {total} is not R_P + R_N")
        banks.setdefault(name, []).append(row)
    if not banks:
        raise ValueError(f"{path}: no rows under a cell, bit header")
    return banks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovaltank.layout.coarse",
                                     description="print the drawn feed resistance of each coarse bit")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--design", default="design/drawn.toml")
    parser.add_argument("--report")
    arguments = parser.parse_args(argv)
    design = design_sizes.load(arguments.design)
    banks, paths = {}, []
    for name, section in BANKS.items():
        path = arguments.gds.format(cell=name)
        paths.append(path)
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            raise SystemExit(f"cannot read {path}: {error}") from None
        cell = layout.cell(name)
        if cell is None:
            raise SystemExit(f"{path} holds no cell {name}")
        if section not in design:
            raise SystemExit(f"{arguments.design}: no [{section}] section for {name}")
        banks[name] = feed_resistances(cell, design[section])
    table = feed_table(banks, " and ".join(paths))
    print(table, end="")
    if arguments.report:
        with open(arguments.report, "w") as stream:
            stream.write(table)


if __name__ == "__main__":
    main()
