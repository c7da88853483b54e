"""`ovaltank size`: the core's sizes from the extracted unit-cell table, the spiral expression and the tail table.

Capacitances are differential in fF, loss conductances differential in uS, frequencies in GHz, currents in mA,
voltages in V and resistances in ohm, unless a name says otherwise. The plan's Sizing and Operating point sections
in ../shared/architecture.md give the rules; doc/sizing.rst states the model and its results.
"""

import math
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from ovaltank import characterise, inductor, tank
from ovaltank import running as running_bench
from ovaltank.inputs import text as file_text
from ovaltank.kit import (
    CORNER_FACTORS,
    DEVICE_VOLTAGE_LIMIT,
    METAL_TEMPERATURE_COEFFICIENTS,
    REFERENCE_TEMPERATURE,
    SHEET_RESISTANCE,
)
from ovaltank.layout import sizes as drawn_sizes
from ovaltank.layout.spiral import plan as plan_spiral
from ovaltank.layout.spiral import spiral as draw_spiral
from ovaltank.layout.tech import um
from ovaltank.spiral import Spiral
from ovaltank.tail import TRIM_SUFFIX, TRIM_SUPPLY, TRIM_TEMPERATURE
from ovaltank.tail import read_table as read_tail_table

CORNERS = ("tt", "slow_hot", "fast_cold")
BITS_COARSE = 4
BITS_FINE = 5
CODES = range(16)
FINE_TOP = 2**BITS_FINE - 1
FINE_MIDDLE = 2 ** (BITS_FINE - 1)
TUNING = (-0.6, 0.6)
BOLTZMANN = 1.380649e-23

# the families of drawn cells, each at two sizes, and the figure of the `drawn` column that places a size
FAMILIES = {
    "pair": ("vco10g_pair", "vco10g_pair_second", "width_um"),
    "coarse_unit": ("vco10g_coarse_unit", "vco10g_coarse_unit_second", "mim_um2"),
    "coarse": ("vco10g_coarse", "vco10g_coarse_second", "mim_um2"),
    "fine": ("vco10g_fine", "vco10g_fine_second", "cap_um2"),
    "varactor": ("vco10g_varactor", "vco10g_varactor_second", "a_width_um"),
}

# each open choice: the design section and key it sets, and whether it is a whole number
CHOICES = {
    "pair_finger_width_um": ("pair", "finger_width", False),
    "coarse_mim_um": ("coarse_unit", "mim_width", False),
    "fine_cap_width_um": ("fine_unit", "cap_width", False),
    "varactor_fingers": ("varactor", "a_fingers", True),
    "spiral_turns": ("spiral", "turns", True),
    "spiral_width_um": ("spiral", "width", False),
    "spiral_spacing_um": ("spiral", "spacing", False),
    "spiral_outer_diameter_um": ("spiral", "outer_diameter", False),
    "tail_resistor_length_um": ("tail", "resistor_length", False),
    "trim_current_ma": ("tail", "trim_current_ma", False),
}
INTERPOLATED = {"pair": "pair", "coarse_unit": "coarse", "fine_unit": "fine", "varactor": "varactor"}

@dataclass(frozen=True)
class Bound:
    """The valid values of a key of design/sizing.toml: above or at least `low`, below or at most `high`."""

    low: float | None = None
    high: float | None = None
    low_open: bool = False
    high_open: bool = False
    whole: bool = False

    def check(self, value, where):
        value = _number(value, where, self.whole)
        below = self.low is not None and (value <= self.low if self.low_open else value < self.low)
        above = self.high is not None and (value >= self.high if self.high_open else value > self.high)
        if below or above:
            parts = []
            if self.low is not None:
                parts.append(f"{'above' if self.low_open else 'at least'} {self.low:g}")
            if self.high is not None:
                parts.append(f"{'below' if self.high_open else 'at most'} {self.high:g}")
            raise SizingError(f"{where} is {value:g}, where it must be {' and '.join(parts)}")
        return value


POSITIVE = Bound(0.0, low_open=True)
NOT_NEGATIVE = Bound(0.0)
PERCENT = Bound(0.0, 100.0, high_open=True)

TARGET_KEYS = {
    "coverage": {"low_ghz": POSITIVE, "high_ghz": POSITIVE, "margin_pct": PERCENT},
    "overlap": {"coarse_pct": Bound(0.0, 100.0, low_open=True, high_open=True), "margin_pct": PERCENT},
    "gain": {"max_mhz_per_v": POSITIVE, "margin_pct": PERCENT},
    "current": {"core_ma": POSITIVE, "running_ma": POSITIVE, "headroom_codes": Bound(0, 14, whole=True)},
    "startup": {"max_ns": POSITIVE, "margin_pct": PERCENT, "kick_fc": POSITIVE, "ramp_ns": NOT_NEGATIVE},
    "voltage": {"max_v": Bound(0.0, DEVICE_VOLTAGE_LIMIT, low_open=True), "vtunen_max_v": NOT_NEGATIVE,
                "fine_low_v": NOT_NEGATIVE},
    "tank": {"load_ff_per_side": NOT_NEGATIVE, "feed_ff": NOT_NEGATIVE, "noise_factor": Bound(1.0),
             "offset_mhz": POSITIVE, "carrier_ghz": POSITIVE},
    "faults": {"metal1_length_um": POSITIVE, "metal1_width_um": POSITIVE, "faulted_loop_gain": POSITIVE,
               "phase_noise_dbc": Bound(high=0.0, high_open=True)},
}
# every value of a range: the design's lengths and the trim current are positive, the counts at least 1
CHOICE_BOUNDS = {key: Bound(1, whole=True) if whole else POSITIVE for key, (_, _, whole) in CHOICES.items()}
# keys that must not pass another key of the file
ORDERED = (("coverage.low_ghz", "coverage.high_ghz"), ("current.running_ma", "current.core_ma"),
           ("voltage.fine_low_v", "voltage.max_v"))

FEED_GROUPS = ("inductor", "pair", "coarse", "fine", "varactor")


class SizingError(ValueError):
    pass


# inputs

def _number(value, where, whole=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where} is not a number: {value!r}")
    if whole and not float(value).is_integer():
        raise SizingError(f"{where} is not a whole number: {value!r}")
    return int(value) if whole else float(value)


def _toml(path, what):
    try:
        return tomllib.loads(file_text(path, SizingError))
    except OSError:
        raise SizingError(f"no {what} at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


def _section(document, name, path):
    if name not in document:
        raise SizingError(f"{path}: no [{name}]")
    if not isinstance(document[name], dict):
        raise SizingError(f"{path}: {name} is not a section")
    return document[name]


@dataclass(frozen=True)
class Targets:
    values: dict
    feeds: dict
    ranges: dict
    path: str

    def __getitem__(self, key):
        section, name = key.split(".")
        return self.values[section][name]


def read_targets(path):
    """design/sizing.toml, checked whole: every key, every feed and every range."""
    document = _toml(path, "sizing file")
    values = {}
    for section, keys in TARGET_KEYS.items():
        found = _section(document, section, path)
        values[section] = {}
        for key, bound in keys.items():
            if key not in found:
                raise SizingError(f"{path}: [{section}] {key} is missing")
            values[section][key] = bound.check(found[key], f"{path}: [{section}] {key}")
    for lower, upper in ORDERED:
        (low_section, low_key), (high_section, high_key) = lower.split("."), upper.split(".")
        if values[low_section][low_key] > values[high_section][high_key]:
            raise SizingError(f"{path}: [{low_section}] {low_key} is above [{high_section}] {high_key}")
    feeds_section = _section(_section(document, "tank", path), "feeds", path)
    feeds = {}
    for group in FEED_GROUPS:
        if group not in feeds_section:
            raise SizingError(f"{path}: [tank.feeds] {group} is missing")
        try:
            feeds[group] = tank._feed(f"{path}: [tank.feeds] {group}", feeds_section[group])
        except ValueError as error:
            raise SizingError(str(error)) from None
    ranges_section = _section(document, "ranges", path)
    ranges = {}
    for key, (_, _, whole) in CHOICES.items():
        if key not in ranges_section:
            raise SizingError(f"{path}: [ranges] {key} is missing")
        ranges[key] = _range(ranges_section[key], f"{path}: [ranges] {key}", whole)
        for value in ranges[key]:
            CHOICE_BOUNDS[key].check(value, f"{path}: [ranges] {key} value")
    unknown = sorted(set(ranges_section) - set(CHOICES))
    if unknown:
        raise SizingError(f"{path}: [ranges] has unknown keys {', '.join(unknown)}")
    return Targets(values, feeds, ranges, str(path))


def _range(value, where, whole):
    """[first, last, step] as the values it holds, in rising order."""
    if not isinstance(value, list) or len(value) != 3:
        raise SizingError(f"{where} must be [first, last, step], not {value!r}")
    first, last, step = (_number(item, where, whole) for item in value)
    if last < first:
        raise SizingError(f"{where}: last {last:g} is below first {first:g}")
    if step <= 0 and last != first:
        raise SizingError(f"{where}: step must be positive, not {step:g}")
    if last == first:
        return (first,)
    count = round((last - first) / step)
    if not math.isclose(first + count * step, last, rel_tol=0, abs_tol=1e-9):
        raise SizingError(f"{where}: {last:g} is not a whole number of steps of {step:g} from {first:g}")
    return tuple(int(first + index * step) if whole else round(first + index * step, 6) for index in range(count + 1))


@dataclass(frozen=True)
class Drawn:
    """The first sizes of every cell and the second sizes of the scalable ones, from design/drawn.toml."""

    first: dict
    second: dict
    trim_current_ma: float
    path: str


def read_drawn(path):
    """The drawn sizes as ovaltank.layout.sizes reads them, with the keys each second size replaces."""
    try:
        sizes = drawn_sizes.read(path)
    except ValueError as error:
        raise SizingError(str(error)) from None
    first = {name: values for name, values in sizes.items() if not name.startswith("second.")}
    overrides = {}
    for section in INTERPOLATED:
        second = sizes.get(f"second.{section}")
        if second is None:
            raise SizingError(f"{path}: no [second.{section}]; the table needs two drawn sizes of it")
        overrides[section] = {key: value for key, value in second.items() if value != first[section][key]}
    if "trim_current_ma" not in first["tail"]:
        raise SizingError(f"{path}: [tail] trim_current_ma is missing")
    return Drawn(first, overrides, first["tail"]["trim_current_ma"], str(path))


def measure(family, values):
    """The `drawn` figure of the unit-cell table that a section's sizes give."""
    if family == "pair":
        return values["finger_width"] * values["fingers"]
    if family in ("coarse_unit", "coarse"):
        return values["mim_width"] * values["mim_length"]
    if family == "fine":
        return values["cap_width"] * values["cap_length"]
    if family == "varactor":
        return values["a_finger_width"] * values["a_fingers"]
    raise SizingError(f"no measure for {family}")


def snap(value):
    """A length on the 5 nm drawing grid, in um."""
    return round(round(value / 0.005) * 0.005, 3)


def section_at(drawn, section, key, value):
    """The sizes of a section with `key` at `value` and every other key of the second size moved in step.

    The second size differs from the first in the keys of [second.SECTION]; a value of `key` between its two
    drawn values sets the fraction of the way from the first size to the second, and each other key of the
    second size moves the same fraction, counts rounded and lengths snapped to the grid.
    """
    first = dict(drawn.first[section])
    second = drawn.second[section]
    if key not in second:
        raise SizingError(f"{drawn.path}: [second.{section}] does not set {key}, so the table holds one size of it")
    low, high = sorted((first[key], second[key]))
    if not low - 1e-9 <= value <= high + 1e-9:
        raise SizingError(f"{section} {key} = {value:g} lies outside the drawn sizes {low:g} to {high:g}; "
                          f"the sizing interpolates between drawn cells and does not extrapolate")
    fraction = (value - first[key]) / (second[key] - first[key])
    for name, other in second.items():
        moved = first[name] + fraction * (other - first[name])
        first[name] = round(moved) if isinstance(first[name], int) else snap(moved)
    first[key] = value
    return first


# the unit-cell table

@dataclass(frozen=True)
class Point:
    capacitance: float
    loss: float

    def __add__(self, other):
        return Point(self.capacitance + other.capacitance, self.loss + other.loss)

    def __sub__(self, other):
        return Point(self.capacitance - other.capacitance, self.loss - other.loss)

    def scaled(self, factor):
        return Point(self.capacitance * factor, self.loss * factor)


def between(x, low, high, value_low, value_high):
    if math.isclose(low, high):
        raise SizingError(f"two drawn sizes at one point {low:g}; the table cannot be interpolated")
    fraction = (x - low) / (high - low)
    return value_low + (value_high - value_low) * fraction


class Table:
    """The extracted and schematic entries of design/unit_cells.csv, looked up by cell, corner and state."""

    def __init__(self, rows, path="design/unit_cells.csv"):
        self.path = str(path)
        self.entries = {}
        self.sizes = {}
        self.parsed = {}
        self.rows = {}
        for row in rows:
            key = (row["cell"], row["view"], row["corner"], row["state"])
            self.entries.setdefault(key, []).append((float(row["frequency_ghz"]), Point(
                float(row["c_diff_ff"]),
                2 * math.pi * float(row["frequency_ghz"]) * float(row["c_diff_ff"]) / float(row["q"]))))
            self.rows.setdefault(key, []).append(row)
            drawn = row.get("drawn")
            if drawn is not None:
                known = self.sizes.setdefault(row["cell"], drawn)
                if known != drawn:
                    raise SizingError(f"{self.path}: {row['cell']} is drawn at {known} in one row and {drawn} "
                                      f"in another")
        for points in self.entries.values():
            points.sort(key=lambda point: point[0])

    @classmethod
    def read(cls, path):
        try:
            return cls(characterise.read_table(path), path)
        except characterise.CharacteriseError as error:
            raise SizingError(str(error)) from None

    def point(self, cell, corner, state, frequency, view="extracted"):
        """C and loss at a frequency, linear between the table's frequencies and held beyond them."""
        points = self.entries.get((cell, view, corner, state))
        if not points:
            raise SizingError(f"{self.path}: no {view} entry for {cell} {state} at {corner}")
        if frequency <= points[0][0]:
            return self._at(points[0][1], points[0][0], frequency)
        for (f0, p0), (f1, p1) in zip(points, points[1:]):
            if frequency <= f1:
                fraction = (frequency - f0) / (f1 - f0)
                value = Point(p0.capacitance + fraction * (p1.capacitance - p0.capacitance),
                              p0.loss / f0 + fraction * (p1.loss / f1 - p0.loss / f0))
                return Point(value.capacitance, value.loss * frequency)
        return self._at(points[-1][1], points[-1][0], frequency)

    @staticmethod
    def _at(point, at, frequency):
        # a fixed Q beyond the table's frequencies: the loss goes with w C
        return Point(point.capacitance, point.loss * frequency / at)

    def size(self, cell, name):
        key = (cell, name)
        if key not in self.parsed:
            self.parsed[key] = self._size(cell, name)
        return self.parsed[key]

    def _size(self, cell, name):
        if cell not in self.sizes:
            raise SizingError(f"{self.path}: no rows for {cell}")
        if name not in self.sizes[cell]:
            raise SizingError(f"{self.path}: {cell} is drawn without {name}")
        return float(self.sizes[cell][name])

    def row(self, cell, corner, state, view="extracted"):
        rows = self.rows.get((cell, view, corner, state))
        if not rows or len(rows) != 1:
            raise SizingError(f"{self.path}: {'no' if not rows else 'more than one'} {view} row for {cell} "
                              f"{state} at {corner}")
        return rows[0]

    def family(self, name, corner, state, x, frequency, view="extracted"):
        """A cell of a family at drawn figure x, linear between its two drawn sizes."""
        first, second, figure = FAMILIES[name]
        x1, x2 = self.size(first, figure), self.size(second, figure)
        low, high = min(x1, x2), max(x1, x2)
        if not low * (1 - 1e-9) <= x <= high * (1 + 1e-9):
            raise SizingError(f"{name} at {figure} {x:g} lies outside its drawn sizes {low:g} to {high:g}")
        p1 = self.point(first, corner, state, frequency, view)
        p2 = self.point(second, corner, state, frequency, view)
        return Point(between(x, x1, x2, p1.capacitance, p2.capacitance), between(x, x1, x2, p1.loss, p2.loss))

    def family_extrapolated(self, name, corner, state, x, frequency, view="extracted"):
        """The same line beyond the drawn sizes; only the faults' estimates take it, and say so."""
        first, second, figure = FAMILIES[name]
        x1, x2 = self.size(first, figure), self.size(second, figure)
        p1 = self.point(first, corner, state, frequency, view)
        p2 = self.point(second, corner, state, frequency, view)
        return Point(between(x, x1, x2, p1.capacitance, p2.capacitance),
                     max(between(x, x1, x2, p1.loss, p2.loss), 0.0))


# the spiral

@dataclass(frozen=True)
class SpiralModel:
    """The drawn spiral's EM figures, which scale a candidate spiral's closed-form L and its resistance."""

    em_ratio: float
    resistance: tuple
    reference: Spiral
    capacitance_ff: float
    lead_length: float
    path: str
    drawn: dict = field(default_factory=dict, compare=False)

    def resistance_at(self, spiral, frequency, temperature):
        """Series resistance in ohm: the EM solve's, by the candidate's squares, at the metal's temperature."""
        points = self.resistance
        if frequency <= points[0][0]:
            value = points[0][1] * math.sqrt(frequency / points[0][0])
        elif frequency >= points[-1][0]:
            value = points[-1][1] * math.sqrt(frequency / points[-1][0])
        else:
            for (f0, r0), (f1, r1) in zip(points, points[1:]):
                if frequency <= f1:
                    value = r0 + (r1 - r0) * (frequency - f0) / (f1 - f0)
                    break
        squares = (spiral.track_length / spiral.width) / (self.reference.track_length / self.reference.width)
        return value * squares * metal_factor(temperature, "TopMetal2")

    def capacitance(self, spiral, exact=True):
        """Differential capacitance in fF of the drawn metal: drawn in memory, or for the screen scaled by area."""
        if not exact:
            return self.capacitance_ff * spiral.metal_area / self.reference.metal_area
        if spiral not in self.drawn:
            self.drawn[spiral] = spiral_capacitance(spiral, self.lead_length)
        return self.drawn[spiral]


def spiral_sizes(spiral, lead_length):
    """The [spiral] section of a candidate in database units, as the layout takes it."""
    return {"turns": spiral.turns, "width": um(spiral.width), "spacing": um(spiral.spacing),
            "outer_diameter": um(spiral.outer_diameter), "lead_length": um(lead_length)}


def spiral_capacitance(spiral, lead_length):
    """The metal's differential capacitance in fF, as vco10g_spiral's own extracted netlist places it.

    That netlist puts a quarter of the substrate capacitance at LA and at LB and a quarter of the windings'
    between them; with LC at AC ground, LA to LB sees substrate/8 + windings/4.
    """
    try:
        layout = draw_spiral(spiral_sizes(spiral, lead_length))
    except ValueError as error:
        raise SizingError(f"spiral {spiral}: {error}") from None
    cell = layout.top_cell()
    return (inductor.substrate_capacitance(cell) / 8 + inductor.winding_capacitance(cell) / 4) * 1e15


def read_spiral_em(path, drawn):
    """The EM table's finest mesh: L over the closed form at 10 GHz, and R at each frequency."""
    try:
        lines = [(number, line) for number, line in enumerate(file_text(path, SizingError).splitlines(), start=1)
                 if line and not line.startswith("#")]
    except OSError:
        raise SizingError(f"no spiral EM table at {path}") from None
    if not lines:
        raise SizingError(f"{path}: no header")
    header = lines[0][1].split(",")
    needed = ("frequency_ghz", "mesh_um", "inductance_ph", "resistance_ohm")
    missing = [name for name in needed if name not in header]
    if missing:
        raise SizingError(f"{path}:{lines[0][0]}: no column {', '.join(missing)}")
    rows = []
    for number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(header):
            raise SizingError(f"{path}:{number}: {len(fields)} fields, not {len(header)}")
        values = dict(zip(header, fields))
        rows.append({name: _number(_float(values[name], f"{path}:{number}: {name}"), f"{path}:{number}: {name}")
                     for name in needed})
    if not rows:
        raise SizingError(f"{path}: no rows")
    finest = min(row["mesh_um"] for row in rows)
    kept = sorted((row for row in rows if row["mesh_um"] == finest), key=lambda row: row["frequency_ghz"])
    at_ten = [row for row in kept if math.isclose(row["frequency_ghz"], 10.0)]
    if not at_ten:
        raise SizingError(f"{path}: no row at 10 GHz at the finest mesh of {finest:g} um")
    reference = drawn_sizes.spiral(drawn.first["spiral"], drawn.path)
    for row in kept:
        if row["inductance_ph"] <= 0 or row["resistance_ohm"] <= 0:
            raise SizingError(f"{path}: L and R must be positive at {row['frequency_ghz']:g} GHz")
    ratio = at_ten[0]["inductance_ph"] * 1e-12 / reference.inductance
    resistance = tuple((row["frequency_ghz"], row["resistance_ohm"]) for row in kept)
    lead = drawn.first["spiral"]["lead_length"]
    return SpiralModel(ratio, resistance, reference, spiral_capacitance(reference, lead), lead, str(path))


def _float(text, where):
    try:
        return float(text)
    except ValueError:
        raise SizingError(f"{where} is not a number: {text!r}") from None


def metal_factor(temperature, layer=None):
    """A metal's resistance at temperature over its resistance at 27 C; the largest coefficient without a layer."""
    if layer is None:
        tc1 = max(tc for tc, _ in METAL_TEMPERATURE_COEFFICIENTS.values())
    else:
        tc1 = METAL_TEMPERATURE_COEFFICIENTS[layer][0]
    return 1 + tc1 * (temperature - REFERENCE_TEMPERATURE)


# corners

@dataclass(frozen=True)
class Conditions:
    """Where the tank runs: the corner's process, capacitor and resistor factors, temperature and supply."""

    corner: str
    tail_corner: str
    cap: str
    res: str
    temperature: float
    vdd: float


def conditions(limits):
    try:
        found = characterise.corners(limits)
    except characterise.CharacteriseError as error:
        raise SizingError(str(error)) from None
    result = {}
    for corner in found:
        cap, res = corner.cap.removeprefix("cap_"), corner.res.removeprefix("res_")
        result[corner.name] = Conditions(corner.name, corner.name, cap, res, corner.temp, corner.vdd)
    return result


def trim_conditions(corner):
    return replace(corner, tail_corner=corner.corner + TRIM_SUFFIX, temperature=TRIM_TEMPERATURE, vdd=TRIM_SUPPLY)


# the design and its tank

@dataclass(frozen=True)
class Capacitors:
    """What sets the tank: the drawn figures of the scalable cells and the spiral."""

    pair_width: float
    coarse_mim: float
    fine_cap: float
    varactor_width: float
    spiral: Spiral
    extrapolate_pair: bool = False


@dataclass(frozen=True)
class Design:
    choice: dict
    sections: dict
    capacitors: Capacitors
    trim_current_ma: tuple

    def trim_current(self, band):
        return self.trim_current_ma[0] if len(self.trim_current_ma) == 1 else self.trim_current_ma[band]


def design_of(drawn, choice, trim_current_ma=None):
    """The sections of design/vco10g.toml and the tank's figures for one choice of the open ranges."""
    sections = {name: dict(values) for name, values in drawn.first.items()}
    for key, (section, name, _) in CHOICES.items():
        if key not in choice or section == "spiral" or key == "trim_current_ma":
            continue
        if section in INTERPOLATED:
            sections[section] = section_at(drawn, section, name, choice[key])
        elif not math.isclose(choice[key], drawn.first[section][name]):
            raise SizingError(f"[ranges] {key} = {choice[key]:g} is not the drawn {drawn.first[section][name]:g}; "
                              f"the table holds one drawn {section} only")
    sections["coarse_unit"]["mim_length"] = sections["coarse_unit"]["mim_width"]
    for name in ("turns", "width", "spacing", "outer_diameter"):
        key = f"spiral_{name}" if name == "turns" else f"spiral_{name}_um"
        sections["spiral"][name] = choice[key]
    try:
        spiral = Spiral(**{name: sections["spiral"][name] for name in ("turns", "width", "spacing", "outer_diameter")})
    except ValueError as error:
        raise SizingError(f"spiral: {error}") from None
    capacitors = Capacitors(measure("pair", sections["pair"]), measure("coarse", sections["coarse_unit"]),
                            measure("fine", sections["fine_unit"]), measure("varactor", sections["varactor"]), spiral)
    trim = trim_current_ma if trim_current_ma is not None else (choice["trim_current_ma"],)
    return Design(dict(choice), sections, capacitors, tuple(trim))


@dataclass(frozen=True)
class TankPoint:
    frequency: float
    capacitance: float
    inductance: float
    q: float
    q_printed: float
    resistance: float
    groups: dict


@dataclass(frozen=True)
class Running:
    """The pair's running state at one corner, from the table's running rows."""

    width: float
    code: int
    static: float
    gm: float
    slope: float
    rectified: float
    efficiency: float
    increment: float
    drain_low: float
    amplitude: float


class Model:
    def __init__(self, table, tail, drawn, targets, spiral_model, corners):
        self.table = table
        self.tail = tail
        self.drawn = drawn
        self.targets = targets
        self.spiral_model = spiral_model
        self.corners = corners
        self.cache = {}
        self.running = {name: self._running(name) for name in corners}
        states = [row_state for (cell, view, _, row_state) in table.entries
                  if cell == FAMILIES["varactor"][0] and view == "extracted"]
        self.tuning_states = sorted({characterise.tuning_of(state): state for state in states}.items())
        if len(self.tuning_states) < 2:
            raise SizingError(f"{table.path}: no varactor curve")

    # cells

    def cell(self, family, corner, state, x, frequency, temperature, extrapolate=False):
        """A family's C, with its wiring's loss (extracted over schematic) moved to the metal's temperature."""
        key = ("cell", family, corner, state, x, frequency, temperature, extrapolate)
        if key not in self.cache:
            self.cache[key] = self._cell(family, corner, state, x, frequency, temperature, extrapolate)
        return self.cache[key]

    def _cell(self, family, corner, state, x, frequency, temperature, extrapolate):
        look = self.table.family_extrapolated if extrapolate else self.table.family
        extracted = look(family, corner, state, x, frequency)
        schematic = look(family, corner, state, x, frequency, view="schematic")
        wiring = max(extracted.loss - schematic.loss, 0.0)
        return Point(extracted.capacitance, schematic.loss + wiring * metal_factor(temperature))

    def drawn_cell(self, cell, corner, state, frequency, temperature):
        extracted = self.table.point(cell, corner, state, frequency)
        schematic = self.table.point(cell, corner, state, frequency, view="schematic")
        wiring = max(extracted.loss - schematic.loss, 0.0)
        return Point(extracted.capacitance, schematic.loss + wiring * metal_factor(temperature))

    def coarse_terms(self, corner, frequency, temperature):
        """The bank's wiring beyond its units, fitted per unit and per um of row from the two drawn banks."""
        key = ("coarse_terms", corner, frequency, temperature)
        if key not in self.cache:
            self.cache[key] = self._coarse_terms(corner, frequency, temperature)
        return self.cache[key]

    def _coarse_terms(self, corner, frequency, temperature):
        first, second, figure = FAMILIES["coarse"]
        extras, rows, sizes = [], [], []
        for cell in (first, second):
            x = self.table.size(cell, figure)
            clear = self.drawn_cell(cell, corner, "clear", frequency, temperature)
            unit = self.cell("coarse_unit", corner, "off", x, frequency, temperature)
            extras.append(clear - unit.scaled(15))
            rows.append(self.table.size(cell, "row_um"))
            sizes.append(x)
        if math.isclose(rows[0], rows[1], rel_tol=0.02):
            raise SizingError(f"the two drawn coarse banks have rows of {rows[0]:g} and {rows[1]:g} um, too close "
                              f"to part the wiring per unit from the wiring per um of row")
        per_row = (extras[0] - extras[1]).scaled(1 / (rows[0] - rows[1]))
        per_unit = (extras[0] - per_row.scaled(rows[0])).scaled(1 / 15)
        return per_unit, per_row, sizes, rows

    def coarse(self, mim, corner, code, frequency, temperature):
        per_unit, per_row, sizes, rows = self.coarse_terms(corner, frequency, temperature)
        row = between(mim, sizes[0], sizes[1], rows[0], rows[1])
        value = self.cell("coarse_unit", corner, "off", mim, frequency, temperature).scaled(15)
        value = value + per_unit.scaled(15) + per_row.scaled(row)
        for bit in range(BITS_COARSE):
            if code >> bit & 1:
                value = value + self.coarse_step(mim, corner, bit, frequency, temperature)
        return value

    def coarse_step(self, mim, corner, bit, frequency, temperature):
        first, second, figure = FAMILIES["coarse"]
        steps = [self.drawn_cell(cell, corner, f"bit{bit}", frequency, temperature)
                 - self.drawn_cell(cell, corner, "clear", frequency, temperature) for cell in (first, second)]
        x1, x2 = self.table.size(first, figure), self.table.size(second, figure)
        return Point(between(mim, x1, x2, steps[0].capacitance, steps[1].capacitance),
                     between(mim, x1, x2, steps[0].loss, steps[1].loss))

    def fine(self, cap, corner, code, frequency, temperature):
        clear = self.cell("fine", corner, "clear", cap, frequency, temperature)
        full = self.cell("fine", corner, "all", cap, frequency, temperature)
        return clear + (full - clear).scaled(code / FINE_TOP)

    def fine_step(self, cap, corner, frequency, temperature):
        """The largest step between neighbouring fine codes: the LSB or the mean step, whichever is larger."""
        clear = self.cell("fine", corner, "clear", cap, frequency, temperature)
        lsb = self.cell("fine", corner, "lsb", cap, frequency, temperature)
        full = self.cell("fine", corner, "all", cap, frequency, temperature)
        return max(lsb.capacitance - clear.capacitance, (full.capacitance - clear.capacitance) / FINE_TOP)

    def varactor_curve(self, width, corner, frequency, temperature):
        key = ("varactor_curve", width, corner, frequency, temperature)
        if key not in self.cache:
            self.cache[key] = self._varactor_curve(width, corner, frequency, temperature)
        return self.cache[key]

    def _varactor_curve(self, width, corner, frequency, temperature):
        return [(tuning, self.cell("varactor", corner, state, width, frequency, temperature))
                for tuning, state in self.tuning_states]

    def varactor(self, width, corner, tuning, amplitude, frequency, temperature):
        """The first-harmonic capacitance over one cycle of the differential swing `amplitude`.

        A rise of a tank node by v moves bank A as a fall of VTUNEP by v would, that is VTUNEP - VTUNEN by -2v; a
        differential peak A therefore sweeps the curve over tuning - A cos(theta). The charge's fundamental over
        the voltage's gives C weighted by sin^2(theta) over the cycle. Bank B's swing is its coupling ratio times
        this, taken here as the whole.
        """
        curve = self.varactor_curve(width, corner, frequency, temperature)
        if amplitude <= 0:
            return _on_curve(curve, tuning)
        steps = 48
        total = Point(0.0, 0.0)
        for step in range(steps):
            theta = 2 * math.pi * (step + 0.5) / steps
            total = total + _on_curve(curve, tuning - amplitude * math.cos(theta)).scaled(math.sin(theta) ** 2)
        return total.scaled(2 / steps)

    def pair(self, capacitors, corner, frequency, temperature):
        running = self.running[corner]
        tail_off = self.cell("pair", corner, "tail_off", capacitors.pair_width, frequency, temperature,
                             capacitors.extrapolate_pair)
        return Point(tail_off.capacitance + running.increment * capacitors.pair_width, tail_off.loss)

    # the tank

    def inductance(self, spiral, kind):
        return spiral.inductance * (self.spiral_model.em_ratio if kind == "em" else 1.0)

    def tank(self, capacitors, condition, code, fine, tuning, amplitude, kind="closed_form", temperature=None,
             feeds=None):
        temperature = condition.temperature if temperature is None else temperature
        key = (capacitors, condition, code, fine, round(tuning, 4), round(amplitude, 2), kind, temperature,
               None if feeds is None else tuple(sorted((group, tuple(sorted(feed.items())))
                                                       for group, feed in feeds.items())))
        if key not in self.cache:
            self.cache[key] = self._tank(capacitors, condition, code, fine, tuning, round(amplitude, 2), kind,
                                         temperature, feeds or self.targets.feeds)
        return self.cache[key]

    def groups(self, capacitors, corner, code, fine, tuning, amplitude, temperature, frequency):
        """The capacitor groups at a frequency, linear between their values at the table's frequencies.

        Every lookup of the table is linear in C and in loss over frequency between the table's frequencies,
        so the groups are worked out there once and moved to the frequency here.
        """
        table = characterise.FREQUENCIES_GHZ
        if frequency <= table[0] or frequency >= table[-1]:
            at = table[0] if frequency <= table[0] else table[-1]
            groups = self._groups(capacitors, corner, code, fine, tuning, amplitude, temperature, at)
            return {name: Point(point.capacitance, point.loss * frequency / at) for name, point in groups.items()}
        for f0, f1 in zip(table, table[1:]):
            if frequency <= f1:
                low = self._groups(capacitors, corner, code, fine, tuning, amplitude, temperature, f0)
                high = self._groups(capacitors, corner, code, fine, tuning, amplitude, temperature, f1)
                fraction = (frequency - f0) / (f1 - f0)
                return {name: Point(low[name].capacitance + fraction * (high[name].capacitance - low[name].capacitance),
                                    frequency * (low[name].loss / f0
                                                 + fraction * (high[name].loss / f1 - low[name].loss / f0)))
                        for name in low}
        raise SizingError(f"{frequency:g} GHz is off the table's frequencies")

    def _groups(self, capacitors, corner, code, fine, tuning, amplitude, temperature, frequency):
        key = ("groups", capacitors, corner, code, fine, tuning, amplitude, temperature, frequency)
        if key not in self.cache:
            self.cache[key] = {
                "pair": self.pair(capacitors, corner, frequency, temperature),
                "coarse": self.coarse(capacitors.coarse_mim, corner, code, frequency, temperature),
                "fine": self.fine(capacitors.fine_cap, corner, fine, frequency, temperature),
                "varactor": self.varactor(capacitors.varactor_width, corner, tuning, amplitude, frequency,
                                          temperature),
            }
        return self.cache[key]

    def _tank(self, capacitors, condition, code, fine, tuning, amplitude, kind, temperature, feeds):
        corner = condition.corner
        factors = CORNER_FACTORS[condition.cap]
        resistor = CORNER_FACTORS[condition.res]
        inductance = self.inductance(capacitors.spiral, kind)
        fixed_ff = (self.spiral_model.capacitance(capacitors.spiral) + self.targets["tank.feed_ff"]) \
            * factors.parasitic_capacitance + self.targets["tank.load_ff_per_side"] / 2
        frequency = 10.0
        for _ in range(3):
            groups = self.groups(capacitors, corner, code, fine, tuning, amplitude, temperature, frequency)
            total = fixed_ff + sum(point.capacitance for point in groups.values())
            frequency = 1 / (2 * math.pi * math.sqrt(inductance * total * 1e-15)) / 1e9
        hertz = frequency * 1e9
        omega = 2 * math.pi * hertz
        series = self.spiral_model.resistance_at(capacitors.spiral, frequency, temperature)
        q_inductor = tank.inductor_equivalent_q(hertz, inductance, omega * inductance / series,
                                                _feed(feeds["inductor"], temperature, resistor))
        weighted, printed = 1 / q_inductor, 1 / q_inductor
        for name, point in groups.items():
            q_group = 2 * math.pi * frequency * point.capacitance / point.loss
            q_equivalent = tank.capacitor_equivalent_q(hertz, point.capacitance * 1e-15, q_group,
                                                       _feed(feeds[name], temperature, resistor))
            weighted += point.capacitance / total / q_equivalent
            printed += 1 / q_equivalent
        q = 1 / weighted
        return TankPoint(frequency, total, inductance, q, 1 / printed, q * omega * inductance, groups)

    # the operating point

    def _running(self, corner):
        cell = FAMILIES["pair"][0]
        rows = [self.table.row(cell, corner, state) for state in ("running", "running_below")]
        figures = []
        for row in rows:
            bias = row["bias"]
            for name in ("code", "i_static_ua", "gm_ms", "v_amplitude_v", "v_drain_low_v"):
                if name not in bias:
                    raise SizingError(f"{self.table.path}: {cell} {row['state']} at {corner} has no {name}")
            figures.append(bias)
        width = self.table.size(cell, "width_um")
        statics = [figure["i_static_ua"] / 1000 for figure in figures]
        gms = [figure["gm_ms"] for figure in figures]
        if min(statics) <= 0 or min(gms) <= 0 or math.isclose(statics[0], statics[1]):
            raise SizingError(f"{self.table.path}: the running rows at {corner} give no slope of gm with current")
        slope = math.log(gms[0] / gms[1]) / math.log(statics[0] / statics[1])
        row, bias = rows[0], figures[0]
        running = float(row["i_vdd_ua"]) / 1000
        amplitude = bias["v_amplitude_v"]
        if amplitude <= 0:
            raise SizingError(f"{self.table.path}: the running row at {corner} has no amplitude")
        frequency = float(row["frequency_ghz"])
        tail_off = self.table.point(cell, corner, "tail_off", frequency)
        # the bench tank's parallel loss with the pair's own is the load that the row's amplitude saw
        bench = 1 / (1 / running_bench.TANK.resistance + tail_off.loss * 1e-6)
        efficiency = amplitude / (2 / math.pi * running * bench / 1000)
        rectified = (running - statics[0]) / amplitude
        increment = (float(row["c_diff_ff"]) - tail_off.capacitance) / width
        code = _code(bias["code"], f"{self.table.path}: {cell} running at {corner}")
        return Running(width, code, statics[0], gms[0], slope, rectified, efficiency, increment,
                       bias["v_drain_low_v"], amplitude)

    def gm(self, corner, width, current):
        """gm of one device in mS at a pair's static current, from the running rows: gm = W g(I/W)."""
        running = self.running[corner]
        return running.gm * (width / running.width) ** (1 - running.slope) * (current / running.static) ** running.slope

    def static(self, condition, code, width):
        """The tail's static current in mA at a code, the pair's gate-source voltage moved for its width.

        The table's pair is the first drawn one. At a fixed current, V_GS moves by -I_D/gm per unit of ln W, with
        gm going as W^(1 - slope); the tail's resistance then carries its current over the changed V_TAIL.
        """
        key = ("extracted", condition.tail_corner)
        if key not in self.tail:
            raise SizingError(f"the tail table has no extracted {condition.tail_corner}")
        current_ua, v_tail, _ = self.tail[key][code]
        running = self.running[condition.corner]
        current = current_ua / 1000
        if math.isclose(width, running.width):
            return current, v_tail
        moved = current
        ratio = width / running.width
        for _ in range(4):
            gm = running.gm * (moved / running.static) ** running.slope
            if math.isclose(running.slope, 1.0):
                shift = -(moved / 2 / gm) * math.log(ratio)
            else:
                shift = -(moved / 2 / gm) * (ratio ** (running.slope - 1) - 1) / (running.slope - 1)
            moved = current * (v_tail - shift) / v_tail
        return moved, v_tail - shift

    def operate(self, condition, static, point):
        """Running current and differential peak amplitude in a tank, from the static current.

        The running current is the static one plus the rectified share, which goes with the amplitude; the
        amplitude is the current-limited (2/pi) I R, times the efficiency the running rows show.
        """
        running = self.running[condition.corner]
        gain = running.rectified * running.efficiency * 2 / math.pi * point.resistance / 1000
        if gain >= 0.8:
            return None
        current = static / (1 - gain)
        return current, running.efficiency * 2 / math.pi * current * point.resistance / 1000

    def settle(self, capacitors, condition, band, static, fine=FINE_MIDDLE, tuning=0.0, kind="closed_form",
               temperature=None, feeds=None):
        """The band's tank, running current and amplitude, solved together."""
        amplitude = 0.0
        result = None
        for _ in range(3):
            point = self.tank(capacitors, condition, band, fine, tuning, amplitude, kind, temperature, feeds)
            result = self.operate(condition, static, point)
            if result is None:
                return point, None, None
            amplitude = result[1]
        return point, result[0], result[1]

    def trim(self, capacitors, condition, current, feeds=None):
        """The trim rule: the lowest code whose running current reaches `current` in the lowest band at 27 C, 1.2 V.

        None where no code reaches it.
        """
        trim = trim_conditions(condition)
        for code in CODES[1:]:
            static, _ = self.static(trim, code, capacitors.pair_width)
            _, running, _ = self.settle(capacitors, trim, 15, static, feeds=feeds)
            if running is not None and running >= current:
                return code
        return None


def _feed(feed, temperature, factors):
    return tank.feed_resistance(feed, temperature, factors.feed) if feed else 0.0


def _code(value, where):
    if isinstance(value, str) and len(value) == 4 and set(value) <= {"0", "1"}:
        return int(value, 2)
    raise SizingError(f"{where}: code {value!r} is not four bits")


def _on_curve(curve, tuning):
    if tuning <= curve[0][0]:
        return curve[0][1]
    if tuning >= curve[-1][0]:
        return curve[-1][1]
    for (v0, p0), (v1, p1) in zip(curve, curve[1:]):
        if tuning <= v1:
            fraction = (tuning - v0) / (v1 - v0)
            return p0 + (p1 - p0).scaled(fraction)
    raise SizingError(f"tuning {tuning:g} V is off the curve")


# the prediction

KINDS = ("closed_form", "em")


@dataclass
class Prediction:
    design: Design
    coverage: dict = field(default_factory=dict)
    ratios: dict = field(default_factory=dict)
    overlaps: dict = field(default_factory=dict)
    fine: dict = field(default_factory=dict)
    gains: dict = field(default_factory=dict)
    q: dict = field(default_factory=dict)
    trim: dict = field(default_factory=dict)
    band_codes: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    voltages: dict = field(default_factory=dict)
    startup: dict = field(default_factory=dict)
    half_width: dict = field(default_factory=dict)
    metal1: dict = field(default_factory=dict)
    noise: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    margin: float = -math.inf

    @property
    def met(self):
        return not self.failures


def coverage_margin(prediction, targets):
    """The least margin in frequency, in percent, by which every corner covers the span with both L's."""
    margins = []
    for (corner, kind), (low, high) in prediction.coverage.items():
        margins.append((high / targets["coverage.high_ghz"] - 1) * 100)
        margins.append((1 - low / targets["coverage.low_ghz"]) * 100)
    return min(margins)


def overlaps(edges):
    """Overlap in percent of the narrower band for each adjacent pair of coarse bands.

    edges maps each code to its (lowest, highest) frequency; a set bit adds capacitance, so code n + 1 lies
    below code n, and their overlap is n + 1's highest frequency less n's lowest.
    """
    result = {}
    for code in CODES[:-1]:
        low, high = edges[code]
        next_low, next_high = edges[code + 1]
        narrower = min(high - low, next_high - next_low)
        if narrower <= 0:
            raise SizingError(f"coarse band {code:04b} or {code + 1:04b} has no width")
        result[code] = (next_high - low) / narrower * 100
    return result


def least(values):
    """The key and value of the least value; the first of equal ones."""
    if not values:
        raise SizingError("nothing to take the least of")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def greatest(values):
    if not values:
        raise SizingError("nothing to take the greatest of")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def gain(frequencies):
    """The largest |df/dV| in MHz/V of [(tuning V, f GHz)] in rising tuning, between neighbouring points."""
    if len(frequencies) < 2:
        raise SizingError("a gain needs two tuning points")
    steps = [abs((f1 - f0) / (v1 - v0)) * 1000 for (v0, f0), (v1, f1) in zip(frequencies, frequencies[1:])]
    return max(steps)


def t90(loop_gain, resistance, capacitance, amplitude, kick_fc, ramp_ns):
    """Start-up estimate in ns: the ramp, then exponential growth from the kick to 90 % of the amplitude.

    The envelope of a parallel tank with a negative conductance grows as exp((G - 1) t / (2 R C)), and the
    kick's charge q starts it at q / C. A loop gain at or below 1 never starts: infinity.
    """
    if loop_gain <= 1 or amplitude <= 0:
        return math.inf
    start = kick_fc / capacitance
    if 0.9 * amplitude <= start:
        return ramp_ns
    rate = (loop_gain - 1) / (2 * resistance * capacitance * 1e-15)
    return ramp_ns + math.log(0.9 * amplitude / start) / rate * 1e9


def phase_noise(q, resistance, amplitude, frequency, offset_mhz, noise_factor, temperature):
    """L(df) in dBc/Hz of the linear time-invariant expression, 2 F k T / P (f0 / (2 Q df))^2, P = A^2 / 2R."""
    power = amplitude**2 / (2 * resistance)
    kelvin = temperature + 273.15
    ratio = frequency * 1e9 / (2 * q * offset_mhz * 1e6)
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * kelvin / power * ratio**2)


def evaluate(model, design, faults=True, early=False):
    """Every figure of the prediction for one design, and the requirements it misses.

    With early, the evaluation stops after the first group of figures that misses a requirement.
    """
    targets = model.targets
    capacitors = design.capacitors
    prediction = Prediction(design)
    failures = prediction.failures
    corners = model.corners

    # trimmed codes, each process at 27 C and 1.2 V in the lowest band
    codes = {}
    for name, condition in corners.items():
        code = model.trim(capacitors, condition, design.trim_current(15))
        codes[name] = code
        prediction.trim[name] = code
        if code is None:
            failures.append(("trim", f"no tail code reaches {design.trim_current(15):g} mA at {name}'s process (trim search)"))
        elif code > 15 - targets["current.headroom_codes"]:
            failures.append(("headroom", f"the trimmed code {code:04b} at {name}'s process leaves fewer than "
                            f"{targets['current.headroom_codes']:g} codes of headroom"))
    if any(code is None for code in codes.values()):
        prediction.margin = -math.inf
        return prediction

    # loop gain and start-up in the lowest band, at the trimmed code and one below
    for name, condition in corners.items():
        prediction.startup[name] = {}
        for label, code in (("trimmed", codes[name]), ("lowest", codes[name] - 1)):
            prediction.startup[name][label] = startup(model, capacitors, condition, code, capacitors.pair_width)
    limit = targets["startup.max_ns"] * (1 - targets["startup.margin_pct"] / 100)
    for name in corners:
        loop, time = prediction.startup[name]["lowest"][:2]
        if time > limit:
            failures.append(("startup", f"start-up {time:.1f} ns (loop gain {loop:.2f}) at {name} at the lowest supported code, "
                            f"over {limit:g} ns"))

    if early and failures:
        return prediction

    # every band at its trimmed code
    amplitudes = {}
    band_codes = band_trims(model, design, codes)
    prediction.band_codes = band_codes
    for name, condition in corners.items():
        worst = {}
        for band in CODES:
            if band_codes[name][band] is None:
                failures.append(("trim", f"no tail code reaches {design.trim_current(band):g} mA at {name}'s "
                                         f"process for band {band:04b} (trim search)"))
                return prediction
            static, _ = model.static(condition, band_codes[name][band], capacitors.pair_width)
            point, running, amplitude = model.settle(capacitors, condition, band, static)
            if running is None:
                failures.append(("current", f"the current model runs away at {name} band {band:04b}"))
                return prediction
            amplitudes[name, band] = amplitude
            worst[band] = running
            prediction.q[name, band] = (point.q, point.q_printed, point.frequency)
        prediction.currents[name] = worst
        band, current = greatest(worst)
        if current > targets["current.core_ma"]:
            failures.append(("current", f"{current:.2f} mA running at {name} in band {band:04b}, over "
                            f"{targets['current.core_ma']:g} mA"))
        if name == "fast_cold" and current > targets["current.running_ma"]:
            failures.append(("current", f"{current:.2f} mA running at fast_cold in band {band:04b}, over the budget of "
                            f"{targets['current.running_ma']:g} mA"))

    voltages(model, design, band_codes, amplitudes, prediction)
    if early and failures:
        return prediction

    # coverage, band edges and overlap
    low_target = targets["coverage.low_ghz"] * (1 - targets["coverage.margin_pct"] / 100)
    high_target = targets["coverage.high_ghz"] * (1 + targets["coverage.margin_pct"] / 100)
    for name, condition in corners.items():
        for kind in KINDS:
            edges = {}
            for band in CODES:
                amplitude = amplitudes[name, band]
                low = model.tank(capacitors, condition, band, FINE_TOP, TUNING[0], amplitude, kind).frequency
                high = model.tank(capacitors, condition, band, 0, TUNING[1], amplitude, kind).frequency
                edges[band] = (low, high)
            prediction.coverage[name, kind] = (edges[15][0], edges[0][1])
            if edges[0][1] < high_target:
                failures.append(("coverage", f"f_high {edges[0][1]:.3f} GHz at {name} with the {kind} L, under {high_target:.3f}"))
            if edges[15][0] > low_target:
                failures.append(("coverage", f"f_low {edges[15][0]:.3f} GHz at {name} with the {kind} L, over {low_target:.3f}"))
            if kind == "closed_form":
                prediction.overlaps[name] = overlaps(edges)
                lowest = model.tank(capacitors, condition, 0, 0, TUNING[1], amplitudes[name, 0], kind).capacitance
                highest = model.tank(capacitors, condition, 15, FINE_TOP, TUNING[0], amplitudes[name, 15],
                                     kind).capacitance
                needed = (targets["coverage.high_ghz"] / targets["coverage.low_ghz"]) ** 2 / model.spiral_model.em_ratio
                prediction.ratios[name] = (needed, highest / lowest)
        failure = overlap_failure(name, prediction.overlaps[name], targets)
        if failure:
            failures.append(("overlap", failure))

    if early and failures:
        return prediction

    # fine steps against the varactor's range, and the gain in the highest band
    for name, condition in corners.items():
        ranges = {}
        for band in CODES:
            point = model.tank(capacitors, condition, band, FINE_MIDDLE, 0.0, amplitudes[name, band])
            frequency = round(point.frequency, 3)
            span = [model.varactor(capacitors.varactor_width, name, tuning, amplitudes[name, band], frequency,
                                   condition.temperature).capacitance for tuning in TUNING]
            ranges[band] = span[0] - span[1]
        step = model.fine_step(capacitors.fine_cap, name, 10.0, condition.temperature)
        band, smallest = least(ranges)
        prediction.fine[name] = (step, smallest, band)
        if step >= smallest:
            failures.append(("fine", f"the fine step of {step:.3f} fF at {name} is not below the varactor's smallest range "
                            f"{smallest:.3f} fF (band {band:04b})"))
        for kind in KINDS:
            curve = [(tuning / 20, model.tank(capacitors, condition, 0, 0, tuning / 20, amplitudes[name, 0],
                                              kind).frequency) for tuning in range(-12, 13)]
            prediction.gains[name, kind] = gain(curve)
            failure = gain_failure(name, kind, prediction.gains[name, kind], targets)
            if failure:
                failures.append(("gain", failure))

    prediction.margin = coverage_margin(prediction, targets)
    if faults:
        fault_estimates(model, design, codes, prediction)
    return prediction


def band_trims(model, design, lowest):
    """{corner: [code of each band]}: one trimmed code for every band, or each band's own I_trim's."""
    if len(design.trim_current_ma) == 1:
        return {name: [code] * len(CODES) for name, code in lowest.items()}
    result = {}
    for name, condition in model.corners.items():
        found = {}
        result[name] = []
        for band in CODES:
            current = design.trim_current(band)
            if current not in found:
                found[current] = model.trim(design.capacitors, condition, current)
            result[name].append(found[current])
    return result


def band_schedule(model, design):
    """I_trim for each band: the lowest band's, or below it the largest of the range that holds the band at
    fast_cold inside the voltage rule and the running budget."""
    targets = model.targets
    condition = model.corners["fast_cold"]
    capacitors = design.capacitors
    lowest = design.trim_current(15)
    choices = sorted((value for value in targets.ranges["trim_current_ma"] if value <= lowest), reverse=True)
    schedule = []
    for band in CODES:
        if band == 15:
            schedule.append(lowest)
            continue
        kept = choices[-1]
        for current in choices:
            code = model.trim(capacitors, condition, current)
            if code is None:
                continue
            static, _ = model.static(condition, code, capacitors.pair_width)
            _, running, amplitude = model.settle(capacitors, condition, band, static)
            if running is None:
                continue
            peak = condition.vdd + amplitude / 2
            if (amplitude <= targets["voltage.max_v"] and peak - targets["voltage.fine_low_v"] <= targets["voltage.max_v"]
                    and peak - targets["voltage.max_v"] <= 0.4 and running <= targets["current.running_ma"]):
                kept = current
                break
        schedule.append(kept)
    return tuple(schedule)


def overlap_failure(corner, overlaps_pct, targets):
    """The least overlap of a corner against the target plus its margin, or None where it holds."""
    code, pct = least(overlaps_pct)
    floor = targets["overlap.coarse_pct"] + targets["overlap.margin_pct"]
    if pct < floor:
        return f"coarse overlap {pct:.1f} % at {corner} between {code:04b} and {code + 1:04b}, under {floor:g} %"
    return None


def gain_failure(corner, kind, value, targets):
    limit = targets["gain.max_mhz_per_v"] / (1 + targets["gain.margin_pct"] / 100)
    if value > limit:
        return f"gain {value:.1f} MHz/V at {corner} with the {kind} L, over {limit:.1f}"
    return None


def startup(model, capacitors, condition, code, width, feeds=None):
    """(loop gain, t90 ns, amplitude V, static mA) in the lowest band at a code."""
    targets = model.targets
    if code < 1:
        return 0.0, math.inf, 0.0, 0.0
    static, _ = model.static(condition, code, width)
    point, running, amplitude = model.settle(capacitors, condition, 15, static, feeds=feeds)
    if running is None:
        return 0.0, math.inf, 0.0, static
    loop = model.gm(condition.corner, width, static) * 1e-3 * point.resistance / 2
    time = t90(loop, point.resistance, point.capacitance, amplitude, targets["startup.kick_fc"],
               targets["startup.ramp_ns"])
    return loop, time, amplitude, static


def voltages(model, design, codes, amplitudes, prediction):
    """Every device on the tank at fast_cold, in the band of largest swing (the highest, at one I_trim)."""
    targets = model.targets
    limit = targets["voltage.max_v"]
    condition = model.corners["fast_cold"]
    band, amplitude = greatest({band: amplitudes["fast_cold", band] for band in CODES})
    vdd = condition.vdd
    _, v_tail = model.static(condition, codes["fast_cold"][band], design.capacitors.pair_width)
    on = model.cell("coarse_unit", "fast_cold", "on", design.capacitors.coarse_mim, 11.0, condition.temperature)
    off = model.cell("coarse_unit", "fast_cold", "off", design.capacitors.coarse_mim, 11.0, condition.temperature)
    figures = {
        "tank node peak": vdd + amplitude / 2,
        "pair V_GD": amplitude,
        "pair V_DS and V_DB": vdd + amplitude / 2 - v_tail,
        "fine capacitor V_G to channel": vdd + amplitude / 2 - targets["voltage.fine_low_v"],
        "coarse switch V_DS, bit clear": amplitude * (1 - off.capacitance / on.capacitance),
    }
    floor = vdd + amplitude / 2 - limit
    coupling = (limit - targets["voltage.vtunen_max_v"]) / (amplitude / 2)
    prediction.voltages = {"amplitude": amplitude, "band": band, "figures": figures, "vtunep_floor": floor,
                           "coupling_ceiling": coupling, "v_tail": v_tail}
    for name, value in figures.items():
        if name != "tank node peak" and value > limit:
            prediction.failures.append(("voltage", f"{name} reaches {value:.3f} V at fast_cold in band {band:04b}, "
                                                   f"over {limit:g} V"))
    if floor > 0.4:
        prediction.failures.append(("voltage", f"bank A needs VTUNEP of at least {floor:.3f} V at fast_cold in band "
                                               f"{band:04b}, above the port table's 0.4 V"))


def fault_estimates(model, design, codes, prediction):
    """The two planted faults as the benches run them, so that both are known to fail before they are run."""
    targets = model.targets
    capacitors = design.capacitors

    # the pair at half width, re-trimmed at each process
    half = replace(capacitors, pair_width=capacitors.pair_width / 2, extrapolate_pair=True)
    for name, condition in model.corners.items():
        code = model.trim(half, condition, design.trim_current(15))
        entry = {"code": code}
        if code is not None:
            entry["lowest"] = startup(model, half, condition, code - 1, half.pair_width)
        prediction.half_width[name] = entry

    # the coarse bank fed through the Metal1 run, both lines in the loop
    feed = dict(model.targets.feeds["coarse"])
    squares = 2 * targets["faults.metal1_length_um"] / targets["faults.metal1_width_um"]
    feed["Metal1"] = feed.get("Metal1", 0.0) + SHEET_RESISTANCE["Metal1"] * squares
    feeds = dict(model.targets.feeds, coarse=feed)
    for name, condition in model.corners.items():
        faulted = startup(model, capacitors, condition, codes[name] - 1, capacitors.pair_width, feeds)
        prediction.metal1[name] = {"loop_gain": faulted[0], "t90": faulted[1],
                                   "noise": carrier_noise(model, design, condition, prediction.band_codes[name], feeds),
                                   "resistance": SHEET_RESISTANCE["Metal1"] * squares}
        prediction.noise[name] = carrier_noise(model, design, condition, prediction.band_codes[name])


def carrier_noise(model, design, condition, codes, feeds=None):
    """(phase noise dBc/Hz, carrier GHz, band, fine code, Q) at the setting nearest the carrier, tuning at 0 V.

    codes holds the tail code of each band.
    """
    targets = model.targets
    capacitors = design.capacitors
    carrier = targets["tank.carrier_ghz"]
    best = None
    for band in CODES:
        for fine in (0, FINE_MIDDLE, FINE_TOP):
            point = model.tank(capacitors, condition, band, fine, 0.0, 0.0, feeds=feeds)
            distance = abs(point.frequency - carrier)
            if best is None or distance < best[0]:
                best = (distance, band, fine)
    _, band, fine = best
    static, _ = model.static(condition, codes[band], capacitors.pair_width)
    point, running, amplitude = model.settle(capacitors, condition, band, static, fine=fine, feeds=feeds)
    if running is None:
        return math.inf, point.frequency, band, fine, point.q
    noise = phase_noise(point.q, point.resistance, amplitude, point.frequency, targets["tank.offset_mhz"],
                        targets["tank.noise_factor"], condition.temperature)
    return noise, point.frequency, band, fine, point.q


# the search

CAPACITOR_CHOICES = ("pair_finger_width_um", "coarse_mim_um", "fine_cap_width_um", "varactor_fingers")
SPIRAL_CHOICES = ("spiral_turns", "spiral_width_um", "spiral_spacing_um", "spiral_outer_diameter_um")
KEPT_PER_WIDTH = 3
SPIRALS_PER_CHOICE = 2
# the rows that no design may miss: coverage and start-up together, and a code for the trim to find
CONFLICT = ("coverage", "startup", "trim")


def _grid(ranges, keys):
    grid = [{}]
    for key in keys:
        grid = [dict(point, **{key: value}) for point in grid for value in ranges[key]]
    return grid


def _bare(model, capacitors, condition, band, fine, tuning, frequency):
    """The tank's capacitance in fF without the spiral's own metal, small-signal."""
    temperature = condition.temperature
    factors = CORNER_FACTORS[condition.cap]
    total = model.targets["tank.feed_ff"] * factors.parasitic_capacitance + model.targets["tank.load_ff_per_side"] / 2
    total += model.pair(capacitors, condition.corner, frequency, temperature).capacitance
    total += model.coarse(capacitors.coarse_mim, condition.corner, band, frequency, temperature).capacitance
    total += model.fine(capacitors.fine_cap, condition.corner, fine, frequency, temperature).capacitance
    total += model.varactor(capacitors.varactor_width, condition.corner, tuning, 0.0, frequency,
                            temperature).capacitance
    return total


def screen(model, drawn, targets):
    """Choices of capacitors and spiral that cover the span with both L's and overlap, small-signal.

    Returns [(coverage margin %, choice)] with the best spiral for each choice of capacitors, best first.
    """
    spirals = []
    for point in _grid(targets.ranges, SPIRAL_CHOICES):
        # a spiral outside the expression's range, or one the layout cannot draw, is no choice
        try:
            spiral = Spiral(turns=point["spiral_turns"], width=point["spiral_width_um"],
                            spacing=point["spiral_spacing_um"], outer_diameter=point["spiral_outer_diameter_um"])
            plan_spiral(spiral_sizes(spiral, model.spiral_model.lead_length))
        except ValueError:
            continue
        spirals.append((point, spiral, model.spiral_model.capacitance(spiral, exact=False)))
    if not spirals:
        raise SizingError(f"{targets.path}: no spiral in [ranges] lies inside the inductance expression's range")
    high = targets["coverage.high_ghz"]
    low = targets["coverage.low_ghz"]
    overlap_floor = targets["overlap.coarse_pct"] + targets["overlap.margin_pct"]
    kept = []
    for point in _grid(targets.ranges, CAPACITOR_CHOICES):
        design = design_of(drawn, dict(point, **{key: values[0] for key, values in targets.ranges.items()
                                                 if key not in point}))
        capacitors = design.capacitors
        bare = {}
        worst_overlap = math.inf
        for name, condition in model.corners.items():
            edges = {band: (_bare(model, capacitors, condition, band, FINE_TOP, TUNING[0], 9.5),
                            _bare(model, capacitors, condition, band, 0, TUNING[1], 10.5)) for band in CODES}
            bare[name] = (edges[0][1], edges[15][0], CORNER_FACTORS[condition.cap].parasitic_capacitance)
            frequencies = {band: (1 / math.sqrt(most), 1 / math.sqrt(least_c)) for band, (most, least_c) in edges.items()}
            worst_overlap = min(worst_overlap, least(overlaps(frequencies))[1])
        if worst_overlap < overlap_floor:
            continue
        covering = []
        for spiral_point, spiral, metal in spirals:
            margins = []
            for name, (smallest, largest, factor) in bare.items():
                for kind in KINDS:
                    inductance = model.inductance(spiral, kind)
                    f_high = 1 / (2 * math.pi * math.sqrt(inductance * (smallest + metal * factor) * 1e-15)) / 1e9
                    f_low = 1 / (2 * math.pi * math.sqrt(inductance * (largest + metal * factor) * 1e-15)) / 1e9
                    margins += [(f_high / high - 1) * 100, (1 - f_low / low) * 100]
            if min(margins) >= targets["coverage.margin_pct"]:
                reactance = 2 * math.pi * 9e9 * spiral.inductance
                parallel = reactance**2 / model.spiral_model.resistance_at(spiral, 9.0, 125.0)
                covering.append((parallel, min(margins), spiral_point))
        # the spirals of highest parallel resistance among those that cover, since the tank's resistance in the
        # lowest band at slow_hot sets the start-up
        covering.sort(key=lambda item: -item[0])
        for quality, margin, spiral_point in covering[:SPIRALS_PER_CHOICE]:
            kept.append((margin, dict(point, **spiral_point)))
    kept.sort(key=lambda item: -item[0])
    return kept


@dataclass
class Outcome:
    chosen: Prediction | None
    attempts: list
    screened: int
    conflict: list
    finalists: int


def search(model, drawn, targets):
    """The design that meets every requirement with the largest coverage margin, or the nearest miss."""
    screened = screen(model, drawn, targets)
    by_width = {}
    for margin, choice in screened:
        by_width.setdefault(choice["pair_finger_width_um"], []).append(choice)
    fixed = {key: values[0] for key, values in targets.ranges.items() if len(values) == 1}
    finalists = [dict(fixed, **choice) for choices in by_width.values() for choice in choices[:KEPT_PER_WIDTH]]
    attempts = []
    for choice in finalists:
        for trim in targets.ranges["trim_current_ma"]:
            attempts.append(evaluate(model, design_of(drawn, dict(choice, trim_current_ma=trim)), faults=False,
                                     early=True))
    met = [prediction for prediction in attempts if prediction.met]
    if not met:
        # one I_trim per band for the choices that only the voltage rule or the running budget stops
        for prediction in attempts:
            if prediction.failures and all(row in ("voltage", "current") for row, _ in prediction.failures):
                other = scheduled(model, evaluate(model, prediction.design, faults=False))
                if other.met:
                    met.append(other)
    if met:
        best = max(met, key=lambda prediction: (prediction.margin, -max(prediction.currents["fast_cold"].values())))
        return Outcome(evaluate(model, best.design), attempts, len(screened), [], len(finalists))
    if not attempts:
        return Outcome(None, attempts, 0, ["no choice in [ranges] covers the span with its margin and the coarse "
                                           "overlap, before the operating point is counted"], 0)

    # no choice meets every row: the nearest that still covers the span and starts, or else the conflict
    whole = [evaluate(model, prediction.design, faults=False) for prediction in attempts
             if not any(row in ("trim", "startup") for row, _ in prediction.failures)]
    kept = [prediction for prediction in whole if not any(row in CONFLICT for row, _ in prediction.failures)]
    if kept:
        nearest = min(kept, key=lambda prediction: (len(prediction.failures), -prediction.margin))
        return Outcome(evaluate(model, nearest.design), attempts, len(screened), [], len(finalists))
    # the nearest is the one whose weakest corner comes closest to starting, among those the trim can serve
    served = [prediction for prediction in attempts if prediction.startup] or attempts
    nearest = max(served, key=lambda prediction: (_weakest_loop_gain(prediction), prediction.margin))
    chosen = scheduled(model, evaluate(model, nearest.design))
    return Outcome(chosen, attempts, len(screened),
                   [text for row, text in chosen.failures if row in CONFLICT] or
                   [text for _, text in chosen.failures], len(finalists))


def scheduled(model, prediction):
    """The same design with an I_trim for each band, where one I_trim misses the voltage rule or the budget."""
    if len(prediction.design.trim_current_ma) != 1:
        return prediction
    if not any(row in ("voltage", "current") for row, _ in prediction.failures):
        return prediction
    schedule = band_schedule(model, prediction.design)
    if len(set(schedule)) == 1:
        return prediction
    other = evaluate(model, replace(prediction.design, trim_current_ma=schedule))
    return other if len(other.failures) < len(prediction.failures) else prediction


def _weakest_loop_gain(prediction):
    if not prediction.startup:
        return -math.inf
    return min(entry["lowest"][0] for entry in prediction.startup.values())


# the files it writes

SECTION_ORDER = ("pair", "coarse_unit", "spiral", "fine_unit", "varactor", "tail")


def _toml_value(value):
    if isinstance(value, bool):
        raise SizingError(f"no TOML form for {value!r}")
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(round(value, 6))
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    raise SizingError(f"no TOML form for {value!r}")


def design_text(design, sources):
    lines = [f"# generated by `ovaltank size` (make size) from {', '.join(sources)}; edit design/sizing.toml, "
             "not this file",
             "# The sizes the sizing chose, in the sections and keys of design/drawn.toml; lengths in um.", ""]
    for section in SECTION_ORDER:
        lines.append(f"[{section}]")
        values = dict(design.sections[section])
        if section == "tail":
            values["trim_current_ma"] = (design.trim_current_ma[0] if len(design.trim_current_ma) == 1
                                         else list(design.trim_current_ma))
        for key, value in values.items():
            lines.append(f"{key} = {_toml_value(value)}")
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def rst_table(header, rows):
    cells = [list(map(str, header))] + [list(map(str, row)) for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule]) + "\n"


def _time(value):
    return "does not start" if math.isinf(value) else f"{value:.1f}"


def _heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def doc_text(outcome, model, sources):
    targets = model.targets
    prediction = outcome.chosen
    design = prediction.design
    corners = list(model.corners)
    out = [_heading("Sizing", "="),
           f"Generated by ``ovaltank size`` (make size) from {', '.join(sources)}. Edit design/sizing.toml or the "
           "tables, not this file.\n",
           "``ovaltank size`` chooses the core's sizes from the extracted entries of the unit-cell table, the "
           "spiral's closed-form inductance with the ratio of its EM solve, and the tail's current table. It "
           "interpolates each scalable cell between its two drawn sizes, evaluates the tank model at every "
           "corner with the planned feeds and the metal at the corner's temperature, and writes the chosen sizes "
           "to design/vco10g.toml. The cells are not yet drawn at these sizes.\n"]

    if outcome.conflict:
        out.append(_heading("Conflict", "-"))
        out.append("No choice in the ranges of design/sizing.toml meets coverage and start-up together. The sizes "
                   "below are the nearest choice, the one whose weakest corner comes closest to starting, written "
                   "by ``ovaltank size --nearest``; ``ovaltank size`` alone exits non-zero. The conflict:\n")
        out += [f"* {text}" for text in outcome.conflict]
        out.append("")

    # the choice
    out.append(_heading("Chosen sizes", "-"))
    rows = []
    for key, (section, name, _) in CHOICES.items():
        chosen = design.choice[key]
        first = model.drawn.first[section].get(name, model.drawn.trim_current_ma if key == "trim_current_ma" else "")
        second = model.drawn.second.get(section, {}).get(name, "")
        rows.append((key, f"{chosen:g}", first if first != "" else "", second))
    out.append(rst_table(("choice", "chosen", "first drawn", "second drawn"), rows))
    out.append(f"\nThe pair's devices are {measure('pair', design.sections['pair']):g} um wide each. The search "
               f"screened the ranges of design/sizing.toml small-signal and kept {outcome.screened} choices of "
               f"capacitors and spiral that cover the span and overlap with their margins. The {outcome.finalists} "
               f"of widest margin for each pair width were evaluated with every trim current of the range, "
               f"{len(outcome.attempts)} evaluations, of which {sum(1 for attempt in outcome.attempts if attempt.met)} "
               "met every requirement. Where some do, the chosen one has the largest coverage margin.\n")
    if prediction.failures:
        out.append("The chosen sizes miss these rows of the prediction, which stay in signoff/pending:\n")
        out += [f"* {text}" for _, text in prediction.failures]
        out.append("")

    # coverage
    out.append(_heading("Coverage", "-"))
    out.append(f"Every corner must reach {targets['coverage.high_ghz']:g} GHz and {targets['coverage.low_ghz']:g} GHz "
               f"with {targets['coverage.margin_pct']:g} % to spare in frequency, with the closed-form L and with "
               f"the EM L ({model.spiral_model.em_ratio:.4f} times the closed form, from the drawn spiral's EM "
               "solve at 10 GHz).\n")
    rows = []
    for name in corners:
        for kind in KINDS:
            low, high = prediction.coverage[name, kind]
            rows.append((name, kind.replace("_", "-"), f"{low:.3f}", f"{high:.3f}"))
    out.append(rst_table(("corner", "L", "f_low GHz", "f_high GHz"), rows))
    out.append("\nThe tuning ratio C_max/C_min that covering the span needs with both L's at one corner, "
               "before margin, against the ratio the cells give there:\n")
    out.append(rst_table(("corner", "needed", "available"),
                         [(name, f"{prediction.ratios[name][0]:.3f}", f"{prediction.ratios[name][1]:.3f}")
                          for name in corners]))

    # overlap
    out.append("\n" + _heading("Coarse overlap", "-"))
    out.append("Overlap of each pair of adjacent coarse bands in percent of the narrower band, with the closed-form "
               f"L (the EM L scales every frequency alike). The target is {targets['overlap.coarse_pct']:g} % plus "
               f"{targets['overlap.margin_pct']:g} points.\n")
    rows = [(f"{code:04b} to {code + 1:04b}",) + tuple(f"{prediction.overlaps[name][code]:.1f}" for name in corners)
            for code in CODES[:-1]]
    out.append(rst_table(("bands",) + tuple(corners), rows))

    # fine and varactor
    out.append("\n" + _heading("Fine steps and the varactor", "-"))
    out.append("The largest fine step must lie below the smallest range of the varactor's first-harmonic capacitance "
               "over the tuning range, at the amplitude of each band, so that the fine steps overlap.\n")
    out.append(rst_table(("corner", "fine step fF", "smallest varactor range fF", "in band"),
                         [(name, f"{prediction.fine[name][0]:.3f}", f"{prediction.fine[name][1]:.3f}",
                           f"{prediction.fine[name][2]:04b}") for name in corners]))
    out.append(f"\nThe largest gain against VTUNEP - VTUNEN over -0.6 to +0.6 V in the highest band, from the "
               f"varactor's first-harmonic capacitance at that band's amplitude, against "
               f"{targets['gain.max_mhz_per_v']:g} MHz/V less {targets['gain.margin_pct']:g} %:\n")
    out.append(rst_table(("corner", "closed-form L MHz/V", "EM L MHz/V"),
                         [(name, f"{prediction.gains[name, 'closed_form']:.1f}", f"{prediction.gains[name, 'em']:.1f}")
                          for name in corners]))

    # tank Q
    out.append("\n" + _heading("Tank Q", "-"))
    out.append("Tank Q per coarse band with FINE at mid-scale and the tuning at 0 V, at the trimmed code's "
               "amplitude: the weighted sum of the plan and, after the slash, equation (3) as printed.\n")
    rows = []
    for band in CODES:
        rows.append((f"{band:04b}",) + tuple(f"{prediction.q[name, band][0]:.2f} / {prediction.q[name, band][1]:.2f}"
                                             for name in corners))
    out.append(rst_table(("band",) + tuple(corners), rows))

    # operating point
    out.append("\n" + _heading("Operating point", "-"))
    trim = f"I_trim = {design.trim_current(15):g} mA"
    if len(design.trim_current_ma) > 1:
        trim = f"the lowest band's I_trim of {design.trim_current(15):g} mA (each band's own in the second table)"
    out.append(f"The trim rule takes the lowest code whose running supply current reaches {trim} in the lowest "
               "band at 27 C and 1.2 V with the corner's process. The running current is then taken at the corner's "
               "own temperature and supply with that code. The first table gives the lowest band's code.\n")
    rows = []
    for name in corners:
        band, worst = greatest(prediction.currents[name])
        rows.append((name, f"{prediction.trim[name]:04b}", f"{prediction.currents[name][15]:.3f}",
                     f"{worst:.3f}", f"{band:04b}"))
    out.append(rst_table(("corner", "trimmed code", "lowest band mA", "worst band mA", "worst band"), rows))
    if len(design.trim_current_ma) > 1:
        out.append("\nOne I_trim cannot hold both the voltage rule and start-up, so each coarse band has its own, "
                   "and the tuning bench steps TAIL with COARSE:\n")
        out.append(rst_table(("band", "I_trim mA") + tuple(corners),
                             [(f"{band:04b}", f"{design.trim_current(band):g}")
                              + tuple(f"{prediction.band_codes[name][band]:04b}" for name in corners)
                              for band in CODES]))

    # voltages
    voltages = prediction.voltages
    out.append("\n" + _heading("Device voltages", "-"))
    out.append(f"At fast_cold in band {voltages['band']:04b}, the band of largest swing, with the metal at -40 C, "
               f"the differential peak is {voltages['amplitude']:.3f} V. Every device on the tank must stay at or below "
               f"{targets['voltage.max_v']:g} V.\n")
    rows = [(name, f"{value:.3f}") for name, value in voltages["figures"].items()]
    out.append(rst_table(("device", "peak V"), rows))
    out.append(f"\nThe same rule gives bank A a lowest VTUNEP of {voltages['vtunep_floor']:.3f} V and bank B a "
               f"coupling ratio of at most {voltages['coupling_ceiling']:.3f} with VTUNEN at "
               f"{targets['voltage.vtunen_max_v']:g} V.\n")

    # start-up
    out.append(_heading("Loop gain and start-up", "-"))
    out.append("In the lowest band, at the trimmed code and at the lowest supported code one step below it, from "
               f"a {targets['startup.ramp_ns']:g} ns supply ramp and a {targets['startup.kick_fc']:g} fC kick. The "
               f"estimate must stay under {targets['startup.max_ns']:g} ns less "
               f"{targets['startup.margin_pct']:g} % at every corner.\n")
    rows = []
    for name in corners:
        for label in ("trimmed", "lowest"):
            loop, time, amplitude, static = prediction.startup[name][label]
            code = prediction.trim[name] - (label == "lowest")
            rows.append((name, f"{code:04b}", f"{static:.3f}", f"{loop:.2f}", _time(time), f"{amplitude:.3f}"))
    out.append(rst_table(("corner", "code", "static mA", "loop gain", "t90 ns", "peak V"), rows))

    # faults
    out.append("\n" + _heading("Faults", "-"))
    out.append("With the pair at half width, re-trimmed at each process as the benches will run it, the "
               "start-up estimate at the lowest supported code must fail. The half-width pair lies outside the "
               "drawn sizes, so its capacitance is taken on the line through them.\n")
    rows = []
    for name in corners:
        entry = prediction.half_width[name]
        if entry["code"] is None:
            rows.append((name, "none", "", "", "no code; the trim search fails, which is no start-up catch"))
            continue
        loop, time, _, _ = entry["lowest"]
        rows.append((name, f"{entry['code']:04b}", f"{loop:.2f}", _time(time),
                     "caught" if time > targets["startup.max_ns"] else "missed"))
    out.append(rst_table(("corner", "re-trimmed code", "loop gain", "t90 ns", "start-up"), rows))
    metal = prediction.metal1
    first = next(iter(metal.values()))
    out.append(f"\nThe coarse bank fed through {targets['faults.metal1_length_um']:g} um of Metal1 "
               f"{targets['faults.metal1_width_um']:g} um wide adds {first['resistance']:.1f} ohm to its loop at "
               f"27 C. The plan asks the faulted core to keep a loop gain of at least "
               f"{targets['faults.faulted_loop_gain']:g} and to move its phase noise past "
               f"{targets['faults.phase_noise_dbc']:g} dBc/Hz at 1 MHz.\n")
    rows = []
    for name in corners:
        clean = prediction.noise[name]
        faulted = metal[name]
        rows.append((name, f"{prediction.startup[name]['lowest'][0]:.2f}", f"{faulted['loop_gain']:.2f}",
                     f"{clean[0]:.1f}", f"{faulted['noise'][0]:.1f}", f"{clean[1]:.3f}"))
    out.append(rst_table(("corner", "loop gain", "faulted loop gain", "phase noise dBc/Hz",
                          "faulted dBc/Hz", "at GHz"), rows))
    out.append("\nThe loop gains are those of the lowest band at the lowest supported code. The phase noise is the "
               f"linear time-invariant expression with a noise factor of {targets['tank.noise_factor']:g} at the "
               "setting nearest the carrier.\n")

    # the model
    out.append(_heading("Model", "-"))
    out.append(MODEL_TEXT)
    return "\n".join(out).rstrip() + "\n"


MODEL_TEXT = """The capacitance of every group is the extracted entry of the unit-cell table, linear between the
cell's two drawn sizes and between the table's frequencies. A cell's wiring loss, its extracted loss less its
schematic loss, is scaled to the corner's temperature with the largest metal coefficient of the process
specification, and the planned feeds and the spiral take their own layers' coefficients. The coarse bank is
fifteen units plus a wiring term per unit and per um of row, fitted from the two drawn banks, and each bit's step
is the drawn banks' own. The fine bank is linear in its code between its clear and full states. The pair's
running capacitance is its tail-off capacitance plus the increment per um of device width that the running rows
show. The spiral's capacitance is that of its drawn metal, each candidate drawn in memory (the small-signal screen
scales the drawn spiral's by metal area), and its resistance the EM solve's, scaled by the candidate's squares.

The varactor's capacitance at an amplitude is its first-harmonic value, the table's curve weighted by
sin^2 over one cycle of the swing, where a differential peak A sweeps VTUNEP - VTUNEN by A cos(theta). Bank B's
swing is its coupling ratio times that, and the model takes it whole.

The tail's static current at a code comes from the tail table, with the pair's gate-source voltage moved for
its width by the gm of the running rows, which goes as W g(I/W). The running current adds the rectified share,
which the running rows give per volt of amplitude, and the amplitude is (2/pi) I R times the efficiency that the
running rows show in their bench tank. The loop gain is gm R/2 with gm at the static current, and the start-up
estimate is the ramp plus the exponential growth from the kick to 90 % of the amplitude.
"""


# the command

SOURCES = ("design/sizing.toml", "design/drawn.toml", "design/unit_cells.csv", "design/tail_currents.txt",
           "design/spiral_em.csv")


def model_of(sizing, drawn_path, table_path, tail_path, em_path, limits):
    targets = read_targets(sizing)
    drawn = read_drawn(drawn_path)
    table = Table.read(table_path)
    try:
        tail = read_tail_table(tail_path)
    except RuntimeError as error:
        raise SizingError(str(error)) from None
    spiral_model = read_spiral_em(em_path, drawn)
    return Model(table, tail, drawn, targets, spiral_model, conditions(limits))


def size(sizing, drawn_path, table_path, tail_path, em_path, limits):
    """(outcome, model); the outcome holds no chosen design where no choice covers the span and starts."""
    model = model_of(sizing, drawn_path, table_path, tail_path, em_path, limits)
    return search(model, model.drawn, model.targets), model


def summary(prediction):
    lines = ["chosen: " + ", ".join(f"{key} {value:g}" for key, value in prediction.design.choice.items()),
             f"coverage margin {prediction.margin:.2f} %"]
    for (corner, kind), (low, high) in prediction.coverage.items():
        lines.append(f"  {corner:9} {kind:11} f_low {low:.3f} GHz, f_high {high:.3f} GHz")
    lines += [f"missed: {text}" for _, text in prediction.failures]
    return "\n".join(lines)
