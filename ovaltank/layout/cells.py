import os
from functools import partial
from pathlib import Path

import klayout.db as db

from . import coarse, varactor
from . import sizes as design_sizes
from .fine import fine
from .primitives import LANDING, Canvas, column, floor_grid, isolating_ring, mos, new_cell, pin, tap, via_stack
from .spiral import spiral
from .tail import tail_array
from .tech import rule, um

TAP = um(0.36)

# Straps that carry the tail or a drain current: 4.5 mA at most, against 2 mA/um on Metal2 to Metal4
# (ovaltank.layout.straps), so at least 2.25 um.
TAIL_STRAP = um(2.50)
DRAIN_BUS = um(2.50)
# Magic's rc netlist gives each via 5 ohm, so the outputs' resistance falls with the cuts of their ports and feet.
PORT_LENGTH = um(10.0)
PORT_CLEARANCE = um(0.50)
FOOT = um(0.70)

# The kit's isolbox model takes the isolated p-well as (l - 2.1 um) by (w - 2.1 um), that is an NWell ring
# 1.05 um wide, as its PCell draws by default.
ISOLBOX_RING = um(1.05)


def unit_order(units):
    """A B B A ... for `units` two-finger units, which puts both devices on one centroid."""
    return ["ABBA"[index % 4] for index in range(units)]


def pair(sizes, cell_name="vco10g_pair"):
    """Cross-coupled pair: MA drain OUTP gate OUTN, MB drain OUTN gate OUTP, both on TAIL.

    Each output lies on its own side of the row, so that OUTP and OUTN neither cross nor run side by side.
    A's gates are contacted below the row and its drains leave upwards, B's the other way round, and a
    Metal2 bus above the row joins A's drains to B's gates (OUTP) as one below joins B's drains to A's
    gates (OUTN). The buses lie over the rings of the isolated well, whose long sides carry Metal1 only
    over their contacts. The sources rise at the middle of the row to the TAIL strap over it.
    """
    layout, cell = new_cell(cell_name)
    canvas = Canvas(layout, cell)
    fingers = sizes["fingers"]
    order = unit_order(fingers)
    row = mos(canvas, "nmos", sizes["finger_width"], sizes["length"], 2 * fingers,
              groups=[(2 * unit, 2 * unit + 1) for unit in range(fingers)],
              sides=[("bottom",) if device == "A" else ("top",) for device in order])
    active = row.active

    # feet of two Via1 cuts: A's drains and B's gates above the row, B's drains and A's gates below
    feet = {"top": [], "bottom": []}
    for device, side in (("A", "top"), ("B", "bottom")):
        heads = [row.heads[unit] for unit, other in enumerate(order) if other != device]
        for head in heads:
            foot = db.Box(head.left, head.bottom, head.right, head.bottom + FOOT) if side == "top" else \
                db.Box(head.left, head.top - FOOT, head.right, head.top)
            feet[side].append(via_stack(canvas, "Metal1", "Metal2", foot))
        edge = heads[0].bottom if side == "top" else heads[0].top
        for unit in [unit for unit, other in enumerate(order) if other == device]:
            strip = row.drains[unit]
            if side == "top":
                foot = column(strip, edge, edge + FOOT, LANDING[0])
                canvas.box("Metal1", db.Box(strip.left, strip.top - strip.width(), strip.right, foot.bottom))
            else:
                foot = column(strip, edge - FOOT, edge, LANDING[0])
                canvas.box("Metal1", db.Box(strip.left, foot.top, strip.right, strip.bottom + strip.width()))
            feet[side].append(via_stack(canvas, "Metal1", "Metal2", foot))

    # isolated p-well tied at both ends of the row
    space = rule("pSD.j") + rule("pSD.c1")
    ties = [tap(canvas, "ptap", db.Box(active.left - space - TAP, active.bottom, active.left - space, active.top)),
            tap(canvas, "ptap", db.Box(active.right + space, active.bottom, active.right + space + TAP, active.top))]
    inside = active + ties[0] + ties[1]
    for foot in feet["top"] + feet["bottom"]:
        inside += foot

    # isolating ring on VDD and substrate ring on VSS, bare on the long sides under the buses
    ntap_outer, ptap_outer, _ = isolating_ring(canvas, inside, inside.top, TAP, ISOLBOX_RING, ("top", "bottom"))

    # drain buses over the feet and the rings
    top = min(foot.bottom for foot in feet["top"])
    bottom = max(foot.top for foot in feet["bottom"])
    buses = {"OUTP": canvas.box("Metal2", db.Box(active.left, top, active.right, top + DRAIN_BUS)),
             "OUTN": canvas.box("Metal2", db.Box(active.left, bottom - DRAIN_BUS, active.right, bottom))}

    # TAIL strap over the row, on every source and on both ties
    middle = active.bottom + floor_grid(active.height() // 2)
    tail = canvas.box("Metal4", db.Box(ties[0].left, middle - TAIL_STRAP // 2, ties[1].right,
                                       middle - TAIL_STRAP // 2 + TAIL_STRAP))
    for strip in row.sources:
        via_stack(canvas, "Metal1", "Metal4", column(strip, middle - LANDING[1] // 2, middle + LANDING[1] // 2,
                                                     LANDING[0]))
    for tie in ties:
        via_stack(canvas, "Metal1", "Metal4", db.Box(tie.left, tail.bottom, tie.right, tail.top))

    # output ports on Metal4 at the middle of each bus, kept off the TAIL strap
    left = active.left + floor_grid((active.width() - PORT_LENGTH) // 2)
    outp_bottom = max(buses["OUTP"].bottom, tail.top + PORT_CLEARANCE)
    outn_top = min(buses["OUTN"].top, tail.bottom - PORT_CLEARANCE)
    ports = {"OUTP": db.Box(left, outp_bottom, left + PORT_LENGTH, outp_bottom + DRAIN_BUS),
             "OUTN": db.Box(left, outn_top - DRAIN_BUS, left + PORT_LENGTH, outn_top)}
    for net, box in ports.items():
        via_stack(canvas, "Metal2", "Metal4", box)
        pin(canvas, "Metal4", box, net)
    pin(canvas, "Metal4", tail, "TAIL")
    for net, ring in (("VDD", ntap_outer), ("VSS", ptap_outer)):
        pin(canvas, "Metal1", db.Box(ring.left, ring.bottom + TAP, ring.left + TAP, ring.top - TAP), net)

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
