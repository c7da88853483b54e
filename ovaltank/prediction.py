"""The prediction of one design at every corner, from the tank model of ovaltank.sizing.

Capacitances are differential in fF, frequencies in GHz, currents in mA, voltages in V and resistances in ohm,
as in ovaltank.sizing.
"""

import math
from dataclasses import dataclass, field, replace

from ovaltank.calibration import Tank
from ovaltank.kit import RULES, SHEET_RESISTANCE
from ovaltank.running import AMPLITUDE_FLOOR_V
from ovaltank.sizing import (
    BOLTZMANN,
    CODES,
    FAMILIES,
    FINE_MIDDLE,
    FINE_TOP,
    TAILS,
    TUNING,
    Design,
    SizingError,
    trim_conditions,
)

KINDS = ("closed_form", "em")
LOWEST_BAND = 15
# the widths the Metal1 fault's study searches, in um: the narrowest Metal1 of the layout rules up to a wide bar
METAL1_WIDTHS = (RULES["M1.a"], 20.0)
METAL1_RESOLUTION_UM = 0.01


@dataclass(frozen=True)
class StartUp:
    """The pair at one code in one band: its static current, calibrated and estimated loop gain, t90 and swing."""

    code: int
    static: float
    loop_gain: float
    estimate: float
    t90: float
    amplitude: float
    limit: float
    running: float
    point: object


@dataclass
class Prediction:
    design: Design
    trim: dict = field(default_factory=dict)
    headroom: float = math.nan
    startup: dict = field(default_factory=dict)
    offsets: tuple = ()
    band_codes: dict = field(default_factory=dict)
    bands: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    voltages: dict = field(default_factory=dict)
    coverage: dict = field(default_factory=dict)
    ratios: dict = field(default_factory=dict)
    overlaps: dict = field(default_factory=dict)
    fine: dict = field(default_factory=dict)
    gains: dict = field(default_factory=dict)
    q: dict = field(default_factory=dict)
    budget: dict = field(default_factory=dict)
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


# start-up

def settled_amplitude(loop_gain, limit):
    """The settled differential peak of a pair whose fundamental transconductance softens as 1/sqrt(1 + (A/a)^2).

    Such a pair is linear for a small swing and current-limited for a large one, and it settles where its
    loop gain at the swing falls to 1: A = limit sqrt(1 - 1/G^2), with `limit` the current-limited peak.
    A loop gain at or below 1 settles at no swing.
    """
    if loop_gain <= 1 or limit <= 0:
        return 0.0
    return limit * math.sqrt(1 - 1 / loop_gain**2)


def t90(loop_gain, resistance, capacitance, amplitude, kick_fc, ramp_ns):
    """Start-up estimate in ns: the ramp, then the envelope from the kick to 90 % of the settled amplitude.

    The envelope of a parallel tank with the softening pair of settled_amplitude follows
    dA/dt = (G/sqrt(1 + (A/a)^2) - 1) A / (2 R C), with a = amplitude / sqrt(G^2 - 1), from the kick's q / C.
    With s = sqrt(1 + (A/a)^2) the time is 2 R C times the integral of s^2 / ((s^2 - 1)(G - s)) ds, which
    partial fractions give in closed form. A loop gain at or below 1 never starts: infinity.
    """
    if loop_gain <= 1 or amplitude <= 0:
        return math.inf
    start = kick_fc / capacitance
    end = 0.9 * amplitude
    if end <= start:
        return ramp_ns
    knee = amplitude / math.sqrt(loop_gain**2 - 1)

    def primitive(envelope):
        s = math.sqrt(1 + (envelope / knee) ** 2)
        return (math.log(s - 1) / (2 * (loop_gain - 1)) - math.log(s + 1) / (2 * (loop_gain + 1))
                - loop_gain**2 / (loop_gain**2 - 1) * math.log(loop_gain - s))

    return ramp_ns + 2 * resistance * capacitance * 1e-15 * (primitive(end) - primitive(start)) * 1e9


def startup(model, capacitors, condition, code, width, feeds=None, band=LOWEST_BAND, fine=FINE_MIDDLE):
    """The pair at `code` in `band`, FINE at `fine` and the tuning at 0 V."""
    targets = model.targets
    if code < CODES[1]:
        return StartUp(code, 0.0, 0.0, 0.0, math.inf, 0.0, 0.0, 0.0, None)
    static, _ = model.static(condition, code, width, capacitors.tail)
    point, running, limit = model.settle(capacitors, condition, band, static, fine=fine, feeds=feeds)
    if running is None:
        return StartUp(code, static, 0.0, 0.0, math.inf, 0.0, 0.0, math.inf, point)
    loop, estimate = model.loop_gain(condition.corner, width, static, point.resistance)
    amplitude = settled_amplitude(loop, limit)
    time = t90(loop, point.resistance, point.capacitance, amplitude, targets["startup.kick_fc"],
               targets["startup.ramp_ns"])
    return StartUp(code, static, loop, estimate, time, amplitude, limit, running, point)


def startup_failure(corner, entry, targets):
    """Why the start-up at the lowest supported code misses, or None: t90 within its margin and enough swing."""
    limit = targets["startup.max_ns"] * (1 - targets["startup.margin_pct"] / 100)
    floor = targets["startup.min_amplitude_v"]
    if entry.t90 > limit:
        return (f"start-up {entry.t90:.1f} ns (loop gain {entry.loop_gain:.2f}) at {corner} at the lowest "
                f"supported code, over {limit:g} ns")
    if entry.amplitude < floor:
        return (f"start-up settles at {entry.amplitude:.3f} V (loop gain {entry.loop_gain:.2f}) at {corner} at the "
                f"lowest supported code, under {floor:g} V")
    return None


def headroom(model, capacitors, condition, code):
    """The top code's static current over the trimmed code's, at the trim's conditions with the corner's process."""
    trim = trim_conditions(condition)
    top, _ = model.static(trim, CODES[-1], capacitors.pair_width, capacitors.tail)
    trimmed, _ = model.static(trim, code, capacitors.pair_width, capacitors.tail)
    return top / trimmed


def headroom_failure(ratio, targets):
    needed = targets["current.headroom_ratio"]
    if ratio < needed:
        return (f"the top code gives {ratio:.3f} times the trimmed static current at the slow process, under "
                f"{needed:g}")
    return None


def weakest_loop_gain(prediction):
    """The least calibrated loop gain at the lowest supported code over the corners."""
    if not prediction.startup:
        return -math.inf
    return min(entry["lowest"].loop_gain for entry in prediction.startup.values())


def operating_point(model, design, prediction):
    """The trim, the headroom, start-up and the lowest band's current; the figures that the search ranks."""
    targets = model.targets
    capacitors = design.capacitors
    failures = prediction.failures
    for name, condition in model.corners.items():
        code = model.trim(capacitors, condition, design.trim_current_ma)
        prediction.trim[name] = code
        if code is None:
            failures.append(("trim", f"no tail code reaches {design.trim_current_ma:g} mA at {name}'s process "
                                     "(trim search)"))
    if any(code is None for code in prediction.trim.values()):
        return False

    prediction.headroom = headroom(model, capacitors, model.corners["slow_hot"], prediction.trim["slow_hot"])
    failure = headroom_failure(prediction.headroom, targets)
    if failure:
        failures.append(("headroom", failure))

    for name, condition in model.corners.items():
        code = prediction.trim[name]
        prediction.startup[name] = {
            label: startup(model, capacitors, condition, at, capacitors.pair_width)
            for label, at in (("trimmed", code), ("lowest", code - 1))}
        failure = startup_failure(name, prediction.startup[name]["lowest"], targets)
        if failure:
            failures.append(("startup", failure))
        failures += current_failures(name, LOWEST_BAND, prediction.startup[name]["trimmed"].running, targets)
    return True


def current_failures(corner, band, current, targets):
    """The running current against the core's limit at every corner and the running budget at fast_cold."""
    failures = []
    if current > targets["current.core_ma"]:
        failures.append(("current", f"{current:.2f} mA running at {corner} in band {band:04b}, over "
                                    f"{targets['current.core_ma']:g} mA"))
    if corner == "fast_cold" and current > targets["current.running_ma"]:
        failures.append(("current", f"{current:.2f} mA running at fast_cold in band {band:04b}, over the budget "
                                    f"of {targets['current.running_ma']:g} mA"))
    return failures


# band offsets

def band_holds(model, condition, amplitude, running):
    """Whether a band's swing and running current at fast_cold keep the voltage rule and the running budget."""
    targets = model.targets
    limit = targets["voltage.max_v"]
    peak = condition.vdd + amplitude / 2
    return (amplitude <= limit and peak - targets["voltage.fine_low_v"] <= limit
            and peak - limit <= VTUNEP_FLOOR_V and running <= targets["current.running_ma"])


# the lowest VTUNEP of the port table
VTUNEP_FLOOR_V = 0.4


def choose_offset(holds, code):
    """The offset nearest 0, at or below it, whose band holds at fast_cold; `holds` takes a code.

    With no offset down to code 0001 holding, the offset to 0001 is returned with False.
    """
    for offset in range(0, CODES[1] - code - 1, -1):
        if holds(code + offset):
            return offset, True
    return CODES[1] - code, False


def band_offsets(model, design, codes):
    """The signed code offset of each band from the trimmed code, chosen at fast_cold; the lowest band's is 0."""
    condition = model.corners["fast_cold"]
    capacitors = design.capacitors
    offsets, missed = [], []
    for band in CODES:
        if band == LOWEST_BAND:
            offsets.append(0)
            continue

        def holds(code):
            static, _ = model.static(condition, code, capacitors.pair_width, capacitors.tail)
            _, running, amplitude = model.settle(capacitors, condition, band, static)
            return running is not None and band_holds(model, condition, amplitude, running)

        offset, held = choose_offset(holds, codes["fast_cold"])
        offsets.append(offset)
        if not held:
            missed.append(band)
    return tuple(offsets), missed


def bands(model, design, prediction):
    """Every band at its code, trimmed code plus offset, at every corner: current, swing and loop gain."""
    targets = model.targets
    capacitors = design.capacitors
    failures = prediction.failures
    prediction.offsets, missed = band_offsets(model, design, prediction.trim)
    for band in missed:
        failures.append(("current", f"no code holds band {band:04b} at fast_cold inside the running budget and "
                                    "the voltage rule"))
    for name, condition in model.corners.items():
        prediction.band_codes[name] = [prediction.trim[name] + offset for offset in prediction.offsets]
        worst = {}
        for band in CODES:
            code = prediction.band_codes[name][band]
            entry = startup(model, capacitors, condition, code, capacitors.pair_width, band=band)
            prediction.bands[name, band] = entry
            if entry.point is None:
                failures.append(("offset", f"band {band:04b} has no code at {name}: the trimmed code "
                                           f"{prediction.trim[name]:04b} less {-prediction.offsets[band]}"))
                return False
            if math.isinf(entry.running):
                failures.append(("current", f"the current model runs away at {name} band {band:04b}"))
                return False
            worst[band] = entry.running
            prediction.q[name, band] = (entry.point.q, entry.point.q_printed, entry.point.frequency)
        weak = [band for band in CODES if prediction.bands[name, band].amplitude < AMPLITUDE_FLOOR_V]
        if weak:
            band = min(weak, key=lambda band: prediction.bands[name, band].amplitude)
            failures.append(("amplitude", f"{len(weak)} bands at {name} ({', '.join(f'{band:04b}' for band in weak)}) "
                                          f"settle under the benches' floor of {AMPLITUDE_FLOOR_V:g} V, the least at "
                                          f"{prediction.bands[name, band].amplitude:.3f} V in {band:04b}"))
        prediction.currents[name] = worst
        failures += current_failures(name, *greatest(worst), targets)
    return True


# the whole prediction

def evaluate(model, design, faults=True, early=False):
    """Every figure of the prediction for one design, and the requirements it misses.

    With early, the evaluation stops after the first group of figures that misses a requirement.
    """
    targets = model.targets
    capacitors = design.capacitors
    prediction = Prediction(design)
    failures = prediction.failures
    corners = model.corners

    if not operating_point(model, design, prediction) or early and failures:
        return prediction
    if not bands(model, design, prediction):
        return prediction
    # the current-limited swing is the larger, so the voltages and the edges take it
    amplitudes = {key: entry.limit for key, entry in prediction.bands.items()}
    voltages(model, design, amplitudes, prediction)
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
                failures.append(("coverage", f"f_high {edges[0][1]:.3f} GHz at {name} with the {kind} L, under "
                                             f"{high_target:.3f}"))
            if edges[15][0] > low_target:
                failures.append(("coverage", f"f_low {edges[15][0]:.3f} GHz at {name} with the {kind} L, over "
                                             f"{low_target:.3f}"))
            if kind == "closed_form":
                prediction.overlaps[name] = overlaps(edges)
                lowest = model.tank(capacitors, condition, 0, 0, TUNING[1], amplitudes[name, 0], kind).capacitance
                highest = model.tank(capacitors, condition, 15, FINE_TOP, TUNING[0], amplitudes[name, 15],
                                     kind).capacitance
                span = (targets["coverage.high_ghz"] / targets["coverage.low_ghz"]) ** 2
                needed = span / model.spiral_model.em_ratio(capacitors.spiral)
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
            failures.append(("fine", f"the fine step of {step:.3f} fF at {name} is not below the varactor's smallest "
                                     f"range {smallest:.3f} fF (band {band:04b})"))
        for kind in KINDS:
            curve = [(tuning / 20, model.tank(capacitors, condition, 0, 0, tuning / 20, amplitudes[name, 0],
                                              kind).frequency) for tuning in range(-12, 13)]
            prediction.gains[name, kind] = gain(curve)
            failure = gain_failure(name, kind, prediction.gains[name, kind], targets)
            if failure:
                failures.append(("gain", failure))

    prediction.margin = coverage_margin(prediction, targets)
    prediction.budget = loss_budget(prediction.startup["slow_hot"]["lowest"].point)
    if faults:
        fault_estimates(model, design, prediction)
    return prediction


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


def voltages(model, design, amplitudes, prediction):
    """Every device on the tank at fast_cold, in the band of largest swing."""
    targets = model.targets
    limit = targets["voltage.max_v"]
    condition = model.corners["fast_cold"]
    band, amplitude = greatest({band: amplitudes["fast_cold", band] for band in CODES})
    vdd = condition.vdd
    _, v_tail = model.static(condition, prediction.band_codes["fast_cold"][band], design.capacitors.pair_width,
                             design.capacitors.tail)
    capacitors = design.capacitors
    on, off = (model.coarse_unit(capacitors.coarse_mim, "fast_cold", state, 11.0, condition.temperature,
                                 capacitors.coarse_switch) for state in ("on", "off"))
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
    if floor > VTUNEP_FLOOR_V:
        prediction.failures.append(("voltage", f"bank A needs VTUNEP of at least {floor:.3f} V at fast_cold in band "
                                               f"{band:04b}, above the port table's {VTUNEP_FLOOR_V:g} V"))


# the tank's loss budget

BUDGET_GROUPS = (("spiral", ("inductor",)), ("coarse bank", ("coarse",)), ("pair", ("pair",)),
                 ("fine bank", ("fine",)), ("varactor", ("varactor",)))


def loss_budget(point):
    """{group: its share of the tank's 1/Q}, each group's own loss, and the feeds of all groups together.

    A capacitor group's own share is (C_k/C)/Q_k, which is its loss conductance over w C, and its feed's is
    the rest of (C_k/C)/Q_eq,k; the spiral's is 1/Q_L and its feed's the rest of 1/Q_eqL.
    """
    budget = {label: sum(point.losses[name][0] for name in names) for label, names in BUDGET_GROUPS}
    budget["feeds"] = sum(feed for _, feed in point.losses.values())
    return budget


# the faults

def carrier_setting(model, design, condition, codes, feeds=None):
    """The setting nearest the carrier with the tuning at 0 V: its band, fine code and start-up figures."""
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
    entry = startup(model, capacitors, condition, codes[band], capacitors.pair_width, feeds, band, fine)
    return band, fine, entry


def carrier_noise(model, design, condition, codes, feeds=None):
    """{noise dBc/Hz, frequency GHz, band, fine, q, loop gain} at the setting nearest the carrier."""
    targets = model.targets
    band, fine, entry = carrier_setting(model, design, condition, codes, feeds)
    point = entry.point
    # a pair whose loop gain does not reach 1 stops, and a stopped core has no phase noise
    noise = math.inf
    if not math.isinf(entry.running) and entry.loop_gain > 1:
        noise = phase_noise(point.q, point.resistance, entry.limit, point.frequency, targets["tank.offset_mhz"],
                            targets["tank.noise_factor"], condition.temperature)
    return {"noise": noise, "frequency": point.frequency, "band": band, "fine": fine, "q": point.q,
            "loop_gain": entry.loop_gain}


def phase_noise(q, resistance, amplitude, frequency, offset_mhz, noise_factor, temperature):
    """L(df) in dBc/Hz of the linear time-invariant expression, 2 F k T / P (f0 / (2 Q df))^2, P = A^2 / 2R."""
    power = amplitude**2 / (2 * resistance)
    kelvin = temperature + 273.15
    ratio = frequency * 1e9 / (2 * q * offset_mhz * 1e6)
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * kelvin / power * ratio**2)


def metal1_feeds(model, width):
    """The planned feeds with the coarse bank fed through the fault's Metal1 run, both lines in the loop."""
    targets = model.targets
    feed = dict(targets.feeds["coarse"])
    feed["Metal1"] = feed.get("Metal1", 0.0) + SHEET_RESISTANCE["Metal1"] * 2 * targets["faults.metal1_length_um"] / width
    return dict(targets.feeds, coarse=feed)


def metal1_study(model, design, codes):
    """The widest Metal1 run at slow_hot, at the carrier's setting, that keeps the faulted loop gain and moves the
    phase noise past its limit; its width is None where no width does both.

    The loop gain rises with the width and the phase noise falls, so the loop gain's limit is the narrowest width
    that keeps it, and the widest width above that whose phase noise is still past the limit is the answer.
    Each is found by bisection.
    """
    targets = model.targets
    condition = model.corners["slow_hot"]

    def at(width):
        return carrier_noise(model, design, condition, codes, metal1_feeds(model, width))

    def bisect(low, high, keeps_low):
        while high - low > METAL1_RESOLUTION_UM:
            middle = (low + high) / 2
            if keeps_low(middle):
                low = middle
            else:
                high = middle
        return low, high

    def weak(width):
        return at(width)["loop_gain"] < targets["faults.faulted_loop_gain"]

    def noisy(width):
        return at(width)["noise"] > targets["faults.phase_noise_dbc"]

    narrow, wide = METAL1_WIDTHS
    if weak(wide):
        return {"width": None, "loop_width": None, "figures": at(wide)}
    loop_width = narrow if not weak(narrow) else bisect(narrow, wide, weak)[1]
    if not noisy(loop_width):
        return {"width": None, "loop_width": loop_width, "figures": at(loop_width)}
    width = wide if noisy(wide) else bisect(loop_width, wide, noisy)[0]
    return {"width": round(width, 2), "loop_width": loop_width, "figures": at(width)}


def fault_estimates(model, design, prediction):
    """The two planted faults as the benches run them, so that both are known to fail before they are run."""
    targets = model.targets
    capacitors = design.capacitors

    # the pair at half width, re-trimmed at each process
    half = replace(capacitors, pair_width=capacitors.pair_width / 2, extrapolate_pair=True)
    for name, condition in model.corners.items():
        code = model.trim(half, condition, design.trim_current_ma)
        entry = {"code": code}
        if code is not None:
            entry["lowest"] = startup(model, half, condition, code - 1, half.pair_width)
        prediction.half_width[name] = entry

    # the coarse bank fed through the planted Metal1 run, and the study of its width at slow_hot
    planted = metal1_feeds(model, targets["faults.metal1_width_um"])
    resistance = SHEET_RESISTANCE["Metal1"] * 2 * targets["faults.metal1_length_um"] / targets["faults.metal1_width_um"]
    for name, condition in model.corners.items():
        codes = prediction.band_codes[name]
        prediction.noise[name] = carrier_noise(model, design, condition, codes)
        prediction.metal1[name] = dict(carrier_noise(model, design, condition, codes, planted), resistance=resistance)
    prediction.metal1["study"] = metal1_study(model, design, prediction.band_codes["slow_hot"])


# the calibration's tanks

def calibration_tanks(model, design):
    """The calibration bench's runs: each drawn pair at slow_hot in the lowest band of this design, at the design's
    lowest supported code there, in an ideal tank of the predicted L, C and R with the pair's own share taken out.

    Both pairs run at the one code on the drawn tail nearest the design's, so that the tail is the same and the
    ratio moves with the width alone.
    """
    condition = model.corners["slow_hot"]
    nearest = round(design.capacitors.tail)
    trimmed = model.trim(replace(design.capacitors, tail=float(nearest)), condition, design.trim_current_ma)
    if trimmed is None or trimmed - 1 < CODES[1]:
        raise SizingError(f"the design has no lowest supported code at slow_hot on {TAILS[nearest]} with I_trim "
                          f"{design.trim_current_ma:g} mA, so it cannot be calibrated")
    code = trimmed - 1
    first, second, figure = FAMILIES["pair"]
    tanks = []
    for cell in (first, second):
        width = model.table.size(cell, figure)
        capacitors = replace(design.capacitors, pair_width=width, tail=float(nearest))
        entry = startup(model, capacitors, condition, code, width)
        point = entry.point
        if point is None or math.isinf(entry.running) or entry.estimate <= 0:
            raise SizingError(f"{cell} at slow_hot code {code:04b} has no operating point to calibrate")
        omega = 2 * math.pi * point.frequency * 1e9
        pair_conductance = sum(point.losses["pair"]) / (omega * point.inductance)
        ideal_conductance = 1 / point.resistance - pair_conductance
        tanks.append(Tank(cell, width, code, point.inductance,
                          (point.capacitance - point.groups["pair"].capacitance) * 1e-15, 1 / ideal_conductance,
                          point.capacitance * 1e-15, point.resistance, point.frequency * 1e9, entry.estimate,
                          TAILS[nearest]))
    return tanks
