import klayout.db as db

from .primitives import (LANDING, Canvas, floor_grid, head_bar, isolating_ring, landing, mim_cap, mos,
                         mos_width, narrow_mos, narrow_mos_width, narrow_stack, narrow_stack_width, pin, strip_width,
                         tap, via_stack, wire)
from .fine import fine
from . import varactor
from . import coarse
from .spiral import spiral
from .tail import tail_array
from .tech import DBU, metal_space, metal_width, rule, um

TRACK = um(1.5)
TRACK_GAP = um(0.5)
TAP = um(0.36)
TIE = um(0.70)
RAIL = um(0.60)
LINE = um(0.30)
NWELL_TO_ACTIV = um(0.31)
ROW_GAP = um(0.25)

# Via1 on each end of a switch strip; one cut is 9 ohm, the largest part of a finger's feed
FEED_CUTS = 3

# Straps that carry the tail or a drain current: 4.5 mA at most, against 2 mA/um on Metal3 and Metal4
# (ovaltank.layout.straps), so at least 2.25 um.
TAIL_STRAP = um(2.50)
DRAIN_TRACK = um(2.50)

# The kit's isolbox model takes the isolated p-well as (l - 2.1 um) by (w - 2.1 um), that is an NWell ring
# 1.05 um wide, as its PCell draws by default.
ISOLBOX_RING = um(1.05)


def unit_order(units):
    """A B B A ... for `units` two-finger units, which puts both devices on one centroid."""
    return ["ABBA"[index % 4] for index in range(units)]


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


def pair(sizes):
    """Cross-coupled pair: MA drain OUTP gate OUTN, MB drain OUTN gate OUTP, both on TAIL."""
    layout, cell = new_cell("vco10g_pair")
    canvas = Canvas(layout, cell)
    fingers = sizes["fingers"]
    order = unit_order(fingers)
    row = mos(canvas, "nmos", sizes["finger_width"], sizes["length"], 2 * fingers,
              heads=("top",), groups=[(2 * unit, 2 * unit + 1) for unit in range(fingers)])
    active = row.active

    # isolated p-well tie under the row, on TAIL through stacks of its own
    tie_top = active.bottom - rule("pSD.j") - rule("pSD.c1")
    tie = tap(canvas, "ptap", db.Box(active.left, tie_top - TIE, active.right, tie_top))
    for strip in row.sources:
        via_stack(canvas, "Metal1", "Metal4", column(strip, tie.bottom, tie.top, LANDING[0]))

    # sources straight up to the TAIL strap, which lies over the tie and the foot of the row
    for strip in row.sources:
        via_stack(canvas, "Metal1", "Metal4", landing(strip, "bottom"))
    tail = canvas.box("Metal4", db.Box(active.left, tie.bottom, active.right, tie.bottom + TAIL_STRAP))

    # isolating ring on VDD and substrate ring on VSS
    head_top = max(head.top for head in row.heads)
    ntap_outer, ptap_outer, _ = isolating_ring(canvas, active + tie, head_top, TAP, ISOLBOX_RING)

    # drain and gate tracks: A's near and B's far, so OUTP (DA, GB) and OUTN (DB, GA) match in length
    near_drain = db.Box(0, tie.bottom - um(0.30) - DRAIN_TRACK, 0, tie.bottom - um(0.30))
    far_drain = near_drain.moved(0, -(DRAIN_TRACK + TRACK_GAP))
    near_gate = db.Box(0, head_top + um(0.25), 0, head_top + um(0.25) + TRACK)
    far_gate = near_gate.moved(0, TRACK + TRACK_GAP)
    riser = DRAIN_TRACK
    left = active.left - um(0.50) - riser
    right = active.right + um(0.50) + riser
    tracks = {
        "DA": db.Box(left, near_drain.bottom, active.right, near_drain.top),
        "DB": db.Box(active.left, far_drain.bottom, right, far_drain.top),
        "GA": db.Box(active.left, near_gate.bottom, right, near_gate.top),
        "GB": db.Box(left, far_gate.bottom, active.right, far_gate.top),
    }
    for box in tracks.values():
        canvas.box("Metal3", box)

    for unit, device in enumerate(order):
        drain = row.drains[unit]
        head = row.heads[unit]
        drain_track = tracks["D" + device]
        gate_track = tracks["G" + device]
        foot = via_stack(canvas, "Metal1", "Metal2", landing(drain, "bottom"))
        canvas.box("Metal2", column(foot, drain_track.bottom, foot.top))
        via_stack(canvas, "Metal2", "Metal3", column(foot, drain_track.bottom, drain_track.top))
        middle = head.center().x
        stub = db.Box(middle - um(0.15), head.bottom, middle + um(0.15), head.top)
        via_stack(canvas, "Metal1", "Metal2", stub)
        canvas.box("Metal2", column(stub, stub.bottom, gate_track.top))
        via_stack(canvas, "Metal2", "Metal3", column(stub, gate_track.bottom, gate_track.top))

    # cross-coupling risers at the ends
    outp = db.Box(left, tracks["DA"].bottom, left + riser, tracks["GB"].top)
    outn = db.Box(right - riser, tracks["DB"].bottom, right, tracks["GA"].top)
    for riser_box, track in ((outp, "DA"), (outp, "GB"), (outn, "DB"), (outn, "GA")):
        box = tracks[track]
        via_stack(canvas, "Metal3", "Metal4", db.Box(riser_box.left, box.bottom, riser_box.right, box.top))

    # ports
    pin(canvas, "Metal4", outp, "OUTP")
    pin(canvas, "Metal4", outn, "OUTN")
    pin(canvas, "Metal4", tail, "TAIL")
    pin(canvas, "Metal1", db.Box(ntap_outer.left, ntap_outer.bottom, ntap_outer.right, ntap_outer.bottom + TAP), "VDD")
    pin(canvas, "Metal1", db.Box(ptap_outer.left, ptap_outer.bottom, ptap_outer.right, ptap_outer.bottom + TAP), "VSS")

    corner = cell.bbox().p1
    cell.transform(db.Trans(-corner.x, -corner.y))
    return layout


def coarse_unit(sizes):
    """Coarse bank unit: C1 (P, BP1) and C2 (N, BP2) with switch M0 between the bottom plates."""
    layout, cell = new_cell("vco10g_coarse_unit")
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


CELLS = {
    "vco10g_pair": ("pair", pair),
    "vco10g_coarse_unit": ("coarse_unit", coarse_unit),
    "vco10g_coarse": ("coarse_unit", coarse.bank),
    "vco10g_spiral": ("spiral", spiral),
    "vco10g_fine": ("fine_unit", fine),
    "vco10g_varactor": ("varactor", varactor.varactor),
    "vco10g_varactor_b": ("varactor", varactor.bank_b),
    "vco10g_tail": ("tail", tail_array),
}


def build(name, sizes):
    if name not in CELLS:
        raise ValueError(f"unknown cell {name!r}; cells are {', '.join(CELLS)}")
    section, builder = CELLS[name]
    return builder(sizes[section])
