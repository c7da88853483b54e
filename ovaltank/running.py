"""The pair's running state: vco10g_pair on the tail array vco10g_tail, oscillating in a bench tank.

Each view and locked corner is run in three steps. The trim finds the tail code by the plan's rule, the
lowest code whose running supply current reaches I_trim at 27 C and 1.2 V with the corner's process, by a
binary search of short transients. The pair then runs at the corner's own temperature and supply at the
trimmed code and one code below it, and each run gives the oscillation frequency, the running supply
current, the differential amplitude, the drains' lowest point against TAIL and the current through the
pair's isolated well. Last, the pair's running capacitance is the bench tank's shortfall at the measured
frequency: 1/(w^2 L) less the tank's own capacitance, which an .ac of the tank alone in the same deck gives.

The running capacitance is an apparent one. A nonlinear oscillator runs slightly below the resonance of its
linear tank (Groszkowski), because the harmonics of the pair's current store reactive energy in the tank,
and the whole shift is booked here to the pair's capacitance. For a tank of parallel L and C the shift is
about -(1/2) times the sum over the harmonics of (n - 1/n) (V_n/V_1)^2. With the bench tank's Q of 7 the
third harmonic of the tank voltage is under 1 % of the fundamental, so the shift is about 1e-4 and adds at
most 0.2 fF (extracted and schematic, every corner). The trapezoidal integration lowers the frequency
too, by about (w h)^2 / 12 at a step h, so the running transients take at most 1 ps (0.03 %, about 0.3 fF).
"""

import argparse
import dataclasses
import math
import re
import resource
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from ovaltank import ngspice
from ovaltank.characterise import CharacteriseError, corners, fixed, kit_models, lookup, read_table
from ovaltank.inputs import runs_folder
from ovaltank.inputs import text as file_text
from ovaltank.tail import TRIM_SUPPLY, TRIM_TEMPERATURE, trim_corner

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "running" / "running.cir.j2"
TAIL_OFF_BENCH = ROOT / "benches" / "running" / "tail_off.cir.j2"
DESIGN = "design/drawn.toml"
LIMITS = "signoff/vco10g.limits.toml"
UNIT_CELLS = "design/unit_cells.csv"
WELLS = "netlist/wells/vco10g_pair.spice"
NETLISTS = {
    "extracted": {"pair": "build/extracted/vco10g_pair.spice", "tail": "build/extracted/vco10g_tail.spice"},
    "schematic": {"pair": "netlist/vco10g_pair.spice", "tail": "netlist/vco10g_tail.spice"},
}
CELL = "vco10g_pair"
STATES = ("running", "running_below")
TIMEOUT = 600

# the trim conditions of the plan (Operating point)
CODES = range(1, 16)

AMPLITUDE_FLOOR_V = 0.2
STEADY = 0.01
PERIODS = 20
# The isolbox leaks picoamps; anything near a microamp through it on average is a false operating point.
WELL_CURRENT_LIMIT_UA = 1.0

# the pair's device whose figures the bias gives: drain on OUTP, gate on OUTN
DEVICE_MODEL = "sg13_lv_nmos"
DEVICE_FIGURES = ("gm", "gds", "cgs", "cgd", "cgb", "cdb", "cgsol", "cgdol", "cjd")


class RunningError(RuntimeError):
    pass


@dataclass(frozen=True)
class Tank:
    """The bench tank, ideal and differential: L, C and a parallel R for a Q at the band's frequency."""

    inductance: float = 0.6e-9
    capacitance: float = 375e-15
    q: float = 7.0
    band_hz: float = 8.8e9

    @property
    def resistance(self):
        return self.q * 2 * math.pi * self.band_hz * self.inductance

    def resonance(self):
        return 1 / (2 * math.pi * math.sqrt(self.inductance * self.capacitance))

    def values(self):
        return {"inductance_nh": f"{self.inductance * 1e9:g}", "capacitance_ff": f"{self.capacitance * 1e15:g}",
                "resistance_ohm": f"{self.resistance:.4g}", "side_inductance": f"{self.inductance / 2:.6g}",
                "side_resistance": f"{self.resistance / 2:.6g}", "side_capacitance": f"{self.capacitance * 2:.6g}"}


TANK = Tank()


@dataclass(frozen=True)
class Transient:
    settle: float
    window: float
    max_step: float

    def values(self):
        return {"step": f"{self.max_step:g}", "stop": f"{self.settle + self.window:g}", "start": f"{self.settle:g}",
                "max_step": f"{self.max_step:g}"}


# Each transient starts from a differential kick of 6 mA for about 30 ps, which leaves the amplitude within
# 0.3 % of its final value after 2 ns (extracted, tt, 1010), and saves only the window after the settling.
# A running window holds 20 whole periods down to 7.2 GHz.
RUN = Transient(settle=2.0e-9, window=2.9e-9, max_step=1e-12)
PROBE = Transient(settle=1.6e-9, window=1.0e-9, max_step=2e-12)
KICK_A = 6e-3
# a trim probe needs only the mean current, over the whole periods of its shorter window
PROBE_PERIODS = 6
PROBE_STEADY = 0.02


def trim_current(path=DESIGN):
    """I_trim in uA, from `trim_current_ma` of the [tail] section of the drawn design file."""
    key = "[tail] trim_current_ma"
    try:
        document = tomllib.loads(file_text(path, RunningError))
    except OSError:
        raise RunningError(f"no design file at {path}, which holds {key}") from None
    except tomllib.TOMLDecodeError as error:
        raise RunningError(f"{path}: {error}, so {key} cannot be read") from None
    value = document.get("tail", {}).get("trim_current_ma") if isinstance(document.get("tail"), dict) else None
    if value is None:
        raise RunningError(f"{path}: no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise RunningError(f"{path}: {key} is {value!r}, not a positive number of mA")
    return value * 1e3


def drawn_width(path=DESIGN):
    """The width in um of one device of the pair: finger_width times fingers of [pair]."""
    try:
        pair = tomllib.loads(file_text(path, RunningError)).get("pair", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunningError(f"{path}: {error}") from None
    values = [pair.get(key) for key in ("finger_width", "fingers")]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0 for value in values):
        raise RunningError(f"{path}: [pair] finger_width and fingers are {values}, not positive numbers")
    return values[0] * values[1]


def statements(path):
    """The statements of a SPICE file, continuation lines joined and comments dropped."""
    try:
        lines = file_text(path, RunningError).splitlines()
    except OSError:
        raise RunningError(f"no netlist at {path}") from None
    joined = []
    for line in lines:
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def pair_devices(path, cell=CELL):
    """Instance names, lower case, of the pair's device with its gate on OUTN and its drain on OUTP.

    The extracted view holds one instance per finger, whose nets carry Magic's suffixes (OUTN__label1xt31),
    and whose drain and source may be swapped; PSP reports its figures with the source on the lower terminal,
    so a swapped finger adds like any other.
    """
    def base(net):
        return net.split("__")[0]

    devices = []
    inside = False
    for line in statements(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx" and len(words) > 5 and words[5] == DEVICE_MODEL:
            drain, gate, source = map(base, words[1:4])
            if gate == "OUTN" and "OUTP" in (drain, source):
                devices.append(words[0].lower())
    if not devices:
        raise RunningError(f"{path}: no {DEVICE_MODEL} of {cell} with its gate on OUTN and its drain on OUTP")
    return devices


def nets(ports, wanted, what):
    unknown = [port for port in ports if port not in wanted]
    unused = [port for port in wanted if port not in ports]
    if unknown or unused:
        raise RunningError(f"{what}: ports {' '.join(ports)}, where the bench has {' '.join(wanted)}")
    return [wanted[port] for port in ports]


def template(path):
    return jinja2.Template(Path(path).read_text(), trim_blocks=True, lstrip_blocks=True,
                           undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def deck_text(corner, code, ports, devices, transient, purpose, tank=TANK):
    """The running deck at one code; `ports` maps pair, wells and tail to their subcircuit ports."""
    pair_nets = {"OUTP": "outp", "OUTN": "outn", "TAIL": "tail", "VDD": "vdd", "VSS": "0"}
    tail_nets = {"TAIL": "tail_array", **{f"TAIL{bit}": f"b{bit}" for bit in range(4)}, "VSS": "0"}
    sweep = {"points": 2001, "start": f"{tank.resonance() * 0.7:.6g}", "stop": f"{tank.resonance() * 1.3:.6g}"}
    return template(BENCH).render(
        corner=corner.name, code=f"{code:04b}", purpose=purpose, tank=tank.values(), kick=f"{KICK_A:g}",
        pair_nets=nets(ports["pair"], pair_nets, f"{CELL} netlist"),
        wells_nets=nets(ports["wells"], dict(pair_nets, TAIL="tail_wells"), f"{CELL}_wells"),
        tail_nets=nets(ports["tail"], tail_nets, "vco10g_tail netlist"),
        bits=[{"index": bit, "set": bool(code >> bit & 1)} for bit in (3, 2, 1, 0)],
        devices=devices, figures=DEVICE_FIGURES, tank_sweep=sweep, transient=transient.values(),
        waveform="waveform.txt")


WAVEFORM = ("time", "v(outp)", "v(outn)", "v(tail)", "i(vdd)", "i(vwells)")


def read_waveform(path, stop, run):
    """{name: array} of the settled window that ngspice wrote; a missing, garbled or short file fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise RunningError(f"{run}: ngspice wrote no waveform {path}") from None
    if not lines or lines[0].split() != list(WAVEFORM):
        raise RunningError(f"{run}: {path} does not begin with the columns {' '.join(WAVEFORM)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]], dtype=float)
    except ValueError:
        raise RunningError(f"{run}: {path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(WAVEFORM):
        raise RunningError(f"{run}: {path} holds no table of {len(WAVEFORM)} columns")
    if not np.all(np.isfinite(data)):
        raise RunningError(f"{run}: {path} holds a value that is not finite")
    time_column = data[:, 0]
    if np.any(np.diff(time_column) <= 0):
        raise RunningError(f"{run}: the time in {path} does not rise")
    if time_column[-1] < stop * (1 - 1e-9):
        raise RunningError(f"{run}: {path} ends at {time_column[-1] * 1e9:.6g} ns, short of {stop * 1e9:.6g} ns")
    return {name: data[:, index] for index, name in enumerate(WAVEFORM)}


def rising_crossings(times, signal):
    """Times where `signal` rises through zero, linearly interpolated between samples."""
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def average(times, values, start, stop):
    """The mean of `values` from start to stop, by the trapezoid rule through interpolated ends."""
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, times, values), grid) / (stop - start))


@dataclass(frozen=True)
class Oscillation:
    start: float
    stop: float
    frequency: float
    amplitude: float


def settled(times, differential, run, periods=PERIODS, floor=AMPLITUDE_FLOOR_V, steady=STEADY):
    """The whole periods of a settled oscillation in the window, with its frequency and differential peak.

    The frequency is taken over every whole period between rising zero crossings, at least `periods` of
    them, and the amplitude over the last `periods`, each period's (max - min) / 2, which must stay within
    `steady` of their mean. A differential peak below `floor` fails: the pair does not oscillate there.
    """
    peak = float(np.max(differential) - np.min(differential)) / 2
    if peak < floor:
        raise RunningError(f"{run}: the differential peak is {peak:.4g} V, below the {floor:g} V floor, so the pair "
                           "does not oscillate")
    crossings = rising_crossings(times, differential)
    if len(crossings) < periods + 1:
        raise RunningError(f"{run}: the window holds {max(len(crossings) - 1, 0)} whole periods, fewer than "
                           f"{periods}")
    amplitudes = []
    for start, stop in zip(crossings[-periods - 1:-1], crossings[-periods:]):
        inside = (times >= start) & (times <= stop)
        amplitudes.append((np.max(differential[inside]) - np.min(differential[inside])) / 2)
    amplitudes = np.array(amplitudes)
    mean = float(np.mean(amplitudes))
    if mean < floor:
        raise RunningError(f"{run}: the differential peak is {mean:.4g} V, below the {floor:g} V floor, so the pair "
                           "does not oscillate")
    spread = float(np.max(amplitudes) - np.min(amplitudes)) / mean
    if spread > steady:
        raise RunningError(f"{run}: the amplitude moves by {spread * 100:.2f} % over the last {periods} periods, more "
                           f"than {steady * 100:g} %, so the oscillation has not settled")
    count = len(crossings) - 1
    return Oscillation(float(crossings[0]), float(crossings[-1]), count / float(crossings[-1] - crossings[0]), mean)


def running_capacitance(frequency, tank_frequency, inductance=TANK.inductance):
    """The pair's differential capacitance in fF: what the tank lacks for resonance at `frequency`."""
    def capacitance(hertz):
        return 1 / ((2 * math.pi * hertz) ** 2 * inductance)

    return (capacitance(frequency) - capacitance(tank_frequency)) * 1e15


def hand_capacitance(c_gs, c_gd, c_db, wiring=0.0):
    """The cross-coupled pair's differential capacitance from one device's Cgs, Cgd and Cdb (any one unit).

    Each tank node holds one drain and the other device's gate, whose Cdb and Cgs go to TAIL, which carries
    no differential signal, so they add C/2 across the nodes; each device's Cgd joins the two tank nodes
    directly and adds whole, with no Miller factor, since the nodes' voltages are already the differential one.
    """
    return (c_gs + c_db) / 2 + 2 * c_gd + wiring


@dataclass(frozen=True)
class Probe:
    code: int
    current: float
    amplitude: float

    def reaches(self, target, floor=AMPLITUDE_FLOOR_V):
        return self.amplitude >= floor and self.current >= target


def search(measure, target, what):
    """The lowest code whose probe reaches `target`, by a binary search over 0001 to 1111, and its probes.

    A code that does not oscillate has no running current and does not reach. The search assumes the
    running current to rise with the code, as the tail table's check holds for the static current.
    """
    low, high = CODES[0], CODES[-1] + 1
    probes = {}
    while low < high:
        middle = (low + high) // 2
        probes[middle] = measure(middle)
        if probes[middle].reaches(target):
            high = middle
        else:
            low = middle + 1
    if low > CODES[-1]:
        last = probes[CODES[-1]]
        state = "" if last.amplitude >= AMPLITUDE_FLOOR_V else f", without oscillating ({last.amplitude:.3g} V)"
        raise RunningError(f"{what}: no code reaches I_trim of {target:.1f} uA; even {CODES[-1]:04b} runs "
                           f"{last.current:.1f} uA{state}")
    return low, probes


@dataclass
class Bench:
    """One view's netlists of a pair on the tail array, copied into each run's folder."""

    view: str
    pair: Path
    tail: Path
    wells: Path
    models: Path
    cell: str = CELL
    tail_cell: str = "vco10g_tail"

    def check(self):
        for name, path in (("pair", self.pair), ("tail", self.tail), ("wells", self.wells)):
            if not Path(path).is_file():
                raise RunningError(f"{self.view}: no {name} netlist at {path}")
        if not (Path(self.models) / ".spiceinit").is_file():
            raise RunningError(f"no kit .spiceinit in {self.models}")
        try:
            self.ports = {"pair": ngspice.subcircuit_ports(self.pair, self.cell),
                          "wells": ngspice.subcircuit_ports(self.wells, f"{self.cell}_wells"),
                          "tail": ngspice.subcircuit_ports(self.tail, self.tail_cell)}
        except ngspice.NgspiceError as error:
            raise RunningError(f"{self.view}: {error}") from None
        self.devices = pair_devices(self.pair, self.cell)
        return self

    def prepare(self, folder, corner):
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copy(self.pair, folder / "pair.spice")
        shutil.copy(self.tail, folder / "tail.spice")
        shutil.copy(self.wells, folder / "wells.spice")
        shutil.copy(Path(self.models) / ".spiceinit", folder / ".spiceinit")
        (folder / "corner.inc").write_text(corner.text())


def printed(text, names, run):
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)
        if len(found) != 1:
            raise RunningError(f"{run}: ngspice printed {name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise RunningError(f"{run}: {name} is not a number: {found[0].strip()!r}") from None
        if not math.isfinite(values[name]):
            raise RunningError(f"{run}: {name} is {values[name]}")
    return values


def transient(bench, corner, code, folder, length, purpose, timings):
    """The figures of one transient of the pair at `code`: what ngspice printed and the settled waveform."""
    run = f"{bench.view} {corner.name} {code:04b} {purpose}"
    bench.prepare(folder, corner)
    (folder / "bench.cir").write_text(deck_text(corner, code, bench.ports, bench.devices, length, purpose))
    began = time.monotonic()
    try:
        text = ngspice.run(folder, "bench.cir", TIMEOUT, run)
    except ngspice.NgspiceError as error:
        raise RunningError(str(error)) from None
    timings.append((run, time.monotonic() - began))
    values = printed(text, ["i_static_ua", "f_tank_hz", *(f"device_{name}" for name in DEVICE_FIGURES)], run)
    waveform = read_waveform(folder / "waveform.txt", length.settle + length.window, run)
    return run, values, waveform


def well_current(run, times, current, start, stop):
    mean = average(times, current, start, stop) * 1e6
    if abs(mean) > WELL_CURRENT_LIMIT_UA:
        raise RunningError(f"{run}: {mean:.4g} uA on average through the pair's isolated well, more than "
                           f"{WELL_CURRENT_LIMIT_UA:g} uA; the operating point is a false one")
    return mean


def probe(bench, corner, code, folder, timings):
    """The running supply current of one trim probe, over whole periods where the pair oscillates."""
    run, _, wave = transient(bench, corner, code, folder, PROBE, "trim probe", timings)
    times, differential = wave["time"], wave["v(outp)"] - wave["v(outn)"]
    try:
        oscillation = settled(times, differential, run, periods=PROBE_PERIODS, steady=PROBE_STEADY)
        start, stop, amplitude = oscillation.start, oscillation.stop, oscillation.amplitude
    except RunningError:
        start, stop = float(times[0]), float(times[-1])
        amplitude = float(np.max(differential) - np.min(differential)) / 2
        if amplitude >= AMPLITUDE_FLOOR_V:
            raise
    well_current(run, times, wave["i(vwells)"], start, stop)
    return Probe(code, -average(times, wave["i(vdd)"], start, stop) * 1e6, amplitude)


def measure(bench, corner, code, folder, timings):
    """The figures of one running transient at the corner's own temperature and supply."""
    run, values, wave = transient(bench, corner, code, folder, RUN, "running", timings)
    times = wave["time"]
    oscillation = settled(times, wave["v(outp)"] - wave["v(outn)"], run)
    start, stop = oscillation.start, oscillation.stop
    inside = (times >= start) & (times <= stop)
    drain_low = min(float(np.min(wave[f"v({node})"][inside] - wave["v(tail)"][inside])) for node in ("outp", "outn"))
    return {
        "frequency": oscillation.frequency,
        "tank_frequency": values["f_tank_hz"],
        "c_diff_ff": running_capacitance(oscillation.frequency, values["f_tank_hz"]),
        "i_vdd_ua": -average(times, wave["i(vdd)"], start, stop) * 1e6,
        "v_amplitude_v": oscillation.amplitude,
        "v_drain_low_v": drain_low,
        "i_wells_ua": well_current(run, times, wave["i(vwells)"], start, stop),
        "i_static_ua": values["i_static_ua"],
        "gm_ms": values["device_gm"] * 1e3,
        "gds_ms": values["device_gds"] * 1e3,
        "c_gs_ff": (values["device_cgs"] + values["device_cgb"] + values["device_cgsol"]) * 1e15,
        "c_gd_ff": (values["device_cgd"] + values["device_cgdol"]) * 1e15,
        "c_db_ff": (values["device_cdb"] + values["device_cjd"]) * 1e15,
    }


def tail_off_q(bench, corner, frequencies, folder):
    """The pair's differential Q with the tail off at each of `frequencies` (Hz)."""
    run = f"{bench.view} {corner.name} tail off"
    pair_nets = {"OUTP": "p", "OUTN": "n", "TAIL": "tail", "VDD": "vdd", "VSS": "0"}
    named = [(f"f{index}", f"{hertz:.9g}") for index, hertz in enumerate(frequencies)]
    deck = template(TAIL_OFF_BENCH).render(
        corner=corner.name, frequencies=named, pair_nets=nets(bench.ports["pair"], pair_nets, f"{CELL} netlist"),
        wells_nets=nets(bench.ports["wells"], pair_nets, f"{CELL}_wells"))
    bench.prepare(folder, corner)
    (folder / "bench.cir").write_text(deck)
    try:
        text = ngspice.run(folder, "bench.cir", TIMEOUT, run)
    except ngspice.NgspiceError as error:
        raise RunningError(str(error)) from None
    values = printed(text, [f"q_{name}" for name, _ in named], run)
    q = [values[f"q_{name}"] for name, _ in named]
    if any(value <= 0 for value in q):
        raise RunningError(f"{run}: a Q of {min(q):g}, where the pair with its tail off is passive")
    return q


def one_set(bench, corner, runs, target, timings):
    """The trimmed code, its probes and the figures at the trimmed code and one below, for one view and corner."""
    folder = Path(runs) / f"{bench.view}-{corner.name}"
    trim = trim_corner(corner)
    what = (f"the trim search of {bench.view} {corner.name} ({corner.mos} {corner.cap} {corner.res} {corner.dio}, "
            f"{TRIM_TEMPERATURE:g} C, {TRIM_SUPPLY:g} V)")
    code, probes = search(lambda code: probe(bench, trim, code, folder / f"trim-{code:04b}", timings), target, what)
    if code - 1 < CODES[0]:
        raise RunningError(f"{what}: the trimmed code is {code:04b}, which has no running code below it")
    figures = {}
    for state, at in zip(STATES, (code, code - 1)):
        figures[state] = measure(bench, corner, at, folder / f"{state}-{at:04b}", timings)
        figures[state]["code"] = at
    q = tail_off_q(bench, corner, [figures[state]["frequency"] for state in STATES], folder / "tail_off")
    for state, value in zip(STATES, q):
        figures[state]["q"] = value
    return {"code": code, "probes": probes, "figures": figures}


def bias_text(values, target):
    fields = [("code", f"{values['code']:04b}"), ("i_trim_ua", fixed(target, 1)),
              ("i_static_ua", fixed(values["i_static_ua"], 1)), ("gm_ms", fixed(values["gm_ms"], 3)),
              ("gds_ms", fixed(values["gds_ms"], 4)), ("c_gs_ff", fixed(values["c_gs_ff"], 3)),
              ("c_gd_ff", fixed(values["c_gd_ff"], 3)), ("c_db_ff", fixed(values["c_db_ff"], 3)),
              ("v_amplitude_v", fixed(values["v_amplitude_v"], 4)),
              ("v_drain_low_v", fixed(values["v_drain_low_v"], 4)), ("i_wells_ua", fixed(values["i_wells_ua"], 4))]
    return " ".join(f"{name}={value}" for name, value in fields)


def rows_of(view, corner, result, target, width):
    rows = []
    for state in STATES:
        values = result["figures"][state]
        rows.append({"cell": CELL, "view": view, "corner": corner.name, "state": state, "drawn": f"width_um={width:g}",
                     "frequency_ghz": fixed(values["frequency"] / 1e9, 4), "c_diff_ff": fixed(values["c_diff_ff"], 3),
                     "q": fixed(values["q"], 2), "i_vdd_ua": fixed(values["i_vdd_ua"], 1),
                     "bias": bias_text(values, target)})
    return rows


def benches(netlists, wells_file=WELLS, models=None):
    return {view: Bench(view, Path(paths["pair"]), Path(paths["tail"]), Path(wells_file),
                        Path(models or kit_models())).check()
            for view, paths in netlists.items()}


def run_sets(corners, netlists, runs, jobs=2, trim_current=None, models=None, wells_file=WELLS):
    """{(view, corner name): result} of every view and corner, with the wall time of each transient.

    Every set is run before the first failure is raised, so that one bad set does not hide another.
    """
    if jobs not in (1, 2):
        raise RunningError(f"at most 2 ngspice runs at once, not {jobs}")
    if trim_current is None:
        raise RunningError("no I_trim; give the [tail] trim_current_ma of the drawn design file")
    runs_folder(runs, RunningError)
    prepared = benches(netlists, wells_file, models)
    plan = [(view, corner) for view in prepared for corner in corners]
    timings = []

    def one(item):
        view, corner = item
        try:
            return one_set(prepared[view], corner, runs, trim_current, timings)
        except RunningError as error:
            return error

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, plan))
    failures = [str(result) for result in results if isinstance(result, RunningError)]
    if failures:
        raise RunningError("\n".join(failures))
    return {(view, corner.name): result for (view, corner), result in zip(plan, results)}, timings


def characterise(corners, netlists, runs, jobs=2, trim_current=None, width=None, models=None, wells_file=WELLS):
    """Rows of the unit-cell table for the pair's running states, every view and corner in that order."""
    if width is None:
        raise RunningError("no drawn width of the pair; give finger_width times fingers of [pair]")
    results, _ = run_sets(corners, netlists, runs, jobs, trim_current, models, wells_file)
    rows = []
    for view in netlists:
        for corner in corners:
            rows += rows_of(view, corner, results[(view, corner.name)], trim_current, width)
    return rows


def about(trim_current, netlists, wells_file=WELLS, tank=TANK):
    """The lines of the unit-cell table's conditions that describe the running states."""
    return [
        f"{CELL} running and running_below: the pair on vco10g_tail in an ideal bench tank, {tank.inductance * 1e9:g} nH "
        f"and {tank.capacitance * 1e15:g} fF differential with a parallel R for a Q of {tank.q:g} at "
        f"{tank.band_hz / 1e9:g} GHz, which puts the pair near {tank.band_hz / 1e9:g} GHz, the lowest band.",
        f"  The tail code is trimmed per view and process: the lowest code whose running supply current reaches "
        f"I_trim = {trim_current / 1e3:g} mA at {TRIM_TEMPERATURE:g} C and {TRIM_SUPPLY:g} V (binary search of short "
        "transients); running is that code and running_below one code below, each at the corner's own temperature "
        "and supply.",
        f"  frequency_ghz is the oscillation frequency from the rising zero crossings of v(OUTP) - v(OUTN) over at "
        f"least {PERIODS} settled periods; c_diff_ff = 1/(w^2 L) - C_tank, with C_tank from the tank's own "
        ".ac resonance, so it holds the small frequency pull of the nonlinear oscillation as capacitance; "
        "i_vdd_ua is the mean supply current over those periods.",
        "  q is the pair's differential Q with its tail off at the running frequency: running, the pair's "
        "conductance at the fundamental is the negative of the tank's loss, so its own loss cannot be taken "
        "from the oscillation, and the tail-off figure (wiring and gate resistance at the smaller tail-off "
        "capacitance) is an upper bound for it.",
        "  bias: the code, I_trim, the static tail current at that code (.op, tank nodes at VDD), for the device with "
        "its drain on OUTP at that point gm, its output conductance gds and its capacitances (c_gs_ff gate to TAIL: "
        "cgs, cgb and the source overlap; c_gd_ff: cgd and the drain overlap; c_db_ff: cdb and the drain junction), "
        "the differential peak v_amplitude_v, the lowest v(OUTP or OUTN) - v(TAIL) (negative: a drain junction to "
        "the well forward), and the mean current through the pair's isolated well.",
        "  views: " + ", ".join(f"{view} {paths['pair']} with {paths['tail']}" for view, paths in netlists.items())
        + f", each with its isolated well from {wells_file}",
    ]


def wiring(table, corner, frequency_ghz=8.5):
    """The pair's wiring capacitance in fF: its extracted less its schematic tail_off C in the unit-cell table."""
    try:
        rows = read_table(table)
        extracted = lookup(rows, CELL, "extracted", corner, "tail_off", frequency_ghz)["c_diff_ff"]
        schematic = lookup(rows, CELL, "schematic", corner, "tail_off", frequency_ghz)["c_diff_ff"]
    except CharacteriseError as error:
        raise RunningError(str(error)) from None
    return extracted - schematic, extracted


def report(results, target, width, table):
    lines = [f"I_trim {target / 1e3:g} mA; C per um of one device's {width:g} um width; increment over tail_off "
             "at 8.5 GHz; hand estimate (Cgs + Cdb)/2 + 2 Cgd, with the wiring for extracted",
             f"{'view':10} {'corner':9} {'state':13} {'code':4} {'I_run mA':>8} {'I_stat mA':>9} {'f GHz':>7} "
             f"{'C fF':>7} {'fF/um':>6} {'+tail_off':>9} {'hand fF':>7} {'q':>6} {'peak V':>6} {'drain-TAIL':>10} "
             f"{'gm mS':>6} {'gds mS':>6} {'Cgs':>6} {'Cgd':>6} {'Cdb':>6} {'I_well uA':>9}"]
    for (view, name), result in results.items():
        extra, tail_off = wiring(table, name)
        if view == "schematic":
            tail_off -= extra
            extra = 0.0
        for state in STATES:
            v = result["figures"][state]
            hand = hand_capacitance(v["c_gs_ff"], v["c_gd_ff"], v["c_db_ff"], extra)
            lines.append(
                f"{view:10} {name:9} {state:13} {v['code']:04b} {v['i_vdd_ua'] / 1e3:8.4f} "
                f"{v['i_static_ua'] / 1e3:9.4f} {v['frequency'] / 1e9:7.4f} {v['c_diff_ff']:7.2f} "
                f"{v['c_diff_ff'] / width:6.3f} {v['c_diff_ff'] - tail_off:9.2f} {hand:7.2f} {v['q']:6.1f} "
                f"{v['v_amplitude_v']:6.3f} {v['v_drain_low_v']:10.4f} {v['gm_ms']:6.2f} {v['gds_ms']:6.3f} "
                f"{v['c_gs_ff']:6.2f} {v['c_gd_ff']:6.2f} {v['c_db_ff']:6.2f} {v['i_wells_ua']:9.4f}")
        probes = ", ".join(f"{code:04b} {probe.current / 1e3:.4f} mA" for code, probe in sorted(result["probes"].items()))
        lines.append(f"{'':10} {name:9} trim probes at 27 C, 1.2 V: {probes}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovaltank.running")
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--table", default=UNIT_CELLS, help="the unit-cell table with the pair's tail_off rows")
    parser.add_argument("--runs", default="build/running")
    parser.add_argument("--views", nargs="+", default=list(NETLISTS), choices=list(NETLISTS))
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)
    try:
        target = trim_current(args.design)
        width = drawn_width(args.design)
        chosen = corners(args.limits)
        began = time.monotonic()
        results, timings = run_sets(chosen, {view: NETLISTS[view] for view in args.views}, args.runs, args.jobs,
                                    target, wells_file=WELLS)
        wall = time.monotonic() - began
        print(report(results, target, width, args.table))
        print()
        for run, seconds in timings:
            print(f"{seconds:6.1f} s  {run}")
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"{len(timings)} transients, {wall:.0f} s of wall time with {args.jobs} jobs, "
              f"{used.ru_utime + used.ru_stime:.0f} s of CPU in ngspice")
        return 0
    except (RunningError, CharacteriseError) as error:
        print(f"pair running: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
