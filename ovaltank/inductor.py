"""SPICE model and extracted netlist of the drawn spiral, vco10g_spiral.

The model, a subcircuit inductor3 with ports LA LC LB B, holds the series
inductance and resistance of each half and the coupling between the halves.
The total inductance is the current-sheet expression's (ovaltank.spiral), the
split between self and mutual inductance comes from a filament sum over the
drawn centrelines, and the resistance is extracted from the drawn metal at the
model frequency by ovaltank.resistance, with its skin correction.

The capacitance of the drawn metal is not in the model but in the spiral's
extracted netlist, beside one inductor3. signoff requires that netlist to hold
at least half of the wiring capacitance that Magic finds, as capacitors of its
own, and a model that held the same capacitance would count it twice in every
extracted simulation. Capacitance figures are those of ovaltank.kit, from the
nominal section of the kit's Magic extraction file, in aF/um^2 and aF/um.
"""

import math
from dataclasses import dataclass

import klayout.db as kdb
import numpy as np

from ovaltank.inputs import gds_layout, positive
from ovaltank.kit import (
    CAPACITANCE_SOURCE,
    LAYERS,
    MEASURED_TEMPERATURES,
    METAL_THICKNESS,
    OVERLAP,
    REFERENCE_TEMPERATURE,
    SIDEWALL,
    SUBSTRATE_CAPACITANCE,
)
from ovaltank.resistance import Terminal, extract_resistance

MU0 = 4e-7 * math.pi
MODEL_FREQUENCY = 10e9
MODEL_TEMPERATURES = (MEASURED_TEMPERATURES[0], REFERENCE_TEMPERATURE, MEASURED_TEMPERATURES[1])
SIDEWALL_REACH = 10.0

# TopMetal2 thickness for the filament sum's self term
FILAMENT_THICKNESS = METAL_THICKNESS["TopMetal2"]
FILAMENT_STEP = 1.0

LAYER_NUMBERS = {name: LAYERS[name] for name in ("TopMetal1", "TopMetal2", "TopVia2")}


def _region(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*LAYER_NUMBERS[name])
    if index is None:
        raise ValueError(f"{cell.name} has no {name}")
    region = kdb.Region(cell.begin_shapes_rec(index)).merged()
    if region.is_empty():
        raise ValueError(f"{cell.name} has no {name} shapes")
    return region


def check_spiral(cell, gds):
    """Fail unless the cell holds TopMetal2 and the ports LA and LB on TopMetal1, as the drawn spiral does."""
    layout = cell.layout()
    index = layout.find_layer(*LAYERS["TopMetal2"])
    if index is None or kdb.Region(cell.begin_shapes_rec(index)).is_empty():
        lack = "no TopMetal2"
    else:
        labels = set()
        for index in layout.layer_indexes():
            if layout.get_info(index).layer == LAYERS["TopMetal1"][0]:
                shapes = (found.shape() for found in cell.begin_shapes_rec(index).each())
                labels.update(shape.text_string for shape in shapes if shape.is_text())
        missing = [name for name in ("LA", "LB") if name not in labels]
        if not missing:
            return
        lack = f"no port {' or '.join(missing)} on TopMetal1"
    raise ValueError(f"no TopMetal2 spiral in {gds}: its top cell {cell.name} has {lack}")


def centrelines(spiral, port_offset):
    """Centreline polylines (um) of the two halves in the sense of the current, LA to LC and LC to LB.

    The drawn spiral runs from LA round the inner turn's left side, crosses to
    the outer turn's right side and ends at the centre tap at the bottom of the
    outer turn; the other half is its mirror image, run backwards.
    """
    if spiral.turns != 2:
        raise ValueError(f"the filament sum follows the two-turn spiral only, not {spiral.turns} turns")
    outer = spiral.outer_diameter / 2.0 - spiral.width / 2.0
    inner = outer - spiral.width - spiral.spacing
    run = (spiral.width + spiral.spacing) / 2.0
    tan = math.tan(math.pi / 8.0)
    t_inner, t_outer = inner * tan, outer * tan
    half = [(-port_offset, -inner), (-t_inner, -inner), (-inner, -t_inner), (-inner, t_inner), (-t_inner, inner),
            (-run, inner), (run, outer), (t_outer, outer), (outer, t_outer), (outer, -t_outer), (t_outer, -outer),
            (0.0, -outer)]
    first = np.array(half)
    second = (first * np.array([-1.0, 1.0]))[::-1]
    return first, second


def _segments(polyline, step):
    middles, vectors = [], []
    for start, end in zip(polyline[:-1], polyline[1:]):
        length = float(np.hypot(*(end - start)))
        count = max(1, math.ceil(length / step))
        for index in range(count):
            a = start + (end - start) * index / count
            b = start + (end - start) * (index + 1) / count
            middles.append((a + b) / 2.0)
            vectors.append(b - a)
    return np.array(middles), np.array(vectors)


def _neumann(first, second, distance_floor):
    """mu0/4pi sum of dl_i . dl_j / r_ij in H for polylines in um, r floored by the GMD."""
    (m1, v1), (m2, v2) = first, second
    distance = np.sqrt(((m1[:, None, :] - m2[None, :, :]) ** 2).sum(axis=2) + distance_floor**2)
    return 1e-7 * float(((v1 @ v2.T) / distance).sum()) * 1e-6


def coupling(spiral, port_offset, step=FILAMENT_STEP):
    """Coupling factor k = M / sqrt(L1 L2) between the halves, from a filament sum.

    The self term of a track takes the geometric mean distance of its cross
    section, 0.2235 (w + t), as the floor of the distance; the halves are
    taken as filaments on their centrelines.
    """
    first, second = (_segments(line, step) for line in centrelines(spiral, port_offset))
    floor = 0.2235 * (spiral.width + FILAMENT_THICKNESS)
    self_first = _neumann(first, first, floor)
    self_second = _neumann(second, second, floor)
    mutual = _neumann(first, second, 0.0)
    return mutual / math.sqrt(self_first * self_second)


def _facing(region, dbu):
    """Edge pairs of `region` that face each other within the sidewall reach."""
    return list(region.space_check(round(SIDEWALL_REACH / dbu)).each())


def substrate_capacitance(cell):
    """Drawn TopMetal2 and TopMetal1 to substrate in F.

    TopMetal1 under TopMetal2 is shielded and left out, and so is the fringe
    of TopMetal2 edges that face another TopMetal2 edge within the sidewall
    reach, since that field ends on the neighbouring turn.
    """
    dbu = cell.layout().dbu
    top = _region(cell, "TopMetal2")
    under = _region(cell, "TopMetal1") - top
    shielded = sum(pair.first.length() + pair.second.length() for pair in _facing(top, dbu))
    total = 0.0
    for name, region, hidden in (("TopMetal2", top, shielded), ("TopMetal1", under, 0)):
        area, perimeter = SUBSTRATE_CAPACITANCE[name]
        total += area * region.area() * dbu**2 + perimeter * max(0, region.perimeter() - hidden) * dbu
    return total * 1e-18


def winding_capacitance(cell):
    """Capacitance in F between windings: TopMetal2 over TopMetal1, and TopMetal2 sidewalls facing each other."""
    top = _region(cell, "TopMetal2")
    under = _region(cell, "TopMetal1")
    dbu = cell.layout().dbu
    vias = _region(cell, "TopVia2")
    overlap = (top & under).not_interacting(vias)
    total = OVERLAP["TopMetal2", "TopMetal1"] * overlap.area() * dbu**2
    a, b = SIDEWALL["TopMetal2"]
    for pair in _facing(top, dbu):
        length = min(pair.first.length(), pair.second.length()) * dbu
        total += a / (pair.distance() * dbu + b) * length
    return total * 1e-18


def quadratic_coefficients(temperatures, values):
    """tc1 and tc2 about 27 C through three (temperature, value) points."""
    delta = np.array(temperatures) - REFERENCE_TEMPERATURE
    ratio = np.array(values) / values[list(temperatures).index(REFERENCE_TEMPERATURE)] - 1.0
    matrix = np.stack([delta, delta**2], axis=1)
    (tc1, tc2), *_ = np.linalg.lstsq(matrix, ratio, rcond=None)
    return float(tc1), float(tc2)


@dataclass(frozen=True)
class SpiralModel:
    """Figures of the drawn spiral: H, ohm at 27 C, tc1 per K, tc2 per K^2, F."""

    inductance: float
    coupling: float
    resistance: float
    tc1: float
    tc2: float
    frequency: float
    substrate: float
    winding: float

    @property
    def half_inductance(self):
        return self.inductance / (2.0 * (1.0 + self.coupling))

    def q(self, frequency=None):
        frequency = self.frequency if frequency is None else positive("frequency", frequency)
        return 2.0 * math.pi * frequency * self.inductance / self.resistance


def read_spiral(gds):
    """The layout of the drawn spiral's GDS, which must hold one top cell."""
    layout = gds_layout(gds)
    if len(layout.top_cells()) != 1:
        raise ValueError(f"{gds} must hold one top cell")
    return layout


def characterise(spiral, gds, frequency=MODEL_FREQUENCY):
    """The spiral's model figures from its closed-form inductance and its drawn GDS."""
    frequency = positive("frequency", frequency)
    # the cell lives only as long as its layout, so the layout is held here
    layout = read_spiral(gds)
    cell = layout.top_cell()
    check_spiral(cell, gds)
    ports = (Terminal("TopMetal1", label="LA"), Terminal("TopMetal1", label="LB"))
    extraction = extract_resistance(cell, ["TopMetal2", "TopVia2", "TopMetal1"], ports, frequency)
    resistances = [extraction.resistance_at(frequency, temperature) for temperature in MODEL_TEMPERATURES]
    tc1, tc2 = quadratic_coefficients(MODEL_TEMPERATURES, resistances)
    port_offset = spiral.spacing + spiral.width
    return SpiralModel(
        inductance=spiral.inductance,
        coupling=coupling(spiral, port_offset),
        resistance=resistances[MODEL_TEMPERATURES.index(REFERENCE_TEMPERATURE)],
        tc1=tc1,
        tc2=tc2,
        frequency=frequency,
        substrate=substrate_capacitance(cell),
        winding=winding_capacitance(cell),
    )


def model_text(spiral, model, source):
    half = model.resistance / 2.0
    return "\n".join([
        f"* inductor3 of vco10g_spiral, generated by ovaltank.inductor from {source}; do not edit",
        f"* w {spiral.width:g} um, s {spiral.spacing:g} um, d {spiral.inner_diameter:g} um, {spiral.turns} turns",
        f"* L {model.inductance * 1e12:.2f} pH (current-sheet expression), k {model.coupling:.4f} (filament sum)",
        f"* R {model.resistance:.4f} ohm at {model.frequency / 1e9:g} GHz and 27 C, Q {model.q():.2f}",
        "* The sizes are those of the drawn spiral; the model does not scale with w, s, d or nr_r.",
        f".subckt inductor3 LA LC LB B w={spiral.width:g}u s={spiral.spacing:g}u d={spiral.inner_diameter:g}u "
        f"nr_r={spiral.turns}",
        f"L1 LA first {model.half_inductance:.6e}",
        f"R1 first LC {half:.6e} tc1={model.tc1:.6e} tc2={model.tc2:.6e}",
        f"L2 LC second {model.half_inductance:.6e}",
        f"R2 second LB {half:.6e} tc1={model.tc1:.6e} tc2={model.tc2:.6e}",
        f"K1 L1 L2 {model.coupling:.6f}",
        ".ends inductor3",
        "",
    ])


def extracted_text(spiral, model, source):
    """The cell's own extraction: one inductor3, the metal to substrate and the windings' capacitance.

    The substrate capacitance is split as a pi section per half (a quarter at
    LA and at LB, a half at LC). The windings' capacitance lies between points
    that differ by about half of LA - LB in differential drive, so it is
    carried as a quarter of its value between LA and LB.
    """
    return "\n".join([
        f"* vco10g_spiral, extracted by ovaltank.inductor from {source}",
        ".subckt vco10g_spiral LA LB LC VSS",
        f"XL1 LA LC LB VSS inductor3 w={spiral.width:g}u s={spiral.spacing:g}u d={spiral.inner_diameter:g}u "
        f"nr_r={spiral.turns}",
        f"C1 LA VSS {model.substrate / 4.0:.6e}",
        f"C2 LC VSS {model.substrate / 2.0:.6e}",
        f"C3 LB VSS {model.substrate / 4.0:.6e}",
        f"C4 LA LB {model.winding / 4.0:.6e}",
        ".ends vco10g_spiral",
        "",
    ])
