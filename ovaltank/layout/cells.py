import os
from functools import partial
from pathlib import Path

import klayout.db as db

from . import coarse, varactor
from . import sizes as design_sizes
from .fine import fine
from .primitives import LANDING, Canvas, column, isolating_ring, landing, mos, new_cell, pin, tap, via_stack
from .spiral import spiral
from .tail import tail_array
from .tech import rule, um

TRACK = um(1.5)
TRACK_GAP = um(0.5)
TAP = um(0.36)
TIE = um(0.70)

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


def pair(sizes, cell_name="vco10g_pair"):
    """Cross-coupled pair: MA drain OUTP gate OUTN, MB drain OUTN gate OUTP, both on TAIL."""
    layout, cell = new_cell(cell_name)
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


CELLS = {
    "vco10g_pair": ("pair", pair),
    "vco10g_coarse_unit": ("coarse_unit", coarse.coarse_unit),
    "vco10g_coarse": ("coarse_unit", coarse.bank),
    "vco10g_spiral": ("spiral", spiral),
    "vco10g_fine": ("fine_unit", fine),
    "vco10g_varactor": ("varactor", varactor.varactor),
    "vco10g_varactor_b": ("varactor", varactor.bank_b),
    "vco10g_tail": ("tail", tail_array),
    "vco10g_pair_second": ("second.pair", pair),
    "vco10g_coarse_unit_second": ("second.coarse_unit", coarse.coarse_unit),
    "vco10g_coarse_second": ("second.coarse_unit", coarse.bank),
    "vco10g_fine_second": ("second.fine_unit", fine),
    "vco10g_varactor_second": ("second.varactor", partial(varactor.varactor, bank="vco10g_varactor_b_second")),
    "vco10g_varactor_b_second": ("second.varactor", varactor.bank_b),
    "vco10g_tail_second": ("second.tail", tail_array),
    "vco10g_coarse_unit_narrow": ("narrow.coarse_unit", coarse.coarse_unit),
    "vco10g_coarse_narrow": ("narrow.coarse_unit", coarse.bank),
}


def build(name, sizes):
    if name not in CELLS:
        raise ValueError(f"unknown cell {name!r}; cells are {', '.join(CELLS)}")
    section, builder = CELLS[name]
    if section not in sizes:
        raise ValueError(f"no [{section}] section for {name}")
    return builder(sizes[section], name)


def kit():
    """The kit whose rules the layout is drawn to."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; the layout rules are those of the kit at $PDK_ROOT/ihp-sg13g2")
    folder = Path(root) / "ihp-sg13g2"
    if not folder.is_dir():
        raise RuntimeError(f"no kit at {folder}; the layout rules are those of ihp-sg13g2")
    return folder


def draw(design_path, names):
    """GDS of each named cell, all drawn before any is written."""
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise ValueError(f"no layout for {', '.join(unknown)}; the cells are {', '.join(CELLS)}")
    kit()
    design = design_sizes.load(design_path)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    drawn = {}
    for name in names:
        try:
            drawn[name] = build(name, design).write_bytes(options)
        except ValueError as error:
            raise ValueError(f"{design_path}: {name}: {error}") from None
    return drawn
