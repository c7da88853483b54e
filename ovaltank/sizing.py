"""`ovaltank size`: the core's sizes from the extracted unit-cell table, the spiral expression and the tail table.

Capacitances are differential in fF, loss conductances differential in uS, frequencies in GHz, currents in mA,
voltages in V and resistances in ohm, unless a name says otherwise. The plan's Sizing and Operating point sections
in ../shared/architecture.md give the rules; doc/sizing.rst states the model and its results.
"""

import math
import re
import tomllib
from dataclasses import dataclass, field, replace

from ovaltank import calibration, characterise, inductor, tank
from ovaltank import running as running_bench
from ovaltank.inputs import text as file_text
from ovaltank.kit import (
    CORNER_FACTORS,
    DEVICE_VOLTAGE_LIMIT,
    METAL_TEMPERATURE_COEFFICIENTS,
    REFERENCE_TEMPERATURE,
)
from ovaltank.layout import sizes as drawn_sizes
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
    "coarse_switch_scale": ("coarse_unit", "switch_scale", False),
    "trim_current_ma": ("tail", "trim_current_ma", False),
}
INTERPOLATED = {"pair": "pair", "coarse_unit": "coarse", "fine_unit": "fine", "varactor": "varactor", "tail": "tail"}
# the two drawn tail arrays, each with its own rows in the tail table
TAILS = ("vco10g_tail", "vco10g_tail_second")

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
    "current": {"core_ma": POSITIVE, "running_ma": POSITIVE, "headroom_ratio": Bound(1.0)},
    "startup": {"max_ns": POSITIVE, "margin_pct": PERCENT, "kick_fc": POSITIVE, "ramp_ns": NOT_NEGATIVE,
                "min_amplitude_v": POSITIVE},
    "voltage": {"max_v": Bound(0.0, DEVICE_VOLTAGE_LIMIT, low_open=True), "vtunen_max_v": NOT_NEGATIVE,
                "fine_low_v": NOT_NEGATIVE},
    "tank": {"load_ff_per_side": NOT_NEGATIVE, "feed_ff": NOT_NEGATIVE, "noise_factor": Bound(1.0),
             "offset_mhz": POSITIVE, "carrier_ghz": POSITIVE},
    "faults": {"metal1_length_um": POSITIVE, "metal1_width_um": POSITIVE, "faulted_loop_gain": POSITIVE,
               "phase_noise_dbc": Bound(high=0.0, high_open=True)},
    "calibration": {"max_move_pct": PERCENT},
}
# every value of a range: the design's lengths and the trim current are positive, the counts at least 1
CHOICE_BOUNDS = {key: Bound(1, whole=True) if whole else POSITIVE for key, (_, _, whole) in CHOICES.items()}
CHOICE_BOUNDS["coarse_switch_scale"] = Bound(0.0, 1.0, low_open=True)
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
    attempts: tuple = ()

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
    return Targets(values, feeds, ranges, str(path), _attempts(document.get("attempt"), path))


# what an attempt's drawn cells gave each lever of the study, and where the figure was measured
DELIVERED_KEYS = ("lever", "study", "drawn", "source")


def _attempts(entries, path):
    """The [[attempt]] entries: what each attempt at start-up changed, and the figures of each but the last."""
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise SizingError(f"{path}: no [[attempt]] entry, which says what the current attempt at start-up changed")
    for number, entry in enumerate(entries, start=1):
        change = entry.get("change")
        if not isinstance(change, str) or not change.strip():
            raise SizingError(f"{path}: [[attempt]] {number} has no change")
        if number < len(entries):
            for key in ("loop_gain", "t90_ns", "amplitude_v"):
                if key not in entry:
                    raise SizingError(f"{path}: [[attempt]] {number} has no {key}, which an earlier attempt records")
                # a start-up that never settles records t90_ns = inf, as this run's row prints it
                if key == "t90_ns" and entry[key] == math.inf:
                    continue
                NOT_NEGATIVE.check(entry[key], f"{path}: [[attempt]] {number} {key}")
        delivered = entry.get("delivered", [])
        if not isinstance(delivered, list) or not all(isinstance(item, dict) for item in delivered):
            raise SizingError(f"{path}: [[attempt]] {number} delivered must be [[attempt.delivered]] tables")
        for item in delivered:
            missing = [key for key in DELIVERED_KEYS if not isinstance(item.get(key), str) or not item[key].strip()]
            unknown = sorted(set(item) - set(DELIVERED_KEYS))
            if missing or unknown:
                raise SizingError(f"{path}: [[attempt]] {number} has a delivered lever with "
                                  + (f"no {', '.join(missing)}" if missing else f"unknown keys {', '.join(unknown)}"))
    return tuple(entries)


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
    narrow: dict = field(default_factory=dict)


def read_drawn(path):
    """The drawn sizes as ovaltank.layout.sizes reads them, with the keys each second size replaces."""
    try:
        sizes = drawn_sizes.read(path)
    except ValueError as error:
        raise SizingError(str(error)) from None
    first = {name: values for name, values in sizes.items() if "." not in name}
    overrides = {}
    for section in INTERPOLATED:
        second = sizes.get(f"second.{section}")
        if second is None:
            raise SizingError(f"{path}: no [second.{section}]; the table needs two drawn sizes of it")
        overrides[section] = {key: value for key, value in second.items() if value != first[section][key]}
    if "trim_current_ma" not in first["tail"]:
        raise SizingError(f"{path}: [tail] trim_current_ma is missing")
    narrow = sizes.get("narrow.coarse_unit")
    narrow = {} if narrow is None else {key: value for key, value in narrow.items()
                                        if value != first["coarse_unit"][key]}
    return Drawn(first, overrides, first["tail"]["trim_current_ma"], str(path), narrow)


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

EM_DRAWN = "design/spiral_em_drawn.csv"
EM_FAR = "design/spiral_em_far.csv"
SPIRAL_LINE = re.compile(r"# spiral: turns (\S+), width (\S+) um, spacing (\S+) um, outer diameter (\S+) um, "
                         r"lead length (\S+) um(,|$)")


@dataclass(frozen=True)
class SolvedSpiral:
    """One EM table at its finest mesh: the solved spiral, its L over the closed form at 10 GHz, and its R."""

    spiral: Spiral
    lead_length: float
    em_ratio: float
    resistance: tuple
    path: str

    @property
    def squares(self):
        return self.spiral.track_length / self.spiral.width

    def resistance_at(self, frequency):
        """R in ohm at 27 C: linear between the table's frequencies, and with the root of frequency beyond them."""
        points = self.resistance
        if frequency <= points[0][0]:
            return points[0][1] * math.sqrt(frequency / points[0][0])
        if frequency >= points[-1][0]:
            return points[-1][1] * math.sqrt(frequency / points[-1][0])
        for (f0, r0), (f1, r1) in zip(points, points[1:]):
            if frequency <= f1:
                return r0 + (r1 - r0) * (frequency - f0) / (f1 - f0)
        raise SizingError(f"{frequency:g} GHz is off the table's frequencies")


@dataclass(frozen=True)
class SpiralModel:
    """The solved spirals' EM figures, which set a candidate spiral's series resistance and EM L.

    A candidate's R is its squares, track length over width, times the EM resistance per square, linear in width
    between the solved spirals on either side of it and held beyond them. Width is the one axis on which the
    solves have a point in the middle. The diameter and the spacing are not interpolated, so a width between the
    chosen and the far spiral takes part of the far spiral's larger diameter with it (doc/spiral.rst). The EM L
    over the closed form is interpolated in width in the same way. The drawn spiral also sets the scale of the
    screen's estimate of a candidate's capacitance.
    """

    solved: tuple
    reference: Spiral
    capacitance_ff: float
    lead_length: float
    drawn: dict = field(default_factory=dict, compare=False)

    def _in_width(self, spiral, figure):
        solved = self.solved
        if spiral.width <= solved[0].spiral.width:
            return figure(solved[0])
        if spiral.width >= solved[-1].spiral.width:
            return figure(solved[-1])
        for low, high in zip(solved, solved[1:]):
            if spiral.width <= high.spiral.width:
                return between(spiral.width, low.spiral.width, high.spiral.width, figure(low), figure(high))
        raise SizingError(f"spiral width {spiral.width:g} um lies off the solved spirals")

    def em_ratio(self, spiral):
        """The EM L over the closed form at 10 GHz, linear in width between the solved spirals."""
        return self._in_width(spiral, lambda solved: solved.em_ratio)

    def resistance_at(self, spiral, frequency, temperature):
        """Series resistance in ohm: the candidate's squares times the EM R per square, at the metal's temperature."""
        per_square = self._in_width(spiral, lambda solved: solved.resistance_at(frequency) / solved.squares)
        return per_square * spiral.track_length / spiral.width * metal_factor(temperature, "TopMetal2")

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


def read_solved_spiral(path):
    """One EM table: the sizes on its spiral line, and at its finest mesh L over the closed form at 10 GHz and R."""
    try:
        numbered = list(enumerate(file_text(path, SizingError).splitlines(), start=1))
    except OSError:
        raise SizingError(f"no spiral EM table at {path}") from None
    spiral, lead = _solved_sizes(path, numbered)
    lines = [(number, line) for number, line in numbered if line and not line.startswith("#")]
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
    for row in kept:
        if row["inductance_ph"] <= 0 or row["resistance_ohm"] <= 0:
            raise SizingError(f"{path}: L and R must be positive at {row['frequency_ghz']:g} GHz")
    ratio = at_ten[0]["inductance_ph"] * 1e-12 / spiral.inductance
    resistance = tuple((row["frequency_ghz"], row["resistance_ohm"]) for row in kept)
    return SolvedSpiral(spiral, lead, ratio, resistance, str(path))


def _solved_sizes(path, numbered):
    """The solved spiral and its lead length from the table's spiral line, which `ovaltank em` writes."""
    found = [(number, line) for number, line in numbered if line.startswith("# spiral:")]
    if len(found) != 1:
        raise SizingError(f"{path}: {'no' if not found else 'more than one'} '# spiral:' line with the solved "
                          f"spiral's sizes; `ovaltank em --design` writes it")
    number, line = found[0]
    match = SPIRAL_LINE.match(line)
    if not match:
        raise SizingError(f"{path}:{number}: the spiral line does not read '# spiral: turns N, width W um, spacing "
                          f"S um, outer diameter D um, lead length L um': {line!r}")
    names = ("turns", "width", "spacing", "outer_diameter", "lead_length")
    values = {name: _number(_float(text, f"{path}:{number}: {name}"), f"{path}:{number}: {name}", name == "turns")
              for name, text in zip(names, match.groups())}
    try:
        spiral = Spiral(**{name: values[name] for name in names[:4]})
    except ValueError as error:
        raise SizingError(f"{path}:{number}: {error}") from None
    return spiral, POSITIVE.check(values["lead_length"], f"{path}:{number}: lead_length")


def read_spiral_em(paths, drawn):
    """The solved spirals of the EM tables in order of width, with the drawn spiral as the capacitance's scale."""
    solved = sorted((read_solved_spiral(path) for path in paths), key=lambda each: each.spiral.width)
    for low, high in zip(solved, solved[1:]):
        if math.isclose(low.spiral.width, high.spiral.width):
            raise SizingError(f"{low.path} and {high.path} both solve a spiral {low.spiral.width:g} um wide, and "
                              f"the R per square is interpolated in width")
    lead = drawn.first["spiral"]["lead_length"]
    for each in solved:
        # the EM figures hold the leads, so a solve with other leads would not be the candidates' figures
        if not math.isclose(each.lead_length, lead):
            raise SizingError(f"{each.path}: the solved spiral's leads are {each.lead_length:g} um, and the sizing "
                              f"draws its candidates with the {lead:g} um of {drawn.path}")
    reference = drawn_sizes.spiral(drawn.first["spiral"], drawn.path)
    return SpiralModel(tuple(solved), reference, spiral_capacitance(reference, lead), lead)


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
    tail: float = 0.0
    coarse_switch: float = 1.0


@dataclass(frozen=True)
class Design:
    choice: dict
    sections: dict
    capacitors: Capacitors
    trim_current_ma: float


def switch_scale(drawn):
    """The narrow coarse unit's switch over the first unit's, in gate width; 1 where no narrow unit is drawn."""
    if not drawn.narrow:
        return 1.0
    first, narrow = drawn.first["coarse_unit"], {**drawn.first["coarse_unit"], **drawn.narrow}
    return (narrow["switch_fingers"] * narrow["switch_finger_width"]
            / (first["switch_fingers"] * first["switch_finger_width"]))


def tail_fraction(drawn, length):
    """How far a tail of rppd `length` lies from the first drawn tail towards the second, in conductance 1/L."""
    first = drawn.first["tail"]["resistor_length"]
    second = drawn.second["tail"].get("resistor_length", first)
    if math.isclose(first, second):
        return 0.0
    return (1 / length - 1 / first) / (1 / second - 1 / first)


def design_of(drawn, choice):
    """The sections of design/vco10g.toml and the tank's figures for one choice of the open ranges."""
    sections = {name: dict(values) for name, values in drawn.first.items()}
    for key, (section, name, _) in CHOICES.items():
        if key not in choice or section == "spiral" or key in ("trim_current_ma", "coarse_switch_scale"):
            continue
        if section in INTERPOLATED:
            sections[section] = section_at(drawn, section, name, choice[key])
        elif not math.isclose(choice[key], drawn.first[section][name]):
            raise SizingError(f"[ranges] {key} = {choice[key]:g} is not the drawn {drawn.first[section][name]:g}; "
                              f"the table holds one drawn {section} only")
    sections["coarse_unit"]["mim_length"] = sections["coarse_unit"]["mim_width"]
    scale = choice.get("coarse_switch_scale", 1.0)
    if scale != 1.0:
        narrowest = switch_scale(drawn)
        unrounded = unrounded_fingers(drawn, sections["coarse_unit"]["mim_width"])
        half_finger = 0.5 / unrounded
        if not narrowest - half_finger <= scale <= 1.0 + half_finger:
            raise SizingError(f"coarse_switch_scale = {scale:g} lies outside the drawn switches {narrowest:g} to 1")

        # the drawn switch takes whole fingers, so the model's scale is the rounded one
        sections["coarse_unit"]["switch_fingers"] = max(1, round(unrounded * scale))
        scale = sections["coarse_unit"]["switch_fingers"] / unrounded
    for name in ("turns", "width", "spacing", "outer_diameter"):
        key = f"spiral_{name}" if name == "turns" else f"spiral_{name}_um"
        sections["spiral"][name] = choice[key]
    try:
        spiral = Spiral(**{name: sections["spiral"][name] for name in ("turns", "width", "spacing", "outer_diameter")})
    except ValueError as error:
        raise SizingError(f"spiral: {error}") from None
    # a tail between the drawn ones keeps an even count of switch fingers, which its layout needs
    sections["tail"]["switch_fingers"] = 2 * round(sections["tail"]["switch_fingers"] / 2)
    capacitors = Capacitors(measure("pair", sections["pair"]), measure("coarse", sections["coarse_unit"]),
                            measure("fine", sections["fine_unit"]), measure("varactor", sections["varactor"]), spiral,
                            tail=tail_fraction(drawn, sections["tail"]["resistor_length"]), coarse_switch=scale)
    sections["tail"]["trim_current_ma"] = choice["trim_current_ma"]
    return Design(dict(choice), sections, capacitors, choice["trim_current_ma"])


def read_chosen(path, drawn):
    """The design that `ovaltank size` wrote to design/vco10g.toml, as a choice of the open ranges."""
    try:
        sizes = drawn_sizes.read(path)
    except ValueError as error:
        raise SizingError(str(error)) from None
    if "trim_current_ma" not in sizes["tail"]:
        raise SizingError(f"{path}: [tail] trim_current_ma is missing")
    choice = {key: sizes[section][name] for key, (section, name, _) in CHOICES.items() if name in sizes[section]}
    family = section_at(drawn, "coarse_unit", "mim_width", choice["coarse_mim_um"])["switch_fingers"]
    choice["coarse_switch_scale"] = 1.0 if family == sizes["coarse_unit"]["switch_fingers"] else \
        sizes["coarse_unit"]["switch_fingers"] / unrounded_fingers(drawn, choice["coarse_mim_um"])
    return design_of(drawn, choice)


def unrounded_fingers(drawn, mim):
    """The family's switch fingers at a MIM width before they are rounded to a whole count."""
    first = drawn.first["coarse_unit"]
    second = {**first, **drawn.second["coarse_unit"]}
    fraction = (mim - first["mim_width"]) / (second["mim_width"] - first["mim_width"])
    return first["switch_fingers"] + fraction * (second["switch_fingers"] - first["switch_fingers"])


@dataclass(frozen=True)
class TankPoint:
    frequency: float
    capacitance: float
    inductance: float
    q: float
    q_printed: float
    resistance: float
    groups: dict
    losses: dict = field(default_factory=dict, compare=False)


@dataclass(frozen=True)
class Running:
    """The pair's running state at one corner, from the table's running rows."""

    width: float
    code: int
    static: float
    gm: float
    gds: float
    slope: float
    gds_slope: float
    rectified: float
    efficiency: float
    increment: float
    drain_low: float
    amplitude: float


@dataclass(frozen=True)
class Levers:
    """Changes to the drawn cells that the lever study tries, each neutral by default.

    coarse_loss and spiral_resistance scale the coarse bank's loss and the spiral's series resistance,
    pair_wiring_ff_per_um takes capacitance off the pair per um of device width, tail_current scales the tail
    table's currents, and coarse_ratio sets the coarse unit's on/off ratio by narrowing its switch.
    """

    coarse_loss: float = 1.0
    spiral_resistance: float = 1.0
    pair_wiring_ff_per_um: float = 0.0
    tail_current: float = 1.0
    coarse_ratio: float | None = None


@dataclass(frozen=True)
class Calibration:
    """The ratio of the transient loop gain to the estimate, at each drawn pair width (design/startup_calibration.csv)."""

    points: tuple
    path: str
    rows: tuple = ()

    def ratio(self, width):
        """Linear in width through the drawn sizes, and on the same line beyond them."""
        if len(self.points) == 1:
            return self.points[0][1]
        (w0, r0), (w1, r1) = self.points[0], self.points[-1]
        return between(width, w0, w1, r0, r1)


UNCALIBRATED = Calibration(((1.0, 1.0),), "no calibration")


def calibration_move(used, fresh, width):
    """How far in percent the ratio at `width` of a fresh calibration lies from the one in use."""
    return abs(fresh.ratio(width) / used.ratio(width) - 1) * 100


class Model:
    def __init__(self, table, tail, drawn, targets, spiral_model, corners, calibration=UNCALIBRATED,
                 levers=Levers()):
        self.calibration = calibration
        self.levers = levers
        self.table = table
        self.tail = tail
        self.drawn = drawn
        self.targets = targets
        self.spiral_model = spiral_model
        self.corners = corners
        self.cache = {}
        # tank, group and trim figures of one design, which a search drops after each candidate
        self.designs = {}
        self.running = {name: self._running(name) for name in corners}
        states = [row_state for (cell, view, _, row_state) in table.entries
                  if cell == FAMILIES["varactor"][0] and view == "extracted"]
        self.tuning_states = sorted({characterise.tuning_of(state): state for state in states}.items())
        if len(self.tuning_states) < 2:
            raise SizingError(f"{table.path}: no varactor curve")

    def with_levers(self, levers):
        return Model(self.table, self.tail, self.drawn, self.targets, self.spiral_model, self.corners,
                     self.calibration, levers)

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

    def coarse(self, mim, corner, code, frequency, temperature, switch=1.0):
        per_unit, per_row, sizes, rows = self.coarse_terms(corner, frequency, temperature)
        row = between(mim, sizes[0], sizes[1], rows[0], rows[1])
        off = self.cell("coarse_unit", corner, "off", mim, frequency, temperature)
        value = off.scaled(15 * self._narrowed(mim, corner, frequency, temperature)[0])
        value = value + per_unit.scaled(15) + per_row.scaled(row)
        for bit in range(BITS_COARSE):
            if code >> bit & 1:
                value = value + self.coarse_step(mim, corner, bit, frequency, temperature)
        if switch != 1.0:
            value = value + self.narrow_delta("coarse", corner, code, frequency, temperature).scaled(
                self.narrowing(mim, switch))
        return Point(value.capacitance, value.loss * self.levers.coarse_loss)

    def coarse_unit(self, mim, corner, state, frequency, temperature, switch=1.0):
        """The coarse unit's on or off state at a MIM and a switch scale."""
        value = self.cell("coarse_unit", corner, state, mim, frequency, temperature)
        if switch == 1.0:
            return value
        return value + self.narrow_delta("coarse_unit", corner, state, frequency, temperature).scaled(
            self.narrowing(mim, switch))

    def narrowing(self, mim, switch):
        """How much of the narrow unit's change a switch scale takes at a MIM size.

        Between the family's switch (scale 1) and the narrow unit's, the change is linear in the switch's gate
        width, and at another MIM it grows with the family's switch, whose fingers move with the MIM.
        """
        narrowest = switch_scale(self.drawn)
        if narrowest == 1.0:
            raise SizingError(f"{self.drawn.path}: no [narrow.coarse_unit], so the coarse switch has one size")
        first, second = self.drawn.first["coarse_unit"], {**self.drawn.first["coarse_unit"],
                                                          **self.drawn.second["coarse_unit"]}
        family = between(mim, measure("coarse_unit", first), measure("coarse_unit", second),
                         first["switch_fingers"], second["switch_fingers"])
        return (1 - switch) / (1 - narrowest) * family / first["switch_fingers"]

    def narrow_delta(self, family, corner, state, frequency, temperature):
        """The narrow cell less the first drawn one, at the first MIM: a unit's state, or a bank's code composed
        from its clear and single-bit states."""
        key = ("narrow_delta", family, corner, state, frequency, temperature)
        if key not in self.cache:
            first = FAMILIES[family][0]

            def delta(name):
                return (self.drawn_cell(f"{first}_narrow", corner, name, frequency, temperature)
                        - self.drawn_cell(first, corner, name, frequency, temperature))

            if family == "coarse_unit":
                self.cache[key] = delta(state)
            else:
                clear = delta("clear")
                value = clear
                for bit in range(BITS_COARSE):
                    if state >> bit & 1:
                        value = value + delta(f"bit{bit}") - clear
                self.cache[key] = value
        return self.cache[key]

    def coarse_step(self, mim, corner, bit, frequency, temperature):
        key = ("coarse_step", mim, corner, bit, frequency, temperature)
        if key not in self.cache:
            self.cache[key] = self._coarse_step(mim, corner, bit, frequency, temperature)
        return self.cache[key]

    def _coarse_step(self, mim, corner, bit, frequency, temperature):
        first, second, figure = FAMILIES["coarse"]
        steps = [self.drawn_cell(cell, corner, f"bit{bit}", frequency, temperature)
                 - self.drawn_cell(cell, corner, "clear", frequency, temperature) for cell in (first, second)]
        x1, x2 = self.table.size(first, figure), self.table.size(second, figure)
        step = Point(between(mim, x1, x2, steps[0].capacitance, steps[1].capacitance),
                     between(mim, x1, x2, steps[0].loss, steps[1].loss))
        off_factor, loss_factor = self._narrowed(mim, corner, frequency, temperature)
        if off_factor == 1.0:
            return step
        off = self.cell("coarse_unit", corner, "off", mim, frequency, temperature)
        return Point(step.capacitance + off.capacitance * (1 - off_factor) * 2**bit, step.loss * loss_factor)

    def _narrowed(self, mim, corner, frequency, temperature):
        """(factor on a unit's off C, factor on a step's loss) of a switch narrowed to the lever's on/off ratio.

        The unit's off C is its on C over the ratio. The switch's own C, in series with the MIMs, is
        C_on / (ratio - 1), and its on-resistance goes as the inverse of that, so the step's loss, taken here as
        the switch's alone, grows by (new ratio - 1) / (old ratio - 1).
        """
        if self.levers.coarse_ratio is None:
            return 1.0, 1.0
        on = self.cell("coarse_unit", corner, "on", mim, frequency, temperature)
        off = self.cell("coarse_unit", corner, "off", mim, frequency, temperature)
        ratio = on.capacitance / off.capacitance
        if self.levers.coarse_ratio <= ratio:
            return 1.0, 1.0
        return ratio / self.levers.coarse_ratio, (self.levers.coarse_ratio - 1) / (ratio - 1)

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
        key = ("varactor", width, corner, tuning, amplitude, frequency, temperature)
        if key not in self.cache:
            self.cache[key] = self._varactor(width, corner, tuning, amplitude, frequency, temperature)
        return self.cache[key]

    def _varactor(self, width, corner, tuning, amplitude, frequency, temperature):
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
        wiring = self.levers.pair_wiring_ff_per_um * capacitors.pair_width
        return Point(tail_off.capacitance + running.increment * capacitors.pair_width - wiring, tail_off.loss)

    # the tank

    def inductance(self, spiral, kind):
        return spiral.inductance * (self.spiral_model.em_ratio(spiral) if kind == "em" else 1.0)

    def tank(self, capacitors, condition, code, fine, tuning, amplitude, kind="closed_form", temperature=None,
             feeds=None):
        temperature = condition.temperature if temperature is None else temperature
        key = (capacitors, condition, code, fine, round(tuning, 4), round(amplitude, 2), kind, temperature,
               None if feeds is None else tuple(sorted((group, tuple(sorted(feed.items())))
                                                       for group, feed in feeds.items())))
        if key not in self.designs:
            self.designs[key] = self._tank(capacitors, condition, code, fine, tuning, round(amplitude, 2), kind,
                                           temperature, feeds or self.targets.feeds)
        return self.designs[key]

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
        if key not in self.designs:
            self.designs[key] = {
                "pair": self.pair(capacitors, corner, frequency, temperature),
                "coarse": self.coarse(capacitors.coarse_mim, corner, code, frequency, temperature,
                                      capacitors.coarse_switch),
                "fine": self.fine(capacitors.fine_cap, corner, fine, frequency, temperature),
                "varactor": self.varactor(capacitors.varactor_width, corner, tuning, amplitude, frequency,
                                          temperature),
            }
        return self.designs[key]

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
        series *= self.levers.spiral_resistance
        q_spiral = omega * inductance / series
        q_inductor = tank.inductor_equivalent_q(hertz, inductance, q_spiral,
                                                _feed(feeds["inductor"], temperature, resistor))
        weighted, printed = 1 / q_inductor, 1 / q_inductor
        # each group's share of 1/Q, its own and its feed's
        losses = {"inductor": (1 / q_spiral, 1 / q_inductor - 1 / q_spiral)}
        for name, point in groups.items():
            q_group = 2 * math.pi * frequency * point.capacitance / point.loss
            q_equivalent = tank.capacitor_equivalent_q(hertz, point.capacitance * 1e-15, q_group,
                                                       _feed(feeds[name], temperature, resistor))
            share = point.capacitance / total
            weighted += share / q_equivalent
            printed += 1 / q_equivalent
            losses[name] = (share / q_group, share * (1 / q_equivalent - 1 / q_group))
        q = 1 / weighted
        return TankPoint(frequency, total, inductance, q, 1 / printed, q * omega * inductance, groups, losses)

    # the operating point

    def _running(self, corner):
        cell = FAMILIES["pair"][0]
        rows = [self.table.row(cell, corner, state) for state in ("running", "running_below")]
        figures = []
        for row in rows:
            bias = row["bias"]
            for name in ("code", "i_static_ua", "gm_ms", "gds_ms", "v_amplitude_v", "v_drain_low_v"):
                if name not in bias:
                    raise SizingError(f"{self.table.path}: {cell} {row['state']} at {corner} has no {name}")
            figures.append(bias)
        width = self.table.size(cell, "width_um")
        statics = [figure["i_static_ua"] / 1000 for figure in figures]
        gms = [figure["gm_ms"] for figure in figures]
        if min(statics) <= 0 or min(gms) <= 0 or math.isclose(statics[0], statics[1]):
            raise SizingError(f"{self.table.path}: the running rows at {corner} give no slope of gm with current")
        slope = math.log(gms[0] / gms[1]) / math.log(statics[0] / statics[1])
        gds = [figure["gds_ms"] for figure in figures]
        if min(gds) <= 0:
            raise SizingError(f"{self.table.path}: the running rows at {corner} give a gds that is not positive")
        gds_slope = math.log(gds[0] / gds[1]) / math.log(statics[0] / statics[1])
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
        return Running(width, code, statics[0], gms[0], gds[0], slope, gds_slope, rectified, efficiency, increment,
                       bias["v_drain_low_v"], amplitude)

    def gm(self, corner, width, current):
        """gm of one device in mS at a pair's static current, from the running rows: gm = W g(I/W)."""
        running = self.running[corner]
        return running.gm * (width / running.width) ** (1 - running.slope) * (current / running.static) ** running.slope

    def gds(self, corner, current):
        """gds of one device in mS at a pair's static current, on the power law of the two running rows.

        At one current gds hardly moves with the width, since it goes as I_D over the channel's Early voltage.
        """
        running = self.running[corner]
        return running.gds * (current / running.static) ** running.gds_slope

    def loop_gain(self, corner, width, current, resistance):
        """(calibrated, estimated) loop gain of the pair across a tank: (gm - gds) R/2, times the calibration."""
        estimate = (self.gm(corner, width, current) - self.gds(corner, current)) * 1e-3 * resistance / 2
        return estimate * self.calibration.ratio(width), estimate

    def static(self, condition, code, width, tail=0.0):
        """The tail's static current in mA at a code, the pair's gate-source voltage moved for its width.

        `tail` is the fraction of the way from the first drawn tail to the second in the conductance of its rppd,
        and the current and V_TAIL of a code are linear in it between the two tails' rows. The table's pair is
        the first drawn one. At a fixed current, V_GS moves by -I_D/gm per unit of ln W, with gm going as
        W^(1 - slope); the tail's resistance then carries its current over the changed V_TAIL.
        """
        rows = []
        for cell, weight in zip(TAILS, (1 - tail, tail)):
            if weight == 0:
                continue
            key = (cell, "extracted", condition.tail_corner)
            if key not in self.tail:
                raise SizingError(f"the tail table has no {cell} extracted {condition.tail_corner}")
            rows.append((weight, self.tail[key][code]))
        current_ua = sum(weight * row[0] for weight, row in rows)
        v_tail = sum(weight * row[1] for weight, row in rows)
        running = self.running[condition.corner]
        current = current_ua / 1000 * self.levers.tail_current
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
        for code, running in zip(CODES[1:], self.trim_currents(capacitors, condition, feeds)):
            if running is not None and running >= current:
                return code
        return None

    def trim_currents(self, capacitors, condition, feeds=None):
        """The running current in mA of each code from 0001 up, in the lowest band at the trim's 27 C and 1.2 V."""
        key = ("trim", capacitors, condition, None if feeds is None else repr(sorted(feeds.items())))
        if key not in self.designs:
            trim = trim_conditions(condition)
            currents = []
            for code in CODES[1:]:
                static, _ = self.static(trim, code, capacitors.pair_width, capacitors.tail)
                currents.append(self.settle(capacitors, trim, 15, static, feeds=feeds)[1])
            self.designs[key] = currents
        return self.designs[key]

    def forget_designs(self):
        """Drop the figures of every design evaluated so far, and keep those of the cells."""
        self.designs.clear()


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


# the command

SOURCES = ("design/sizing.toml", "design/drawn.toml", "design/unit_cells.csv", "design/tail_currents.txt",
           "design/spiral_em.csv", EM_DRAWN, EM_FAR, "design/startup_calibration.csv")
CALIBRATION_CORNER = "slow_hot"


def read_calibration(path, table):
    """The calibration ratio at each drawn pair width, from the table that `ovaltank calibrate` writes."""
    try:
        rows = calibration.read_table(path)
    except calibration.CalibrationError as error:
        raise SizingError(str(error)) from None
    points = []
    for cell in FAMILIES["pair"][:2]:
        found = [row for row in rows if row["cell"] == cell and row["corner"] == CALIBRATION_CORNER]
        if len(found) != 1:
            raise SizingError(f"{path}: {'no' if not found else 'more than one'} row for {cell} at "
                              f"{CALIBRATION_CORNER}")
        width = table.size(cell, FAMILIES["pair"][2])
        if not math.isclose(found[0]["width_um"], width, rel_tol=1e-3):
            raise SizingError(f"{path}: {cell} is {found[0]['width_um']:g} um wide there and {width:g} um in "
                              f"{table.path}")
        points.append((width, found[0]["ratio"]))
    return Calibration(tuple(sorted(points)), str(path), tuple(rows))


def model_of(sizing, drawn_path, table_path, tail_path, em_path, limits, calibration_path=None, levers=Levers(),
             em_drawn_path=EM_DRAWN, em_far_path=EM_FAR):
    """The tank model; without a calibration file its loop gains are the estimates themselves.

    em_path is the chosen spiral's EM table, em_drawn_path the drawn one's and em_far_path that of the spiral at
    the far end of the ranges.
    """
    targets = read_targets(sizing)
    drawn = read_drawn(drawn_path)
    table = Table.read(table_path)
    try:
        tail = read_tail_table(tail_path)
    except RuntimeError as error:
        raise SizingError(str(error)) from None
    spiral_model = read_spiral_em((em_path, em_drawn_path, em_far_path), drawn)
    ratios = UNCALIBRATED if calibration_path is None else read_calibration(calibration_path, table)
    return Model(table, tail, drawn, targets, spiral_model, conditions(limits), ratios, levers)
