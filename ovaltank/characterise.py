"""The unit-cell table: each unit cell alone in ngspice, schematic and extracted, at the locked corners.

Each run holds the cell's tank ports P and N (OUTP and OUTN of the pair) at VDD through two sources
of 0.5 V each in antiphase, takes the bias at .op and then the differential admittance Y at each
frequency of the table. Y is the mean of the current into P and the current out of N per volt between
them, so C = Im(Y) / w is the capacitance between P and N and Q = Im(Y) / Re(Y). Pins that set the
cell's state are held by sources of their own, whose currents are bias figures like the supply's.
"""

import csv
import io
import math
import os
import re
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from ovaltank import ngspice, wells
from ovaltank.inputs import runs_folder
from ovaltank.inputs import text as file_text
from ovaltank.kit import measured_temperature
from ovaltank.layout import coarse, sizes

BENCH = Path(__file__).resolve().parents[1] / "benches" / "characterise" / "unit.cir.j2"
WELLS = "netlist/wells/{cell}.spice"
DESIGN = "design/drawn.toml"
FREQUENCIES_GHZ = (8.5, 10.0, 11.7)
VIEWS = ("schematic", "extracted")
COLUMNS = ("cell", "view", "corner", "state", "drawn", "frequency_ghz", "c_diff_ff", "q", "i_vdd_ua", "bias")
TIMEOUT = 600
KIT = "ihp-sg13g2"


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Entry:
    cell: str
    state: str
    pins: dict
    held: dict = field(default_factory=dict)
    nodes: tuple = ()
    about: str = ""


def coarse_unit_entries(cell):
    pins = {"P": "p", "N": "n", "B": "b", "VDD": "vdd", "VSS": "0"}
    return (Entry(cell, "on", pins, held={"b": "vdd"}, nodes=("bp1", "bp2"), about="B at VDD, bit set"),
            Entry(cell, "off", pins, held={"b": "0"}, nodes=("bp1", "bp2"), about="B at 0 V, bit clear"))


def pair_entries(cell):
    return (Entry(cell, "tail_off", {"OUTP": "p", "OUTN": "n", "TAIL": "tail", "VDD": "vdd", "VSS": "0"},
                  held={"tail": "vdd"},
                  about="TAIL held at VDD, so that gates, drains and sources of the pair all sit at VDD and it carries "
                        "no current; the running (large-signal) capacitance needs a transient and is not in this "
                        "table"),)


# the varactor's C-V curve: VTUNEP - VTUNEN around the port table's common mode, in 0.1 V steps over the
# tuning range and 0.2 V steps beyond it to +-1.2 V, which a cycle of the tank swing reaches
TUNING_COMMON_MODE = 0.7
TUNING_RANGE = 0.6
TUNING = tuple(tenths / 10 for tenths in (-12, -10, -8, *range(-6, 7), 8, 10, 12))


def tuning_state(tuning):
    return f"vd{tuning:+.1f}"


def tuning_of(state):
    """VTUNEP - VTUNEN in V of a varactor state such as vd+0.2."""
    match = re.fullmatch(r"vd([+-]\d+\.\d+)", state)
    if not match:
        raise CharacteriseError(f"{state!r} is not a varactor state vdSIGNED_VOLTS")
    return float(match[1])


def varactor_entries(cell):
    return tuple(
        Entry(cell, tuning_state(tuning),
              {"OUTP": "p", "OUTN": "n", "VTUNEP": "vtunep", "VTUNEN": "vtunen", "VDD": "vdd", "VSS": "0"},
              held={"vtunep": f"{TUNING_COMMON_MODE + tuning / 2:.2f}",
                    "vtunen": f"{TUNING_COMMON_MODE - tuning / 2:.2f}"},
              about=f"VTUNEP - VTUNEN = {tuning:+.1f} V around {TUNING_COMMON_MODE:g} V")
        for tuning in TUNING)


def fine_entries(cell):
    """Every bit clear, the LSB alone set, and every bit set."""
    pins = {"P": "p", "N": "n", **{f"FINE{bit}": f"fine{bit}" for bit in range(5)}, "VDD": "vdd", "VSS": "0"}
    return tuple(
        Entry(cell, state, pins, held={f"fine{bit}": ("vdd" if bit in set_bits else "0") for bit in range(5)},
              about=about)
        for state, set_bits, about in (("clear", (), "every FINE bit at 0 V"),
                                       ("lsb", (0,), "FINE0 alone at VDD"),
                                       ("all", tuple(range(5)), "every FINE bit at VDD")))


def bank_entries(cell):
    """Every bit clear, each bit alone set, and every bit set; COARSE3 drives 8 units and COARSE0 one."""
    bits = range(4)
    pins = {"P": "p", "N": "n", **{f"COARSE{bit}": f"coarse{bit}" for bit in bits}, "VDD": "vdd", "VSS": "0"}
    states = [("clear", (), "every COARSE bit at 0 V")]
    states += [(f"bit{bit}", (bit,), f"COARSE{bit} alone at VDD") for bit in bits]
    states += [("all", tuple(bits), "every COARSE bit at VDD")]
    return tuple(
        Entry(cell, state, pins, held={f"coarse{bit}": ("vdd" if bit in set_bits else "0") for bit in bits},
              about=about)
        for state, set_bits, about in states)


# the cells of the table at both drawn sizes, the first size's first, then the coarse unit's narrow variant and
# its bank
KINDS = (("vco10g_coarse_unit", coarse_unit_entries), ("vco10g_pair", pair_entries),
         ("vco10g_varactor", varactor_entries), ("vco10g_fine", fine_entries), ("vco10g_coarse", bank_entries))
NARROW = (("vco10g_coarse_unit", coarse_unit_entries), ("vco10g_coarse", bank_entries))
ENTRIES = tuple(entry for suffix in ("", "_second") for cell, entries in KINDS for entry in entries(cell + suffix)) \
    + tuple(entry for cell, entries in NARROW for entry in entries(cell + "_narrow"))
VARACTOR_ENTRIES = varactor_entries("vco10g_varactor")
# the section of the design file that each cell is drawn from
SECTIONS = {cell + suffix: variant + section
            for suffix, variant in (("", ""), ("_second", "second."))
            for cell, section in (("vco10g_coarse_unit", "coarse_unit"), ("vco10g_pair", "pair"),
                                  ("vco10g_varactor", "varactor"), ("vco10g_fine", "fine_unit"),
                                  ("vco10g_coarse", "coarse_unit"))}
SECTIONS.update({"vco10g_coarse_unit_narrow": "narrow.coarse_unit", "vco10g_coarse_narrow": "narrow.coarse_unit"})


def family(cell):
    """The cell that a drawn variant is a size of: vco10g_pair for vco10g_pair_second."""
    return cell.removesuffix("_second").removesuffix("_narrow")


def drawn_text(cell, drawn, row_um=None):
    """The drawn size of a cell as NAME=VALUE words, from its checked section of the design file in um."""
    kind = family(cell)
    if kind == "vco10g_pair":
        figures = {"width_um": drawn["finger_width"] * drawn["fingers"]}
    elif kind in ("vco10g_coarse_unit", "vco10g_coarse"):
        figures = {"mim_um2": drawn["mim_width"] * drawn["mim_length"],
                   "switch_um": drawn["switch_finger_width"] * drawn["switch_fingers"]}
        if kind == "vco10g_coarse":
            if row_um is None:
                raise CharacteriseError(f"{cell}: no drawn row length")
            figures["row_um"] = row_um
    elif kind == "vco10g_fine":
        figures = {"cap_um2": drawn["cap_width"] * drawn["cap_length"]}
    elif kind == "vco10g_varactor":
        figures = {"a_width_um": drawn["a_finger_width"] * drawn["a_fingers"],
                   "b_width_um": drawn["b_finger_width"] * drawn["b_fingers"],
                   "mim_um2": drawn["mim_width"] * drawn["mim_length"]}
    else:
        raise CharacteriseError(f"no drawn size for {cell}")
    return " ".join(f"{name}={round(value, 6):g}" for name, value in figures.items())


def drawn_sizes(design=DESIGN, cells=None):
    """{cell: drawn text} of every cell of the table, from the design file the cells are drawn from.

    The coarse bank's row_um is the layout code's own geometry: as many unit slots as one of its two rows holds,
    each as wide as the drawn unit, which abut.
    """
    try:
        checked = sizes.read(design)
        loaded = sizes.load(design)
    except sizes.SizeError as error:
        raise CharacteriseError(str(error)) from None
    found = {}
    for cell in cells or dict.fromkeys(entry.cell for entry in ENTRIES):
        if cell not in SECTIONS:
            raise CharacteriseError(f"no drawn size for {cell}")
        section = SECTIONS[cell]
        if section not in checked:
            raise CharacteriseError(f"{design}: no [{section}] section for {cell}")
        row = None
        if family(cell) == "vco10g_coarse":
            row = coarse.row_length(loaded[section])
        found[cell] = drawn_text(cell, checked[section], row)
    return found


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    cap: str
    res: str
    dio: str
    temp: float
    vdd: float

    def text(self):
        return (f".lib cornerMOSlv.lib {self.mos}\n"
                f".lib cornerCAP.lib {self.cap}\n"
                f".lib cornerRES.lib {self.res}\n"
                f".lib cornerDIO.lib {self.dio}\n"
                f".temp {self.temp:g}\n"
                f".param vdd={self.vdd:g}\n")


def kit_models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice"


def sections(path):
    if not Path(path).is_file():
        raise CharacteriseError(f"no kit library at {path}")
    return set(re.findall(r"(?im)^\.lib\s+(\S+)\s*$", Path(path).read_text()))


def corners(limits, models=None, names=("tt", "slow_hot", "fast_cold")):
    """The named corners of the locked limits file, each with the kit library sections it selects.

    The limits must name the kit whose models the bench runs, and each corner's temperature must lie in
    ovaltank.kit.MEASURED_TEMPERATURES, the range that the kit's model files also state (cornerDIO.lib).
    Both are checked here, so that a bad limits file fails before the first ngspice run.
    """
    models = Path(models or kit_models()) / "models"
    try:
        text = file_text(limits, CharacteriseError)
    except OSError:
        raise CharacteriseError(f"no limits file at {limits}") from None
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{limits}: {error}") from None
    if "kit" not in document:
        raise CharacteriseError(f"{limits}: no kit; the bench runs the models of {KIT}")
    if document["kit"] != KIT:
        raise CharacteriseError(f"{limits}: kit is {document['kit']!r}, but the bench runs the models of {KIT}")
    found = {corner.get("name"): corner for corner in document.get("corner", [])}
    libraries = {"mos": models / "cornerMOSlv.lib", "cap": models / "cornerCAP.lib", "res": models / "cornerRES.lib",
                 "dio": models / "cornerDIO.lib"}
    available = {kind: sections(path) for kind, path in libraries.items()}
    result = []
    for name in names:
        if name not in found:
            raise CharacteriseError(f"{limits}: no corner {name}")
        corner = found[name]
        missing = [key for key in ("process", "cap", "res", "temp", "vdd") if key not in corner]
        if missing:
            raise CharacteriseError(f"{limits}: corner {name} has no {', '.join(missing)}")
        try:
            temperature = measured_temperature(corner["temp"], f"corner {name} temp")
        except ValueError as error:
            raise CharacteriseError(f"{limits}: {error}") from None
        # the kit's diode corners are tt, ss and ff only, and signoff takes tt for the skewed ones as here
        diode = corner["process"] if corner["process"] in ("ss", "ff") else "tt"
        chosen = {"mos": f"mos_{corner['process']}", "cap": f"cap_{corner['cap']}", "res": f"res_{corner['res']}",
                  "dio": f"dio_{diode}"}
        for kind, section in chosen.items():
            if section not in available[kind]:
                raise CharacteriseError(f"corner {name}: no section {section} in {libraries[kind]}")
        result.append(Corner(name, chosen["mos"], chosen["cap"], chosen["res"], chosen["dio"], temperature,
                             float(corner["vdd"])))
    return result


def frequency_name(ghz):
    return f"{ghz:g}".replace(".", "p")


def deck_text(entry, ports, corner):
    unknown = [port for port in ports if port not in entry.pins]
    if unknown:
        raise CharacteriseError(f"{entry.cell} {entry.state}: no bench net for port {', '.join(unknown)}")
    unused = [port for port in entry.pins if port not in ports]
    if unused:
        raise CharacteriseError(f"{entry.cell} {entry.state}: the netlist has no port {', '.join(unused)}")
    template = jinja2.Template(BENCH.read_text(), trim_blocks=True, lstrip_blocks=True,
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    frequencies = [(frequency_name(ghz), f"{ghz:g}e9") for ghz in FREQUENCIES_GHZ]
    return template.render(cell=entry.cell, state=entry.state, corner=corner.name, held=entry.held,
                           nets=[entry.pins[port] for port in ports], nodes=entry.nodes, frequencies=frequencies,
                           wells=entry.cell in wells.CELLS)


def figure_names(entry):
    names = ["i_vdd_ua"] + [f"i_{net}_ua" for net in entry.held] + [f"v_{node}_v" for node in entry.nodes]
    for ghz in FREQUENCIES_GHZ:
        names += [f"c_diff_ff_{frequency_name(ghz)}", f"q_{frequency_name(ghz)}"]
    return names


def figures(text, names, run):
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)
        if not found:
            raise CharacteriseError(f"{run}: ngspice printed no {name}")
        if len(found) > 1:
            raise CharacteriseError(f"{run}: ngspice printed {name} {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise CharacteriseError(f"{run}: {name} is not a number: {found[0].strip()!r}") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"{run}: {name} is {value}")
        if name.startswith(("c_diff_ff_", "q_")) and value <= 0:
            raise CharacteriseError(f"{run}: {name} is {value:g}, where a passive cell gives a positive figure")
        values[name] = value
    return values


def simulate(entry, view, netlist, corner, folder, models=None, wells_file=WELLS):
    """The figures of one ngspice run of one entry, in its own folder.

    A cell drawn with isolated wells gets its wells file beside it, in either view.
    """
    run = f"{entry.cell} {view} {corner.name} {entry.state}"
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"{run}: no netlist at {netlist}")
    junctions = Path(wells_file.format(cell=entry.cell)) if entry.cell in wells.CELLS else None
    if junctions and not junctions.is_file():
        raise CharacteriseError(f"{run}: no wells file at {junctions}")
    spiceinit = Path(models or kit_models()) / ".spiceinit"
    if not spiceinit.is_file():
        raise CharacteriseError(f"{run}: no kit .spiceinit at {spiceinit}")
    try:
        ports = ngspice.subcircuit_ports(netlist, entry.cell)
    except ngspice.NgspiceError as error:
        raise CharacteriseError(f"{run}: {error}") from None
    deck = deck_text(entry, ports, corner)

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(netlist, folder / "cell.spice")
    if junctions:
        shutil.copy(junctions, folder / "wells.spice")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "corner.inc").write_text(corner.text())
    (folder / "bench.cir").write_text(deck)

    try:
        printed = ngspice.run(folder, "bench.cir", TIMEOUT, run)
    except ngspice.NgspiceError as error:
        raise CharacteriseError(str(error)) from None
    return figures(printed, figure_names(entry), run)


def fixed(value, decimals):
    """The value to a fixed number of decimals, with no negative zero, so that leakage noise cannot flip a sign."""
    text = f"{value:.{decimals}f}"
    return text[1:] if float(text) == 0 and text.startswith("-") else text


def rows_of(entry, view, corner, values, drawn):
    # currents to 0.1 nA and voltages to 0.1 mV, which is far above the solver's noise and keeps rebuilds equal
    bias = [f"i_{net}_ua={fixed(values[f'i_{net}_ua'], 4)}" for net in entry.held]
    bias += [f"v_{node}_v={fixed(values[f'v_{node}_v'], 4)}" for node in entry.nodes]
    return [{"cell": entry.cell, "view": view, "corner": corner.name, "state": entry.state, "drawn": drawn,
             "frequency_ghz": f"{ghz:g}", "c_diff_ff": fixed(values[f"c_diff_ff_{frequency_name(ghz)}"], 3),
             "q": fixed(values[f"q_{frequency_name(ghz)}"], 2), "i_vdd_ua": fixed(values["i_vdd_ua"], 4),
             "bias": " ".join(bias)} for ghz in FREQUENCIES_GHZ]


def characterise(entries, corners, netlists, runs, jobs=2, models=None, wells_file=WELLS, drawn=None):
    """Rows of the table for every entry, view and corner, in that order.

    netlists maps each view to a path pattern with {cell}, wells_file is the pattern of the wells
    files, and drawn maps each cell to its drawn size (drawn_sizes). Every run is made before the first
    failure is raised, so that one bad netlist does not hide another.
    """
    if jobs not in (1, 2):
        raise CharacteriseError(f"at most 2 ngspice runs at once, not {jobs}")
    drawn = drawn or {}
    undrawn = [cell for cell in dict.fromkeys(entry.cell for entry in entries) if cell not in drawn]
    if undrawn:
        raise CharacteriseError(f"no drawn size for {', '.join(undrawn)}")
    missing = [view for view in VIEWS if view not in netlists]
    if missing:
        raise CharacteriseError(f"no netlist pattern for the {', '.join(missing)} view")
    runs_folder(runs, CharacteriseError)
    plan = [(entry, view, corner) for entry in entries for view in VIEWS for corner in corners]

    def one(item):
        entry, view, corner = item
        folder = Path(runs) / f"{entry.cell}-{view}-{corner.name}-{entry.state}"
        try:
            return simulate(entry, view, netlists[view].format(cell=entry.cell), corner, folder, models, wells_file)
        except CharacteriseError as error:
            return error

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, plan))
    failures = [str(result) for result in results if isinstance(result, CharacteriseError)]
    if failures:
        raise CharacteriseError("\n".join(failures))
    rows = []
    for (entry, view, corner), values in zip(plan, results):
        rows += rows_of(entry, view, corner, values, drawn[entry.cell])
    return rows


def table_text(rows):
    stream = io.StringIO()
    writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return stream.getvalue()


def about_text(table, entries, corners, netlists, drawn, design=DESIGN, wells_file=WELLS):
    lines = [f"generated by `ovaltank characterise` (make characterise) with {Path(table).name}; edit ovaltank/characterise.py "
             "and benches/characterise/unit.cir.j2, not these files",
             "",
             "Each unit cell and coarse bank alone in ngspice, one thread per run: .op for the bias, then .ac at "
             + ", ".join(f"{ghz:g}" for ghz in FREQUENCIES_GHZ) + " GHz with P and N (OUTP and OUTN) at VDD"
             " and 0.5 V in antiphase on each.",
             "c_diff_ff = Im(Y)/w and q = Im(Y)/Re(Y), where Y = (I into P - I into N)/2 per volt between P and N.",
             "i_vdd_ua is the current into the VDD pin; bias holds the current into each held pin (i_NET_ua) and the"
             " .op voltage of inner nets (v_NET_v).",
             f"drawn is the size that the row's cell is drawn at, from {design}: the pair's width_um per device,"
             " the area of one MIM (mim_um2) or fine PMOS capacitor (cap_um2), the switch's total width switch_um,"
             " each varactor bank's width per device and bank B's MIM.",
             "row_um is the length of each of the coarse bank's two rows of units, taken from the layout code's own"
             " geometry (ovaltank.layout.coarse.row_length): 8 abutting unit slots, each as wide as the drawn unit.",
             "",
             "views: " + ", ".join(f"{view} {netlists[view]}" for view in VIEWS),
             f"{', '.join(wells.CELLS[:-1])} and {wells.CELLS[-1]} run with their isolated wells from {wells_file}"
             " in both views",
             "corners (the locked corners of signoff/vco10g.limits.toml):"]
    for corner in corners:
        lines.append(f"  {corner.name}: {corner.mos} {corner.cap} {corner.res} {corner.dio}, {corner.temp:g} C, "
                     f"VDD {corner.vdd:g} V")
    lines.append("drawn sizes:")
    for cell in dict.fromkeys(entry.cell for entry in entries):
        lines.append(f"  {cell}: {drawn[cell]}")
    lines.append("states:")
    for entry in entries:
        lines.append(f"  {entry.cell} {entry.state}: {entry.about}")
    return "\n".join(lines) + "\n"


def parse_bias(text, where):
    """{name: value} of a bias field: numbers named NAME_UNIT (ua, v, ff or ms), and a tail code=DDDD kept as text."""
    values = {}
    for word in text.split():
        name, equals, value = word.partition("=")
        if name in values:
            raise CharacteriseError(f"{where}: bias {name} is given twice")
        if equals and name == "code":
            if not re.fullmatch(r"[01]{4}", value):
                raise CharacteriseError(f"{where}: bias code {value!r} is not four binary digits")
            values[name] = value
            continue
        if not equals or not re.fullmatch(r"[a-z]\w*_(ua|v|ff|ms)", name):
            raise CharacteriseError(f"{where}: bias figure {word!r} is not NAME=VALUE")
        values[name] = number(value, f"{where}: bias {name}")
    return values


def parse_drawn(text, where):
    """{name: value} of a drawn field: positive sizes named NAME_um or NAME_um2."""
    if not text.strip():
        raise CharacteriseError(f"{where}: drawn is empty")
    values = {}
    for word in text.split():
        name, equals, value = word.partition("=")
        if not equals or not re.fullmatch(r"[a-z]\w*_(um|um2)", name):
            raise CharacteriseError(f"{where}: drawn size {word!r} is not NAME_um=VALUE or NAME_um2=VALUE")
        if name in values:
            raise CharacteriseError(f"{where}: drawn {name} is given twice")
        values[name] = number(value, f"{where}: drawn {name}")
        if values[name] <= 0:
            raise CharacteriseError(f"{where}: drawn {name} is {values[name]:g}, not positive")
    return values


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CharacteriseError(f"{where} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise CharacteriseError(f"{where} is {value}")
    return value


def read_table(path):
    """The rows of a unit-cell table, with numbers as floats and the bias as a dict; any bad field fails."""
    try:
        text = file_text(path, CharacteriseError)
    except OSError:
        raise CharacteriseError(f"no unit-cell table at {path}") from None
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != list(COLUMNS):
        raise CharacteriseError(f"{path}: the header is {header}, not {list(COLUMNS)}")
    rows, seen = [], set()
    for line, fields in enumerate(reader, start=2):
        if len(fields) != len(COLUMNS):
            raise CharacteriseError(f"{path}:{line}: {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        for name in ("cell", "view", "corner", "state"):
            if not row[name]:
                raise CharacteriseError(f"{path}:{line}: {name} is empty")
        for name in ("frequency_ghz", "c_diff_ff", "q", "i_vdd_ua"):
            row[name] = number(row[name], f"{path}:{line}: {name}")
        for name in ("c_diff_ff", "q"):
            if row[name] <= 0:
                raise CharacteriseError(f"{path}:{line}: {name} is {row[name]:g}, not positive")
        row["drawn"] = parse_drawn(row["drawn"], f"{path}:{line}")
        row["bias"] = parse_bias(row["bias"], f"{path}:{line}")
        key = (row["cell"], row["view"], row["corner"], row["state"], row["frequency_ghz"])
        if key in seen:
            raise CharacteriseError(f"{path}:{line}: a second row for {' '.join(map(str, key))}")
        seen.add(key)
        rows.append(row)
    if not rows:
        raise CharacteriseError(f"{path}: no rows")
    return rows


def lookup(rows, cell, view, corner, state, frequency_ghz):
    for row in rows:
        if (row["cell"], row["view"], row["corner"], row["state"]) == (cell, view, corner, state) \
                and math.isclose(row["frequency_ghz"], frequency_ghz):
            return row
    raise CharacteriseError(f"no row for {cell} {view} {corner} {state} at {frequency_ghz:g} GHz")


def summary(rows, frequency_ghz=FREQUENCIES_GHZ[0]):
    lines = [f"at {frequency_ghz:g} GHz",
             f"{'cell':27} {'view':10} {'corner':9} {'state':8} {'C fF':>8} {'Q':>8} {'I_VDD uA':>9}  bias"]
    for row in rows:
        if math.isclose(float(row["frequency_ghz"]), frequency_ghz):
            lines.append(f"{row['cell']:27} {row['view']:10} {row['corner']:9} {row['state']:8} "
                         f"{float(row['c_diff_ff']):8.3f} {float(row['q']):8.2f} {float(row['i_vdd_ua']):9.4f}  "
                         f"{row['bias']}")
    return "\n".join(lines)


# the tank of the highest band at tt, ../shared/architecture.md (frequency plan)
HIGHEST_BAND_INDUCTANCE = 0.6e-9
HIGHEST_BAND_CAPACITANCE = 310e-15
GAIN_FREQUENCY_GHZ = 11.7


def varactor_curve(rows, view, corner, frequency_ghz=GAIN_FREQUENCY_GHZ, cell="vco10g_varactor", whole=False):
    """[(VTUNEP - VTUNEN in V, C in fF)] of the varactor, in rising tuning voltage.

    Only the tuning range, -0.6 to +0.6 V, unless `whole`: the points beyond it are for the swing's
    average over a cycle, not for the gain.
    """
    curve = sorted((tuning_of(row["state"]), float(row["c_diff_ff"])) for row in rows
                   if (row["cell"], row["view"], row["corner"]) == (cell, view, corner)
                   and math.isclose(float(row["frequency_ghz"]), frequency_ghz))
    if not whole:
        curve = [(tuning, c) for tuning, c in curve if abs(tuning) <= TUNING_RANGE + 1e-9]
    if len(curve) < 2:
        raise CharacteriseError(f"no varactor curve for {view} {corner} at {frequency_ghz:g} GHz")
    if len({tuning for tuning, _ in curve}) != len(curve):
        raise CharacteriseError(f"two varactor rows for one tuning voltage, {view} {corner}")
    return curve


def predicted_gain(curve, rest_ff, inductance=HIGHEST_BAND_INDUCTANCE):
    """Largest |df/dV| in MHz/V of a tank of `inductance` and `rest_ff` plus the varactor, with its interval.

    Each step of the curve gives the resonance at both ends (df/dV = -f dC/dV / 2C, taken exactly between the
    two points), and the steepest step is the gain.
    """
    def resonance(c_ff):
        return 1 / (2 * math.pi * math.sqrt(inductance * (rest_ff + c_ff) * 1e-15))

    steps = [((resonance(c1) - resonance(c0)) / (v1 - v0) / 1e6, v0, v1)
             for (v0, c0), (v1, c1) in zip(curve, curve[1:])]
    return max(steps, key=lambda step: abs(step[0]))


def gain_text(rows, table):
    reference = dict(varactor_curve(rows, "schematic", "tt"))
    if 0.0 not in reference:
        raise CharacteriseError("the varactor curve has no point at 0 V at tt")
    rest = HIGHEST_BAND_CAPACITANCE * 1e15 - reference[0.0]
    lines = [f"generated by `ovaltank characterise` (make characterise) from {Path(table).name}; edit "
             "ovaltank/characterise.py, not this file",
             "",
             f"Predicted tuning gain of vco10g_varactor in the highest band: L = {HIGHEST_BAND_INDUCTANCE * 1e9:g} nH "
             f"and {rest:.2f} fF besides the varactor (the plan's {HIGHEST_BAND_CAPACITANCE * 1e15:g} fF at tt with "
             "the varactor at 0 V), held at every corner,",
             f"with the varactor's differential C at {GAIN_FREQUENCY_GHZ:g} GHz. The gain is the steepest "
             "step of the curve, df/dV = -f dC/dV / 2C taken between its two points.",
             "",
             f"{'view':10} {'corner':9} {'C at -0.6 V fF':>15} {'C at +0.6 V fF':>15} {'f0 at 0 V GHz':>14} "
             f"{'gain MHz/V':>11}  steepest step"]
    for view in VIEWS:
        for corner in ("tt", "slow_hot", "fast_cold"):
            curve = varactor_curve(rows, view, corner)
            gain, low, high = predicted_gain(curve, rest)
            at = dict(curve)
            f0 = 1 / (2 * math.pi * math.sqrt(HIGHEST_BAND_INDUCTANCE * (rest + at.get(0.0, curve[0][1])) * 1e-15))
            lines.append(f"{view:10} {corner:9} {curve[0][1]:15.3f} {curve[-1][1]:15.3f} {f0 / 1e9:14.3f} "
                         f"{gain:11.1f}  {low:+.1f} to {high:+.1f} V")
    return "\n".join(lines) + "\n"
