import math
from dataclasses import dataclass

import klayout.db as db

from .primitives import Canvas, ceil_grid, guard_ring, pin
from .tech import DBU, GRID, LAYERS, NOFILL, NOFILL_DATATYPE, PIN_DATATYPE, TEXT_DATATYPE, rule, um

TAN = math.tan(math.pi / 8.0)
GUARD_GAP = um(2.0)
GUARD_WIDTH = um(0.36)
LEAD_BEYOND = um(2.0)
TURNS = 2


def grid(value, rounding=round):
    return rounding(value / GRID) * GRID


def octagon(apothem, rounding=round):
    """Regular octagon about the origin, `apothem` from the centre to each flat.

    `rounding` puts the corners on the grid: math.floor moves the diagonal flats in, math.ceil out.
    """
    side = grid(apothem * TAN, rounding)
    points = [(side, apothem), (apothem, side), (apothem, -side), (side, -apothem),
              (-side, -apothem), (-apothem, -side), (-apothem, side), (-side, apothem)]
    return db.Polygon([db.Point(x, y) for x, y in points])


def ring(outer, width, outline=round, hole=round):
    return db.Region(octagon(outer, outline)) - db.Region(octagon(outer - width, hole))


def crossing(start, high, low, end, run, width):
    """Track `width` wide from (`start`, `high`) along x, down at 45 degrees to `low`, on to `end`.

    The corners are cut at the grid nearest width/2 tan(22.5 degrees) on both
    edges, which keeps the diagonal at exactly 45 degrees.
    """
    half, corner = width // 2, grid(width / 2.0 * TAN)
    points = [(start, high + half), (-run + corner, high + half), (run + corner, low + half), (end, low + half),
              (end, low - half), (run - corner, low - half), (-run - corner, high - half), (start, high - half)]
    return db.Region(db.Polygon([db.Point(x, y) for x, y in points]))


def fill_cuts(region, size, space):
    """Square cuts on a pitch of size + space wherever they fit wholly inside `region`."""
    pitch = size + space
    area = region.bbox()
    columns = (area.width() + space) // pitch
    rows = (area.height() + space) // pitch
    left = area.left + grid((area.width() - (columns * pitch - space)) // 2)
    bottom = area.bottom + grid((area.height() - (rows * pitch - space)) // 2)
    cuts = db.Region()
    for row in range(rows):
        for column in range(columns):
            x, y = left + column * pitch, bottom + row * pitch
            cut = db.Region(db.Box(x, y, x + size, y + size))
            if (cut - region).is_empty():
                cuts += cut
    if cuts.is_empty():
        raise ValueError(f"no room for a via cut in {area}")
    return cuts


@dataclass(frozen=True)
class SpiralPlan:
    """Drawn positions of the two-turn spiral in database units, centred on the origin."""

    width: int
    spacing: int
    outer: int
    lead: int

    @property
    def centrelines(self):
        return [self.outer - self.width // 2 - turn * (self.width + self.spacing) for turn in range(TURNS)]

    @property
    def diagonal(self):
        """Half the run of the 45-degree crossing between two neighbouring turns."""
        return (self.width + self.spacing) // 2

    @property
    def crossing_gap(self):
        """Half width of the window cut into both turns at the crossing.

        The end of the outer turn must clear the TopMetal2 crossing's 45-degree
        edge by the spacing; one more micron keeps the corner off the rule.
        """
        needed = (self.spacing * math.sqrt(2.0) + self.width / 2.0 + self.width / math.sqrt(2.0)
                  - self.diagonal + um(1.0))
        return ceil_grid(math.ceil(needed))

    @property
    def port_gap(self):
        """Half width of the window cut into the inner turn for the port leads."""
        return self.width // 2 + self.spacing

    @property
    def marker(self):
        """Apothem of the inductor marker, whose bottom flat holds the device pins."""
        return self.outer + self.lead

    @property
    def guard(self):
        """Outer half size of the substrate ring."""
        return self.marker + GUARD_GAP + GUARD_WIDTH

    @property
    def bottom(self):
        """Lower end of the port leads, below the substrate ring."""
        return -(self.guard + LEAD_BEYOND)

    def lead_x(self, side):
        return side * (self.port_gap + self.width // 2)


def plan(sizes):
    if sizes["turns"] != TURNS:
        raise ValueError(f"the spiral is drawn with {TURNS} turns only, not {sizes['turns']}")
    width, spacing = sizes["width"], sizes["spacing"]
    if width < rule("TM2.a") or width < rule("TM1.a"):
        raise ValueError(f"spiral width {width * DBU:g} um is under TM2.a or TM1.a")
    if spacing < rule("TM2.b"):
        raise ValueError(f"spiral spacing {spacing * DBU:g} um is under TM2.b")
    outer = sizes["outer_diameter"] // 2
    if (sizes["outer_diameter"] // 2) % GRID:
        raise ValueError(f"spiral outer diameter {sizes['outer_diameter'] * DBU:g} um puts its flats off the grid")
    drawn = SpiralPlan(width, spacing, outer, sizes["lead_length"])
    inner = drawn.centrelines[-1] - width // 2
    if drawn.crossing_gap + width > grid(inner * TAN) + width:
        raise ValueError(f"spiral inner diameter {2 * inner * DBU:g} um is too small for the crossing")
    if drawn.port_gap + width > grid(inner * TAN) + width:
        raise ValueError(f"spiral inner diameter {2 * inner * DBU:g} um is too small for the port leads")
    return drawn


def spiral(sizes, cell_name="vco10g_spiral"):
    """Centre-tapped two-turn octagonal spiral, recognised by the kit's LVS deck as an inductor3.

    LA and LB leave the inner turn on TopMetal1 under the outer turn; LC leaves
    the middle of the outer turn on TopMetal2. The turns cross at the top, the
    inner-to-outer path on TopMetal2 and the other on a TopMetal1 underpass.
    """
    drawn = plan(sizes)
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(cell_name)
    canvas = Canvas(layout, cell)
    width, big = drawn.width, 2 * drawn.guard
    outer_line, inner_line = drawn.centrelines
    gap, run = drawn.crossing_gap, drawn.diagonal

    # turns, cut open at the crossing and at the ports
    # The facing diagonals round apart. Corners rounded to the nearest grid point put them up to 4 nm closer
    # than the spacing, which fails TM2.b at the least spacing.
    top = ring(outer_line + width // 2, width, hole=math.ceil) + ring(inner_line + width // 2, width, outline=math.floor)
    top -= db.Region(db.Box(-gap, 0, gap, big))
    top -= db.Region(db.Box(-drawn.port_gap, -(outer_line - width // 2) + drawn.spacing // 2, drawn.port_gap, 0))

    # crossing: outer left to inner right on TopMetal2, outer right to inner left underneath
    landing = width
    # The crossing's end may reach past the inner turn's top flat, where its corner would stand out of the
    # turn towards the outer one; it is cut back to the inner turn's outline.
    beyond = db.Region(db.Box(gap, inner_line - width, big, inner_line + width))
    beyond -= db.Region(octagon(inner_line + width // 2, math.floor))
    top += crossing(-gap - width // 2, outer_line, inner_line, gap + width // 2, run, width) - beyond
    under = crossing(-gap - landing, outer_line, inner_line, gap + landing, run, width).transformed(db.Trans.M90)
    ends = [db.Box(gap, outer_line - width // 2, gap + landing, outer_line + width // 2),
            db.Box(-gap - landing, inner_line - width // 2, -gap, inner_line + width // 2)]

    # leads: LC from the outer turn on TopMetal2, LA and LB from the inner turn on TopMetal1
    top += db.Region(db.Box(-width // 2, drawn.bottom, width // 2, -(outer_line + width // 2) + width // 2))
    leads = {}
    for name, side in (("LA", -1), ("LB", 1)):
        x = drawn.lead_x(side)
        leads[name] = db.Box(x - width // 2, drawn.bottom, x + width // 2, -(inner_line - width // 2))
        under += db.Region(leads[name])
        ends.append(db.Box(leads[name].left, -(inner_line + width // 2), leads[name].right, leads[name].top))
    top.merge()
    under.merge()
    canvas.region("TopMetal2", top)
    canvas.region("TopMetal1", under)
    # TopVia2 only where a landing overlaps a turn, never under the crossing
    enclosure = max(rule("TV2.c"), rule("TV2.d"))
    for end in ends:
        area = (db.Region(end) & top & under).sized(-enclosure)
        canvas.region("TopVia2", fill_cuts(area, rule("TV2.a"), rule("TV2.b")))

    # marker, fill blocks and the pwell block over the whole inductor
    marker = octagon(drawn.marker)
    for name in ("IND", "PWellBlock"):
        canvas.region(name, db.Region(marker))
    for name in NOFILL:
        cell.shapes(layout.layer(LAYERS[name][0], NOFILL_DATATYPE)).insert(marker)
    canvas.text("TEXT", "inductor3", db.Point(0, 0), datatype=0)

    # device pins on the marker's bottom flat
    edge = -drawn.marker
    lc = db.Box(-width // 2, edge, width // 2, edge + um(1.0))
    for name, box in (("LA", leads["LA"]), ("LB", leads["LB"]), ("LC", lc)):
        box = db.Box(box.left, edge, box.right, edge + um(1.0))
        canvas.box("IND", box, PIN_DATATYPE)
        canvas.text("IND", name, box.center(), TEXT_DATATYPE)

    # substrate ring on VSS
    guard = db.Box(-drawn.guard, -drawn.guard, drawn.guard, drawn.guard)
    guard_ring(canvas, "ptap", guard, GUARD_WIDTH)

    # ports at the ends of the leads, below the ring
    foot = um(2.0)
    for name, box in leads.items():
        pin(canvas, "TopMetal1", db.Box(box.left, drawn.bottom, box.right, drawn.bottom + foot), name)
    pin(canvas, "TopMetal2", db.Box(-width // 2, drawn.bottom, width // 2, drawn.bottom + foot), "LC")
    pin(canvas, "Metal1", db.Box(guard.left, guard.top - GUARD_WIDTH, guard.right, guard.top), "VSS")

    corner = cell.bbox().p1
    cell.transform(db.Trans(-corner.x, -corner.y))
    return layout
