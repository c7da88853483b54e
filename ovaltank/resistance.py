"""Series resistance of drawn interconnect between two terminals, and the spiral's Q.

The kit's sheet and via resistances, metal thicknesses and temperature
coefficients are those of ovaltank.kit, from the SG13G2 Process
Specification Rev. 1.2. Lengths are in um, resistance in ohm, frequency in
Hz and temperature in deg C.
"""

import math
from dataclasses import dataclass, field

import klayout.db as kdb
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as sparse_linalg

from ovaltank import kit
from ovaltank.inputs import number, positive
from ovaltank.kit import (
    METAL_TEMPERATURE_COEFFICIENTS,
    METAL_THICKNESS,
    REFERENCE_TEMPERATURE,
    SHEET_RESISTANCE,
    VIA_METALS,
    VIA_RESISTANCE,
    VIA_WIDTH,
    measured_temperature,
)

MU0 = 4e-7 * math.pi

CONDUCTORS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
              "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
LAYERS: dict[str, tuple[int, int]] = {name: kit.LAYERS[name] for name in CONDUCTORS}
PIN_DATATYPE = kit.PIN_DATATYPE
SOURCE = kit.RESISTANCE_SOURCE

LABEL_DATATYPES = (0, 1, 2, 25)

DEFAULT_GRID = 0.25

# cells covered by less than this fraction carry no node
MIN_COVERAGE = 1e-3

# A track with slanted edges reads high when it spans few cells. With the
# grid refined to 10 cells across, 50 um TopMetal2 bars 2 um and 5 um wide,
# at five angles from 10 to 60 degrees and three offsets to the grid, read
# between -0.1 % and +0.7 % of their squares.
MIN_CELLS_ACROSS = 10

# The grid's cell count sets the memory of the rasters, and the count of
# covered cells, the nodes, that of the solve. A 12 um square plate on a
# 0.01 um grid, 1.44 million nodes, took 37 s and 3.2 GB here.
MAX_CELLS = 4_000_000
MAX_NODES = 1_000_000


def _metal(layer) -> str:
    if layer not in SHEET_RESISTANCE:
        raise ValueError(f"layer {layer!r} is not a metal of the kit ({', '.join(SHEET_RESISTANCE)})")
    return layer


def sheet_resistance(layer: str, temperature: float = REFERENCE_TEMPERATURE) -> float:
    """DC sheet resistance in ohm per square at temperature, with the tank model's tc1 and tc2."""
    layer = _metal(layer)
    delta = measured_temperature(temperature) - REFERENCE_TEMPERATURE
    tc1, tc2 = METAL_TEMPERATURE_COEFFICIENTS[layer]
    return SHEET_RESISTANCE[layer] * (1.0 + tc1 * delta + tc2 * delta * delta)


def skin_depth(layer: str, frequency: float, temperature: float = REFERENCE_TEMPERATURE) -> float:
    """delta = sqrt(rho / (pi f mu0)) in um, with rho = R_sheet(T) t."""
    frequency = positive("frequency", frequency)
    resistivity = sheet_resistance(layer, temperature) * METAL_THICKNESS[layer] * 1e-6
    return math.sqrt(resistivity / (math.pi * frequency * MU0)) * 1e6


# Current crowding toward a thick track's edges and the neighbouring turn, fitted to the 3D EM solve of the
# drawn spiral at 10 GHz (design/spiral_em_drawn.csv, run spiral_h1.5, doc/spiral.rst). The thin metals were not
# solved and keep the two-face form alone.
CROWDING = {"TopMetal1": 1.39, "TopMetal2": 1.39}


def skin_factor(layer: str, frequency: float | None, temperature: float = REFERENCE_TEMPERATURE) -> float:
    """R_ac / R_dc = 1 + k (F - 1) with F = (t/2delta) / (1 - exp(-t/2delta)); 1 at DC (frequency None).

    F is the effective-thickness form of Yue and Wong's spiral model
    ("Physical modeling of spiral inductors on silicon", IEEE Transactions on
    Electron Devices 47(3), 2000) with current on both faces of the track,
    each carrying it within a skin depth delta of half the thickness. It gives
    2.04 at 10 GHz and 27 C on TopMetal2. k is CROWDING, 1.39 on the thick
    metals, which gives 2.44 there. With it the spiral's extracted resistance
    lies within 4 % of the EM solve from 8.5 to 11.7 GHz and 13 % above it at
    1 GHz. The one-sided form, (t/delta) / (1 - exp(-t/delta)), 3.41 at
    10 GHz, read the spiral's resistance 34 % above the EM solve and is not
    used. Vias get no skin factor.
    """
    layer = _metal(layer)
    if frequency is None:
        measured_temperature(temperature)
        return 1.0
    ratio = METAL_THICKNESS[layer] / (2.0 * skin_depth(layer, frequency, temperature))
    return 1.0 + CROWDING.get(layer, 1.0) * (ratio / -math.expm1(-ratio) - 1.0)


def inductor_q(inductance: float, resistance: float, frequency: float) -> float:
    """Q_L = wL / R, with L in H and R the series resistance at frequency."""
    inductance = positive("inductance", inductance)
    resistance = positive("resistance", resistance)
    frequency = positive("frequency", frequency)
    return 2.0 * math.pi * frequency * inductance / resistance


@dataclass(frozen=True)
class Terminal:
    """One end of the conductor: a box (x1, y1, x2, y2), several boxes, a polygon ((x, y), ...) or a pin label.

    Coordinates are in um in the cell's frame. Several boxes are one terminal, held at one potential. A label
    names a text on the
    layer's drawing, label, pin or text datatype, and the terminal is the pin
    shape (datatype 2) under it.
    """

    layer: str | None = None
    box: tuple[float, float, float, float] | None = None
    boxes: tuple[tuple[float, float, float, float], ...] | None = None
    polygon: tuple[tuple[float, float], ...] | None = None
    label: str | None = None


@dataclass(frozen=True)
class Extraction:
    """Resistance between the terminals, and each layer's share of it in ohm.

    The shares are the power dissipated in each layer over the square of the
    current, so they add up to the resistance; they serve as the feed mapping
    of the tank model where the extraction ran at DC and 27 C.
    """

    resistance: float
    shares: dict[str, float]
    frequency: float | None
    temperature: float
    grid: float
    nodes: int = field(default=0, compare=False)

    def resistance_at(self, frequency: float | None, temperature: float = REFERENCE_TEMPERATURE) -> float:
        """Each metal share rescaled for sheet resistance and skin factor, vias kept.

        Exact where the layers carry the whole current one after the other, as
        a spiral and its underpass do. Layers that run in parallel share the
        current differently at another frequency; extract those again.
        """
        temperature = measured_temperature(temperature)
        if frequency is not None:
            frequency = positive("frequency", frequency)
        total = 0.0
        for layer, share in self.shares.items():
            if layer in SHEET_RESISTANCE:
                now = sheet_resistance(layer, temperature) * skin_factor(layer, frequency, temperature)
                then = sheet_resistance(layer, self.temperature) * skin_factor(
                    layer, self.frequency, self.temperature
                )
                share *= now / then
            total += share
        return total


def _layer_name(layer) -> str:
    if isinstance(layer, str):
        if layer not in LAYERS:
            raise ValueError(f"layer {layer!r} is not a conductor layer of the kit")
        return layer
    if isinstance(layer, tuple) and len(layer) == 2:
        for name, numbers in LAYERS.items():
            if numbers == layer:
                return name
        raise ValueError(f"layer {layer[0]}/{layer[1]} is not a conductor layer of the kit")
    raise ValueError(f"layer must be a kit layer name or a (layer, datatype) pair, got {layer!r}")


def _layer_index(layout: kdb.Layout, name: str, datatype: int | None = None):
    gds_layer, drawing = LAYERS[name]
    return layout.find_layer(gds_layer, drawing if datatype is None else datatype)


def _cell_region(cell: kdb.Cell, name: str) -> kdb.Region:
    layout = cell.layout()
    index = _layer_index(layout, name)
    gds_layer, datatype = LAYERS[name]
    if index is None:
        raise ValueError(f"layer {name} ({gds_layer}/{datatype}) is absent from the layout")
    region = kdb.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise ValueError(f"layer {name} ({gds_layer}/{datatype}) has no shapes in cell {cell.name}")
    return region.merged()


def _point(label: str, index: int, value, dbu: float) -> kdb.Point:
    if not isinstance(value, (tuple, list)) or len(value) != 2:
        raise ValueError(f"{label} point {index} must be (x, y) in um, got {value!r}")
    x, y = (number(f"{label} point {index}", v) for v in value)
    return kdb.Point(round(x / dbu), round(y / dbu))


def _box(label: str, box, dbu: float) -> kdb.Box:
    if not isinstance(box, (tuple, list)) or len(box) != 4:
        raise ValueError(f"{label} box must be (x1, y1, x2, y2) in um, got {box!r}")
    x1, y1, x2, y2 = (number(f"{label} box", v) for v in box)
    if x2 <= x1 or y2 <= y1:
        raise ValueError(f"{label} box {tuple(box)!r} has no area")
    return kdb.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))


def _terminal_region(label: str, terminal, cell: kdb.Cell) -> tuple[str, kdb.Region]:
    if terminal is None:
        raise ValueError(f"{label} is missing")
    if not isinstance(terminal, Terminal):
        raise ValueError(f"{label} must be a Terminal, got {terminal!r}")
    if terminal.layer is None:
        raise ValueError(f"{label} layer is missing")
    layer = _layer_name(terminal.layer)
    if layer not in SHEET_RESISTANCE:
        raise ValueError(f"{label} layer {layer} is a via; a terminal sits on a metal")
    given = [k for k in ("box", "boxes", "polygon", "label") if getattr(terminal, k) is not None]
    if len(given) != 1:
        raise ValueError(f"{label} takes one of box, boxes, polygon or label, got {given or 'none'}")
    dbu = cell.layout().dbu

    if terminal.box is not None:
        return layer, kdb.Region(_box(label, terminal.box, dbu))

    if terminal.boxes is not None:
        if not isinstance(terminal.boxes, (tuple, list)) or not terminal.boxes:
            raise ValueError(f"{label} boxes must be a list of (x1, y1, x2, y2) in um, got {terminal.boxes!r}")
        region = kdb.Region()
        for box in terminal.boxes:
            region.insert(_box(label, box, dbu))
        return layer, region.merged()

    if terminal.polygon is not None:
        points = terminal.polygon
        if not isinstance(points, (tuple, list)) or len(points) < 3:
            raise ValueError(f"{label} polygon needs at least 3 points, got {points!r}")
        polygon = kdb.Polygon([_point(label, i, p, dbu) for i, p in enumerate(points)])
        if polygon.area() == 0:
            raise ValueError(f"{label} polygon has no area")
        return layer, kdb.Region(polygon)

    text = terminal.label
    if not isinstance(text, str) or not text:
        raise ValueError(f"{label} label must be a non-empty string, got {text!r}")
    layout = cell.layout()
    spots = []
    for datatype in LABEL_DATATYPES:
        index = _layer_index(layout, layer, datatype)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = kdb.Shapes.STexts
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.text_string == text:
                spots.append(shapes.trans() * shape.text.trans.disp.to_p())
            shapes.next()
    if not spots:
        raise ValueError(f"{label} label {text!r} is not on {layer}")
    if len(spots) > 1:
        raise ValueError(f"{label} label {text!r} appears {len(spots)} times on {layer}")
    pin_index = _layer_index(layout, layer, PIN_DATATYPE)
    pins = kdb.Region() if pin_index is None else kdb.Region(cell.begin_shapes_rec(pin_index))
    spot = spots[0]
    under = pins.merged().interacting(kdb.Region(kdb.Box(spot, spot).enlarged(1)))
    if under.is_empty():
        gds_layer = LAYERS[layer][0]
        raise ValueError(f"{label} label {text!r} has no pin shape ({gds_layer}/{PIN_DATATYPE}) under it")
    return layer, under


@dataclass(frozen=True)
class _Grid:
    origin: kdb.Point
    step: int
    shape: tuple[int, int]

    def coverage(self, region: kdb.Region) -> np.ndarray:
        """Covered fraction of each cell, rows along y."""
        rows, columns = self.shape
        if region.is_empty():
            return np.zeros(self.shape)
        pixels = region.rasterize(self.origin, kdb.Vector(self.step, self.step), columns, rows)
        return np.asarray(pixels, dtype=float) / float(self.step * self.step)

    def face_coverage(self, region: kdb.Region, down: int, across: int) -> np.ndarray:
        """Covered fraction of the square centred on the face between each cell and its neighbour.

        The neighbour lies one cell up (down 1) or one cell to the right
        (across 1). The fraction is the link's conductance in squares.
        """
        rows, columns = self.shape
        shift = kdb.Vector(across * (self.step // 2), down * (self.step // 2))
        shifted = _Grid(self.origin + shift, self.step, (rows - down, columns - across))
        return shifted.coverage(region)


def _grid(regions, step: int) -> _Grid:
    bounds = kdb.Box()
    for region in regions:
        bounds += region.bbox()
    left = (bounds.left // step - 1) * step
    bottom = (bounds.bottom // step - 1) * step
    shape = ((bounds.top - bottom) // step + 2, (bounds.right - left) // step + 2)
    return _Grid(kdb.Point(left, bottom), step, shape)


def _looks_like_one_layer(layers) -> bool:
    return isinstance(layers, str) or (
        isinstance(layers, tuple)
        and len(layers) == 2
        and all(isinstance(v, int) and not isinstance(v, bool) for v in layers)
    )


def _path_layers(layers) -> tuple[list[str], list[str]]:
    if layers is None:
        raise ValueError("layers are missing")
    if _looks_like_one_layer(layers):
        layers = [layers]
    names = [_layer_name(layer) for layer in layers]
    if not names:
        raise ValueError("layers are missing")
    for name in names:
        if names.count(name) > 1:
            raise ValueError(f"layer {name} is given twice")
    metals = [n for n in names if n in SHEET_RESISTANCE]
    vias = [n for n in names if n in VIA_RESISTANCE]
    if not metals:
        raise ValueError("layers name no metal")
    for via in vias:
        for metal in VIA_METALS[via]:
            if metal not in metals:
                joined = " and ".join(VIA_METALS[via])
                raise ValueError(f"{via} joins {joined}; {metal} is not among the layers")
    return metals, vias


@dataclass
class _Network:
    """Cells of every metal as nodes, and the conductances between them by layer."""

    count: int = 0
    index: dict[str, np.ndarray] = field(default_factory=dict)
    first: list[np.ndarray] = field(default_factory=list)
    second: list[np.ndarray] = field(default_factory=list)
    conductance: list[np.ndarray] = field(default_factory=list)
    owner: list[np.ndarray] = field(default_factory=list)

    def add_nodes(self, metal: str, mask: np.ndarray):
        numbers = np.full(mask.shape, -1, dtype=np.int64)
        added = int(mask.sum())
        numbers[mask] = np.arange(self.count, self.count + added)
        self.count += added
        self.index[metal] = numbers

    def add_links(self, a: np.ndarray, b: np.ndarray, conductance: np.ndarray, owner: int):
        self.first.append(a)
        self.second.append(b)
        self.conductance.append(conductance)
        self.owner.append(np.full(a.size, owner))

    def arrays(self):
        return tuple(np.concatenate(v) for v in (self.first, self.second, self.conductance, self.owner))


def _solve(count: int, first, second, conductance, high, low) -> tuple[np.ndarray, float]:
    """Potential with the high cells at 1 V and the low cells at 0 V, and the current."""
    laplacian = sparse.coo_matrix(
        (
            np.concatenate([conductance, conductance, -conductance, -conductance]),
            (
                np.concatenate([first, second, first, second]),
                np.concatenate([first, second, second, first]),
            ),
        ),
        shape=(count, count),
    ).tocsr()

    # only cells joined to the high terminal take part
    adjacency = sparse.coo_matrix((np.ones_like(conductance), (first, second)), shape=(count, count))
    _, component = csgraph.connected_components(adjacency, directed=False)
    reached = np.isin(component, np.unique(component[high]))
    if not reached[low].any():
        raise ValueError("terminals a and b are not connected through the given layers")

    potential = np.zeros(count)
    potential[high] = 1.0
    known = np.zeros(count, dtype=bool)
    known[high] = True
    known[low] = True
    free = reached & ~known
    if free.any():
        system = laplacian[free][:, free].tocsc()
        right = -laplacian[free][:, known] @ potential[known]
        potential[free] = sparse_linalg.spsolve(system, right)
    current = float((laplacian @ potential)[high].sum())
    if not math.isfinite(current) or current <= 0.0:
        raise ValueError("the extraction found no current between terminals a and b")
    return potential, current


def _facing(first: kdb.Edge, second: kdb.Edge) -> bool:
    """The two edges run within 10 degrees of parallel."""
    cross = abs(first.dx() * second.dy() - first.dy() * second.dx())
    return cross <= math.sin(math.radians(10.0)) * first.length() * second.length()


def _narrowest_slant(region: kdb.Region, reach: int) -> int | None:
    """Least width in database units, below reach, between facing edges of which one is slanted."""
    pairs = region.width_check(reach, False, kdb.Region.Projection)
    widths = [
        pair.distance()
        for pair in pairs.each()
        if any(edge.dx() != 0 and edge.dy() != 0 for edge in (pair.first, pair.second))
        and _facing(pair.first, pair.second)
    ]
    return min(widths) if widths else None


def _step(grid: float, dbu: float, metals: dict[str, kdb.Region]) -> int:
    """Grid pitch in database units, refined until every slanted track spans MIN_CELLS_ACROSS cells."""
    if grid < dbu * (1.0 - 1e-9):
        raise ValueError(f"grid {grid:g} um is finer than the layout's database unit of {dbu:g} um")
    step = round(grid / dbu)
    for name, region in metals.items():
        narrowest = _narrowest_slant(region, MIN_CELLS_ACROSS * step)
        if narrowest is None:
            continue
        finer = narrowest // MIN_CELLS_ACROSS
        if finer < 1:
            raise ValueError(
                f"{name} is {narrowest * dbu:g} um wide across a slanted edge, which needs a grid "
                f"finer than the layout's database unit of {dbu:g} um"
            )
        step = min(step, finer)
    return step


def extract_resistance(
    cell: kdb.Cell,
    layers,
    terminals,
    frequency: float | None = None,
    temperature: float = REFERENCE_TEMPERATURE,
    grid: float = DEFAULT_GRID,
) -> Extraction:
    """Resistance in ohm between two terminals through the drawn conductor layers.

    layers lists the kit layers of the path, by name or as (layer, datatype),
    metals and the vias that join them. terminals is a pair of Terminal. The
    terminals are taken as equipotential, and the resistance is that of the
    metal between them. frequency None is DC; otherwise each metal's sheet
    resistance is raised by its skin factor at that frequency.

    The conductor is rasterised on a square grid of pitch grid (um), and the
    potential is solved on the network of cells, which counts squares along
    any path, including 45-degree tracks and bends. The link between two
    neighbouring cells conducts in proportion to the covered fraction of the
    square centred on their common face. A via cut joins the cells of its two
    metals with the kit's resistance per cut, prorated by cut area. Where a
    track with a slanted edge is narrower than MIN_CELLS_ACROSS cells, the
    grid is refined to that count. A track too narrow for the database unit,
    a grid below it, and more than MAX_CELLS cells or MAX_NODES covered cells
    are refused.

    At the default grid the result lies within 0.02 % of the hand count on
    the straight and bent tracks of tests/cases, and within 0.2 % on the
    45-degree bars 2 um and 5 um wide. On the mitred bend and the octagon it
    reads 0.4 % and 1.1 % below the centreline count, about 0.08 squares for
    each 45-degree bend, whose own correction the hand count leaves out. On
    the via cases it lies from 0.6 % below to 0.7 % above, where the hand
    count simplifies the current's path through the overlap, and the cuts'
    own share matches the kit's resistance per cut within 0.05 %. Halving
    the grid moves none of these results by more than 0.2 %.

    KLayout's own extractor (klayout.pex 0.30) is not used: its square
    counting read a 45-degree bar of 9.9 squares as 5.1, and its tesselation
    raised an internal error on the same bar.
    """
    if not isinstance(cell, kdb.Cell):
        raise ValueError(f"cell must be a klayout.db.Cell, got {cell!r}")
    metals, vias = _path_layers(layers)
    temperature = measured_temperature(temperature)
    if frequency is not None:
        frequency = positive("frequency", frequency)
    grid = positive("grid", grid)
    if terminals is None:
        raise ValueError("terminals are missing")
    terminals = list(terminals)
    if len(terminals) != 2:
        raise ValueError(f"two terminals are needed, got {len(terminals)}")

    # drawn shapes and terminals
    regions = {name: _cell_region(cell, name) for name in metals + vias}
    labels = ("terminal a", "terminal b")
    ends = [_terminal_region(label, t, cell) for label, t in zip(labels, terminals)]
    for label, (layer, region) in zip(labels, ends):
        if layer not in metals:
            raise ValueError(f"{label} is on {layer}, which is not among the layers")
        if (region & regions[layer]).is_empty():
            raise ValueError(f"{label} is not on the {layer} conductor")
    if ends[0][0] == ends[1][0] and not (ends[0][1] & ends[1][1]).is_empty():
        raise ValueError("terminals a and b overlap")

    # cells of each metal
    dbu = cell.layout().dbu
    step = _step(grid, dbu, {metal: regions[metal] for metal in metals})
    raster = _grid(regions.values(), step)
    rows, columns = raster.shape
    if rows * columns > MAX_CELLS:
        raise ValueError(
            f"a grid of {step * dbu:g} um lays {rows} x {columns} cells over the conductor, more than "
            f"the {MAX_CELLS} the solve takes; use a coarser grid"
        )
    coverage = {metal: raster.coverage(regions[metal]) for metal in metals}
    network = _Network()
    for metal in metals:
        network.add_nodes(metal, coverage[metal] >= MIN_COVERAGE)
    if network.count > MAX_NODES:
        raise ValueError(
            f"a grid of {step * dbu:g} um puts {network.count} nodes on the conductor, more than "
            f"the {MAX_NODES} the solve takes; use a coarser grid"
        )
    kinds = metals + vias

    # links within each metal
    for metal in metals:
        sheet = sheet_resistance(metal, temperature) * skin_factor(metal, frequency, temperature)
        numbers = network.index[metal]
        for down, across in ((0, 1), (1, 0)):
            a, b = numbers[: rows - down, : columns - across], numbers[down:, across:]
            face = raster.face_coverage(regions[metal], down, across)
            linked = (a >= 0) & (b >= 0) & (face > 0.0)
            network.add_links(a[linked], b[linked], face[linked] / sheet, kinds.index(metal))

    # links through the vias
    cell_area = (raster.step * dbu) ** 2
    for via in vias:
        lower, upper = VIA_METALS[via]
        cut = raster.coverage(regions[via] & regions[lower] & regions[upper])
        a, b = network.index[lower], network.index[upper]
        linked = (cut > 0.0) & (a >= 0) & (b >= 0)
        per_cell = cut[linked] * cell_area / VIA_WIDTH[via] ** 2 / VIA_RESISTANCE[via]
        network.add_links(a[linked], b[linked], per_cell, kinds.index(via))
    first, second, conductance, owner = network.arrays()

    # terminal cells
    fixed = []
    for label, (layer, region) in zip(labels, ends):
        inside = raster.coverage(region & regions[layer])
        numbers = network.index[layer]
        chosen = (inside > 0.0) & (inside >= 0.5 * coverage[layer]) & (numbers >= 0)
        if not chosen.any():
            raise ValueError(
                f"{label} covers no grid cell of {layer} at a grid of {grid:g} um; use a finer grid"
            )
        fixed.append(np.unique(numbers[chosen]))
    if np.intersect1d(fixed[0], fixed[1]).size:
        raise ValueError(f"terminals a and b share grid cells at a grid of {grid:g} um; use a finer grid")

    # A fixed cell holds its potential out to its faces, not only at its
    # centre, so a metal link leaving a terminal spans half a cell.
    held = np.zeros(network.count, dtype=bool)
    held[np.concatenate(fixed)] = True
    leaving = (owner < len(metals)) & (held[first] != held[second])
    conductance = np.where(leaving, 2.0 * conductance, conductance)

    potential, current = _solve(network.count, first, second, conductance, fixed[0], fixed[1])

    # each layer's share of the dissipated power
    power = conductance * (potential[first] - potential[second]) ** 2
    shares = {}
    for position, kind in enumerate(kinds):
        part = float(power[owner == position].sum())
        if part > 0.0:
            shares[kind] = part / current**2

    return Extraction(
        resistance=1.0 / current,
        shares=shares,
        frequency=frequency,
        temperature=temperature,
        grid=raster.step * dbu,
        nodes=network.count,
    )
