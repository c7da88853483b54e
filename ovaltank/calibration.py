"""The pair's small-signal loop gain at start-up, measured in a transient to calibrate the sizing's estimate.

The sizing estimates the loop gain of the pair in the lowest band at slow_hot as (gm - gds) R/2. This bench runs
the extracted pair on the extracted tail array at slow_hot in an ideal tank whose L, C and R make, with the pair's
own capacitance and loss, the whole tank of the sizing's prediction. The pair starts from its .op and a kick of
0.1 fC rings the tank. While the differential voltage stays small its envelope goes as exp(sigma t), and for a
parallel tank of R and C sigma = (G - 1) / (2 R C), so the loop gain is G = 1 + 2 R C sigma with the prediction's
whole R and C. The fit takes the peak of |v| in each half period between zero crossings and fits ln(peak) against
time by least squares.
"""

import csv
import io
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ovaltank import ngspice
from ovaltank.characterise import fixed, kit_models
from ovaltank.inputs import runs_folder
from ovaltank.inputs import text as file_text
from ovaltank.running import Bench, RunningError, nets, template

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "calibration" / "calibration.cir.j2"
WELLS = ROOT / "netlist" / "wells"
CELLS = ("vco10g_pair", "vco10g_pair_second")
TAILS = ("vco10g_tail", "vco10g_tail_second")
CODES = range(1, 16)
TIMEOUT = 600

# kick, 10 uA for 10 ps
KICK_CURRENT = 10e-6
KICK_DELAY = 10e-12
KICK_EDGE = 2e-12
KICK_FLAT = 8e-12

# transient
MAX_STEP = 1e-12
PERIODS = 64
VNTOL = 1e-8

# fit window
SKIP = 6
MINIMUM = 16
RESIDUAL = 0.02
LINEARITY = 0.01
# At the 10 nV vntol a probe's decaying envelope (extracted, slow_hot, 1110) stayed on its exponential within 1e-4
# in ln(peak) down to 0.3 uV, so the floor of 1 uV lies well over the numerical noise.
FLOOR_V = 1e-6
# A growing envelope is fitted up to 20 mV. In a probe with a loop gain of 1.29 (extracted, slow_hot, 1111) the loop
# gain fitted over 16 half periods near 18 mV lay 0.002 under that near 1 mV, and 0.006 under it near 29 mV.
LIMIT_V = 20e-3

WELL_CURRENT_LIMIT_UA = 1.0
WAVEFORM = ("time", "v(outp)", "v(outn)", "i(vwells)")
COLUMNS = ("cell", "tail", "width_um", "corner", "code", "inductance_ph", "capacitance_ff", "resistance_ohm", "frequency_ghz",
           "estimate", "transient", "ratio")
NUMBERS = ("width_um", "inductance_ph", "capacitance_ff", "resistance_ohm", "frequency_ghz", "estimate", "transient",
           "ratio")


class CalibrationError(RuntimeError):
    pass


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CalibrationError(f"tank {name} is {value!r}, not a positive finite number")


@dataclass(frozen=True)
class Tank:
    """One calibration run: the pair's cell at a width and tail code, in the ideal tank of the sizing's prediction.

    inductance, capacitance and resistance are the ideal tank's own, differential (the prediction's whole C less
    the pair's, its whole parallel R with the pair's loss taken out); total_capacitance and total_resistance are the
    prediction's whole tank, which the fit uses.
    """

    cell: str
    width_um: float
    code: int
    inductance: float
    capacitance: float
    resistance: float
    total_capacitance: float
    total_resistance: float
    frequency: float
    estimate: float
    tail: str = TAILS[0]

    def __post_init__(self):
        if self.cell not in CELLS:
            raise CalibrationError(f"tank cell is {self.cell!r}, not one of {', '.join(CELLS)}")
        if self.tail not in TAILS:
            raise CalibrationError(f"tank tail is {self.tail!r}, not one of {', '.join(TAILS)}")
        if isinstance(self.code, bool) or not isinstance(self.code, int) or self.code not in CODES:
            raise CalibrationError(f"tank code is {self.code!r}, not a tail code from {CODES[0]} to {CODES[-1]}")
        for name in ("width_um", "inductance", "capacitance", "resistance", "total_capacitance", "total_resistance",
                     "frequency", "estimate"):
            _positive(name, getattr(self, name))
        if self.capacitance >= self.total_capacitance:
            raise CalibrationError(f"tank capacitance {self.capacitance * 1e15:.6g} fF is not under the whole tank's "
                                   f"{self.total_capacitance * 1e15:.6g} fF, which adds the pair's own")
        if self.resistance <= self.total_resistance:
            raise CalibrationError(f"tank resistance {self.resistance:.6g} ohm is not over the whole tank's "
                                   f"{self.total_resistance:.6g} ohm, which adds the pair's own loss in parallel")

    @property
    def name(self):
        return f"{self.cell}-{self.code:04b}"

    @property
    def stop(self):
        """The transient's stop time, to the 6 digits that the deck gives ngspice."""
        return float(f"{kick_end() + PERIODS / self.frequency:.6g}")

    def values(self):
        return {"inductance_ph": f"{self.inductance * 1e12:.6g}", "capacitance_ff": f"{self.capacitance * 1e15:.6g}",
                "resistance_ohm": f"{self.resistance:.6g}", "side_inductance": f"{self.inductance / 2:.6g}",
                "side_resistance": f"{self.resistance / 2:.6g}", "side_capacitance": f"{self.capacitance * 2:.6g}"}


def kick_points():
    """(time, current) of the kick's trapezoid, from ikick's node OUTN into OUTP."""
    rise = KICK_DELAY + KICK_EDGE
    fall = rise + KICK_FLAT
    return [(0.0, 0.0), (KICK_DELAY, 0.0), (rise, KICK_CURRENT), (fall, KICK_CURRENT), (fall + KICK_EDGE, 0.0)]


def kick_end():
    return kick_points()[-1][0]


def kick_charge(points=None):
    points = points or kick_points()
    return sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))


def deck_text(tank, corner, ports):
    """The calibration deck of one tank; `ports` maps pair, wells and tail to their subcircuit ports."""
    pair_nets = {"OUTP": "outp", "OUTN": "outn", "TAIL": "tail", "VDD": "vdd", "VSS": "0"}
    tail_nets = {"TAIL": "tail", **{f"TAIL{bit}": f"b{bit}" for bit in range(4)}, "VSS": "0"}
    charge = kick_charge()
    kick = {"points": " ".join(f"{t:.6g} {i:.6g}" for t, i in kick_points()), "charge_fc": f"{charge * 1e15:.6g}",
            "current_ua": f"{KICK_CURRENT * 1e6:g}", "flat_ps": f"{KICK_FLAT * 1e12:g}",
            "edge_ps": f"{KICK_EDGE * 1e12:g}"}
    transient = {"step": f"{MAX_STEP:g}", "stop": f"{tank.stop:.6g}", "max_step": f"{MAX_STEP:g}",
                 "max_step_ps": f"{MAX_STEP * 1e12:g}", "periods": PERIODS,
                 "frequency_ghz": f"{tank.frequency / 1e9:.4g}"}
    try:
        wired = {"pair_nets": nets(ports["pair"], pair_nets, f"{tank.cell} netlist"),
                 "wells_nets": nets(ports["wells"], dict(pair_nets, TAIL="tail_wells"), f"{tank.cell}_wells"),
                 "tail_nets": nets(ports["tail"], tail_nets, f"{tank.tail} netlist")}
    except RunningError as error:
        raise CalibrationError(str(error)) from None
    return template(BENCH).render(
        cell=tank.cell, tail=tank.tail, corner=corner.name, code=f"{tank.code:04b}", tank=tank.values(), kick=kick,
        tolerance={"vntol": f"{VNTOL:g}", "vntol_nv": f"{VNTOL * 1e9:g}", "floor_uv": f"{FLOOR_V * 1e6:g}"},
        transient=transient,
        **wired,
        bits=[{"index": bit, "set": bool(tank.code >> bit & 1)} for bit in (3, 2, 1, 0)], waveform="waveform.txt")


def read_waveform(path, stop, run):
    """{name: array} of the waveform that ngspice wrote; a missing, garbled or short file fails."""
    try:
        lines = file_text(path, CalibrationError).splitlines()
    except OSError:
        raise CalibrationError(f"{run}: ngspice wrote no waveform {path}") from None
    if not lines or lines[0].split() != list(WAVEFORM):
        raise CalibrationError(f"{run}: {path} does not begin with the columns {' '.join(WAVEFORM)}")
    rows = [line.split() for line in lines[1:]]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(WAVEFORM):
            raise CalibrationError(f"{run}: {path}:{number} holds {len(row)} columns, not {len(WAVEFORM)}")
    try:
        data = np.array([[float(word) for word in row] for row in rows], dtype=float)
    except ValueError:
        raise CalibrationError(f"{run}: {path} holds a line that is not numbers") from None
    if data.shape[0] < 2:
        raise CalibrationError(f"{run}: {path} holds fewer than 2 samples")
    if not np.all(np.isfinite(data)):
        raise CalibrationError(f"{run}: {path} holds a value that is not finite")
    times = data[:, 0]
    if np.any(np.diff(times) <= 0):
        raise CalibrationError(f"{run}: the time in {path} does not rise")
    if times[-1] < stop * (1 - 1e-9):
        raise CalibrationError(f"{run}: {path} ends at {times[-1] * 1e9:.6g} ns, short of {stop * 1e9:.6g} ns")
    return {name: data[:, index] for index, name in enumerate(WAVEFORM)}


@dataclass(frozen=True)
class Fit:
    loop_gain: float
    sigma: float
    half_periods: int
    frequency: float
    end: float = math.inf


def crossings(times, signal):
    """(index, time) of each zero crossing, the crossing lying between samples index and index + 1."""
    negative = signal < 0
    index = np.nonzero(negative[:-1] != negative[1:])[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return index, times[index] + fraction * (times[index + 1] - times[index])


def peak(times, magnitude, first, last):
    """(time, value) of the largest |v| among samples first to last, refined by a parabola through its neighbours."""
    at = first + int(np.argmax(magnitude[first:last + 1]))
    if at == first or at == last:
        return float(times[at]), float(magnitude[at])
    t, y = times[at - 1:at + 2], magnitude[at - 1:at + 2]
    a, b, c = np.polyfit(t - t[1], y, 2)
    if a >= 0:
        return float(times[at]), float(magnitude[at])
    vertex = -b / (2 * a)
    if not t[0] - t[1] <= vertex <= t[2] - t[1]:
        return float(times[at]), float(magnitude[at])
    return float(t[1] + vertex), float(c - b * b / (4 * a))


def rate(times, peaks):
    slope, intercept = np.polyfit(times, np.log(peaks), 1)
    return float(slope), float(intercept)


def loop_gain(times, differential, resistance, capacitance, start=0.0, run="waveform", skip=SKIP, floor=FLOOR_V,
              limit=LIMIT_V, minimum=MINIMUM):
    """The loop gain 1 + 2 R C sigma of the envelope exp(sigma t) of a ringing differential voltage.

    Each half period between zero crossings after `start` gives one peak of |v|. The first `skip` half periods
    are left out, and the fit takes the peaks from there up to the first that leaves the window from `floor`
    to `limit`, at least `minimum` of them. The envelope must be exponential: no peak may lie more than
    RESIDUAL off the fitted line in ln(peak), and the first and second half of the peaks, fitted alone, must
    give loop gains within LINEARITY of each other.
    """
    times = np.asarray(times, dtype=float)
    differential = np.asarray(differential, dtype=float)
    after = times >= start
    times, differential = times[after], differential[after]
    index, crossing_times = crossings(times, differential) if len(times) > 1 else (np.array([]), np.array([]))
    if len(index) < 2:
        raise CalibrationError(f"{run}: the differential voltage crosses zero {len(index)} times after the kick, so "
                               "the tank does not ring")
    magnitude = np.abs(differential)
    found = [peak(times, magnitude, first + 1, last) for first, last in zip(index[:-1], index[1:])]
    peak_times = np.array([when for when, _ in found])
    peaks = np.array([value for _, value in found])
    if np.all(peaks < floor):
        raise CalibrationError(f"{run}: every peak is under the {floor * 1e6:g} uV floor, so the tank does not ring")
    chosen = skip
    while chosen < len(peaks) and floor <= peaks[chosen] <= limit:
        chosen += 1
    count = chosen - skip
    if count < minimum:
        raise CalibrationError(f"{run}: {count} half periods lie between the {floor * 1e6:g} uV floor and the "
                               f"{limit * 1e3:g} mV limit after the first {skip}, fewer than {minimum}")
    used_times, used_peaks = peak_times[skip:chosen], peaks[skip:chosen]
    sigma, intercept = rate(used_times, used_peaks)
    gain = 1 + 2 * resistance * capacitance * sigma
    residual = float(np.max(np.abs(np.log(used_peaks) - (intercept + sigma * used_times))))
    if residual > RESIDUAL:
        raise CalibrationError(f"{run}: a peak lies {residual:.3g} off the fitted line in ln(peak), more than "
                               f"{RESIDUAL:g}, so the envelope is not exponential")
    middle = count // 2
    halves = [1 + 2 * resistance * capacitance * rate(used_times[part], used_peaks[part])[0]
              for part in (slice(0, middle), slice(middle, count))]
    if abs(halves[0] - halves[1]) > LINEARITY:
        raise CalibrationError(f"{run}: the first and second half of the fitted peaks give loop gains of "
                               f"{halves[0]:.4f} and {halves[1]:.4f}, more than {LINEARITY:g} apart, so the "
                               "envelope is not exponential")
    frequency = count / (2 * float(crossing_times[chosen] - crossing_times[skip]))
    return Fit(gain, sigma, count, frequency, float(used_times[-1]))


def average(times, values):
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))


def well_current(times, current, end, run="waveform"):
    """The mean current in uA through the pair's isolated well up to `end`, the last fitted peak.

    A tank that starts grows past the fit's window to the full swing, where the pair's drains dip below TAIL
    and the well conducts (signoff/pending, pair_junctions); that says nothing of the operating point, which a
    false DC solution would show from the first sample, so the mean stops at the fit's end.
    """
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    kept = times <= end
    if np.count_nonzero(kept) < 2:
        raise CalibrationError(f"{run}: fewer than two samples of the well current up to {end * 1e9:g} ns")
    well = average(times[kept], current[kept]) * 1e6
    if abs(well) > WELL_CURRENT_LIMIT_UA:
        raise CalibrationError(f"{run}: {well:.4g} uA on average through the pair's isolated well up to the fit's "
                               f"last peak, more than {WELL_CURRENT_LIMIT_UA:g} uA; the operating point is a false one")
    return well


@dataclass(frozen=True)
class Result:
    tank: Tank
    corner: str
    transient: float
    sigma: float
    half_periods: int
    frequency: float
    well_current_ua: float
    seconds: float


def benches(tanks, netlists, wells=WELLS, models=None):
    """{(pair, tail): Bench} of every pair and tail that the tanks run, each netlist named by its cell."""
    prepared = {}
    for cell, tail in sorted({(tank.cell, tank.tail) for tank in tanks}):
        for name, what in ((cell, "pair"), (tail, "tail")):
            if name not in netlists:
                raise CalibrationError(f"no extracted {what} netlist for {name}; give netlists[{name!r}]")
        try:
            prepared[cell, tail] = Bench(cell, Path(netlists[cell]), Path(netlists[tail]),
                                         Path(wells) / f"{cell}.spice", Path(models or kit_models()), cell,
                                         tail).check()
        except RunningError as error:
            raise CalibrationError(str(error)) from None
    return prepared


def one(bench, tank, corner, folder):
    """The fitted loop gain of one tank, with the frequency and the mean well current of its run."""
    run = f"calibration {tank.cell} {corner.name} {tank.code:04b}"
    bench.prepare(folder, corner)
    (folder / "bench.cir").write_text(deck_text(tank, corner, bench.ports))
    began = time.monotonic()
    try:
        ngspice.run(folder, "bench.cir", TIMEOUT, run)
    except ngspice.NgspiceError as error:
        raise CalibrationError(str(error)) from None
    seconds = time.monotonic() - began
    wave = read_waveform(folder / "waveform.txt", tank.stop, run)
    times = wave["time"]
    # Take the zero crossings about the .op's own differential voltage, which a pair that is not quite symmetric
    # leaves off zero.
    differential = wave["v(outp)"] - wave["v(outn)"]
    differential = differential - differential[0]
    fit = loop_gain(times, differential, tank.total_resistance, tank.total_capacitance, kick_end(), run)
    well = well_current(times, wave["i(vwells)"], fit.end, run)
    return Result(tank, corner.name, fit.loop_gain, fit.sigma, fit.half_periods, fit.frequency, well, seconds)


def run(tanks, netlists, corner, runs, jobs=2, wells=WELLS, models=None):
    """The results of every tank in order, one run folder a tank under `runs`.

    Every tank is run before the first failure is raised, so that one bad run does not hide another.
    """
    if jobs not in (1, 2):
        raise CalibrationError(f"at most 2 ngspice runs at once, not {jobs}")
    tanks = list(tanks)
    if not tanks:
        raise CalibrationError("no tanks to run")
    names = [tank.name for tank in tanks]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CalibrationError(f"two tanks of one cell and code: {', '.join(twice)}")
    runs_folder(runs, CalibrationError)
    prepared = benches(tanks, netlists, wells, models)

    def each(tank):
        try:
            return one(prepared[tank.cell, tank.tail], tank, corner, Path(runs) / f"{tank.name}-{corner.name}")
        except CalibrationError as error:
            return error

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(each, tanks))
    failures = [str(result) for result in results if isinstance(result, CalibrationError)]
    if failures:
        raise CalibrationError("\n".join(failures))
    return results


def table_text(results, source):
    """The calibration table, one row a cell, with the ratio of the transient loop gain to the estimate.

    capacitance_ff and resistance_ohm are the ideal tank's own, as the deck ran them.
    """
    if not results:
        raise CalibrationError("no results for the calibration table")
    cells = [result.tank.cell for result in results]
    twice = sorted({cell for cell in cells if cells.count(cell) > 1})
    if twice:
        raise CalibrationError(f"two results for {', '.join(twice)}; the table holds one row a cell")
    out = io.StringIO()
    out.write(f"# generated by ovaltank calibrate from {source}; do not edit\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(COLUMNS)
    for result in results:
        tank = result.tank
        ratio = result.transient / tank.estimate
        if not ratio > 0:
            raise CalibrationError(f"{tank.cell}: the transient loop gain is {result.transient:.4f}, not positive")
        writer.writerow([tank.cell, tank.tail, fixed(tank.width_um, 3), result.corner, f"{tank.code:04b}",
                         fixed(tank.inductance * 1e12, 3), fixed(tank.capacitance * 1e15, 3),
                         fixed(tank.resistance, 3), fixed(tank.frequency / 1e9, 4), fixed(tank.estimate, 4),
                         fixed(result.transient, 4), fixed(ratio, 4)])
    return out.getvalue()


def read_table(path):
    """The rows of a calibration table, with numbers as floats and the code as an int; any bad field fails."""
    try:
        lines = file_text(path, CalibrationError).splitlines()
    except OSError:
        raise CalibrationError(f"no calibration table at {path}") from None
    if not lines or not lines[0].startswith("# generated by ovaltank calibrate from "):
        raise CalibrationError(f"{path}:1: the first line is not the comment '# generated by ovaltank calibrate "
                               "from ...'")
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header != list(COLUMNS):
        raise CalibrationError(f"{path}:2: the header is {','.join(header or [])}, not {','.join(COLUMNS)}")
    rows, seen = [], {}
    for line, fields in enumerate(reader, start=3):
        where = f"{path}:{line}"
        if len(fields) != len(COLUMNS):
            raise CalibrationError(f"{where}: {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        if row["cell"] not in CELLS:
            raise CalibrationError(f"{where}: cell is {row['cell']!r}, not one of {', '.join(CELLS)}")
        if row["tail"] not in TAILS:
            raise CalibrationError(f"{where}: tail is {row['tail']!r}, not one of {', '.join(TAILS)}")
        if not row["corner"]:
            raise CalibrationError(f"{where}: corner is empty")
        code = row["code"]
        if len(code) != 4 or set(code) - {"0", "1"} or int(code, 2) not in CODES:
            raise CalibrationError(f"{where}: code is {code!r}, not a tail code from 0001 to 1111")
        row["code"] = int(code, 2)
        for name in NUMBERS:
            try:
                value = float(row[name])
            except ValueError:
                raise CalibrationError(f"{where}: {name} is {row[name]!r}, not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise CalibrationError(f"{where}: {name} is {row[name]}, not positive")
            row[name] = value
        if row["cell"] in seen:
            raise CalibrationError(f"{where}: a second row for {row['cell']}, the first at line {seen[row['cell']]}")
        seen[row["cell"]] = line
        rows.append(row)
    if not rows:
        raise CalibrationError(f"{path}: no rows")
    return rows
