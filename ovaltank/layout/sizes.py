import math
import tomllib
from pathlib import Path

from ovaltank.inputs import text
from ovaltank.spiral import Spiral

from .tech import um

LENGTHS = {
    "pair": ("finger_width", "length"),
    "coarse_unit": ("mim_width", "mim_length", "switch_finger_width", "switch_length",
                    "pulldown_width", "pulldown_length", "pullup_width", "pullup_length",
                    "divider_width", "divider_length"),
    "spiral": ("width", "spacing", "outer_diameter", "lead_length"),
    "fine_unit": ("cap_width", "cap_length", "pullup_width", "pullup_length", "pulldown_width", "pulldown_length",
                  "upper_width", "upper_length", "middle_width", "middle_length", "diode_width", "diode_length"),
    "varactor": ("a_finger_width", "a_length", "b_finger_width", "b_length", "mim_width", "mim_length",
                 "resistor_width", "resistor_length"),
    "tail": ("resistor_width", "resistor_length", "switch_finger_width", "switch_length"),
}
COUNTS = {
    "pair": ("fingers",),
    "coarse_unit": ("switch_fingers", "divider_segments"),
    "spiral": ("turns",),
    "fine_unit": (),
    "varactor": ("a_fingers", "b_fingers"),
    "tail": ("switch_fingers",),
}
SPIRAL_GEOMETRY = ("turns", "width", "spacing", "outer_diameter")
# sections with a second drawn size, [second.NAME], whose keys replace the first size's
SECOND = ("pair", "coarse_unit", "fine_unit", "varactor", "tail")
# drawn variants, [VARIANT.NAME], each of the kinds named here, and what the refusal calls it
VARIANTS = {"second": ("a second size", SECOND), "narrow": ("a narrow variant", ("coarse_unit",))}


class SizeError(ValueError):
    pass


def _section(design, path, name):
    if name not in design:
        raise SizeError(f"{path}: no [{name}] section")
    if not isinstance(design[name], dict):
        raise SizeError(f"{path}: {name} is not a section")
    return design[name]


def _length(section, name, key, path):
    if key not in section:
        raise SizeError(f"{path}: [{name}] {key} is missing")
    value = section[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizeError(f"{path}: [{name}] {key} is not a length in um: {value!r}")
    if not math.isfinite(value):
        raise SizeError(f"{path}: [{name}] {key} is not a finite length: {value!r}")
    if not value > 0:
        raise SizeError(f"{path}: [{name}] {key} must be positive, not {value}")
    try:
        um(value)
    except ValueError as error:
        raise SizeError(f"{path}: [{name}] {key}: {error}") from None
    return value


def _count(section, name, key, path):
    if key not in section:
        raise SizeError(f"{path}: [{name}] {key} is missing")
    value = section[key]
    if isinstance(value, float) and value.is_integer():
        value = int(value)
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizeError(f"{path}: [{name}] {key} is not a whole number: {value!r}")
    if value < 1:
        raise SizeError(f"{path}: [{name}] {key} must be at least 1, not {value}")
    return value


def _current(section, name, key, path):
    value = section[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizeError(f"{path}: [{name}] {key} is not a current in mA: {value!r}")
    if not math.isfinite(value) or not value > 0:
        raise SizeError(f"{path}: [{name}] {key} must be a positive current in mA, not {value}")
    return value


def _offsets(value, path):
    """The sizing's signed tail code offset of each of the 16 coarse bands from the trimmed code."""
    if (not isinstance(value, list) or len(value) != 16
            or not all(isinstance(item, int) and not isinstance(item, bool) and -15 <= item <= 15 for item in value)):
        raise SizeError(f"{path}: [tail] band_offsets must be 16 whole numbers from -15 to 15, not {value!r}")
    return value


def _checked(section, name, kind, path):
    values = {key: _length(section, name, key, path) for key in LENGTHS[kind]}
    values.update({key: _count(section, name, key, path) for key in COUNTS[kind]})
    if kind == "pair" and values["fingers"] % 4:
        raise SizeError(f"{path}: [{name}] fingers must be a multiple of 4 for the A B B A order "
                        f"of two-finger units, not {values['fingers']}")
    return values


def _variants(design, first, path, variant):
    """{"VARIANT.NAME": sizes} of each [VARIANT.NAME] section: the first size with its keys replaced."""
    if variant not in design:
        return {}
    sections = _section(design, path, variant)
    what, kinds = VARIANTS[variant]
    found = {}
    for kind, overrides in sections.items():
        name = f"{variant}.{kind}"
        if kind not in kinds:
            raise SizeError(f"{path}: [{name}] is no cell with {what}; those are {', '.join(kinds)}")
        if not isinstance(overrides, dict):
            raise SizeError(f"{path}: {name} is not a section")
        unknown = [key for key in overrides if key not in LENGTHS[kind] + COUNTS[kind]]
        if unknown:
            raise SizeError(f"{path}: [{name}] {unknown[0]} is no size of [{kind}]")
        found[name] = _checked({**first[kind], **overrides}, name, kind, path)
        base = _checked(first[kind], kind, kind, path)
        same = [key for key in overrides if found[name][key] == base[key]]
        if same:
            raise SizeError(f"{path}: [{name}] {same[0]} = {overrides[same[0]]} equals the first size's; "
                            f"{what} sets only the keys in which it differs")
    return found


def kind(name):
    """The cell section whose keys a section of the sizes holds: pair for pair and second.pair alike."""
    return name.rpartition(".")[2]


def read(path):
    """Checked sizes of every cell from the design file, lengths in um as written.

    Both views take their sizes from here, so a key either of them needs is
    checked, and named, before anything is drawn or written. Each [second.NAME]
    section gives "second.NAME", the first size with that section's keys replaced,
    and [narrow.coarse_unit] gives "narrow.coarse_unit" in the same way.
    """
    path = Path(path)
    try:
        design = tomllib.loads(text(path, SizeError))
    except OSError as error:
        raise SizeError(f"{path}: cannot read the design file: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: {error}") from None
    sizes = {name: _checked(_section(design, path, name), name, name, path) for name in LENGTHS}
    if "trim_current_ma" in design["tail"]:
        sizes["tail"]["trim_current_ma"] = _current(design["tail"], "tail", "trim_current_ma", path)
    if "band_offsets" in design["tail"]:
        sizes["tail"]["band_offsets"] = _offsets(design["tail"]["band_offsets"], path)
    for variant in VARIANTS:
        sizes.update(_variants(design, {name: design[name] for name in LENGTHS}, path, variant))
    return sizes


def spiral(section, path):
    """The drawn spiral of a checked [spiral] section, lengths in um."""
    try:
        return Spiral(**{key: section[key] for key in SPIRAL_GEOMETRY})
    except ValueError as error:
        raise SizeError(f"{path}: [spiral] {error}") from None


def load(path):
    """Sizes of the drawn cells from the design file, lengths in database units."""
    return {name: {key: um(value) if key in LENGTHS[kind(name)] else value for key, value in values.items()}
            for name, values in read(path).items()}
