"""The search of `ovaltank size`: a small-signal screen for coverage and overlap, then the choice of largest
calibrated loop gain at slow_hot.
"""

import math
from dataclasses import dataclass

from ovaltank.kit import CORNER_FACTORS
from ovaltank.layout.spiral import plan as plan_spiral
from ovaltank.prediction import (
    KINDS,
    Prediction,
    evaluate,
    least,
    operating_point,
    overlaps,
    weakest_loop_gain,
)
from ovaltank.sizing import (
    CODES,
    EM_DRAWN,
    EM_FAR,
    FINE_TOP,
    TUNING,
    Levers,
    SizingError,
    design_of,
    model_of,
    spiral_sizes,
)
from ovaltank.spiral import Spiral

CAPACITOR_CHOICES = ("pair_finger_width_um", "coarse_mim_um", "coarse_switch_scale", "fine_cap_width_um",
                     "varactor_fingers")
SPIRAL_CHOICES = ("spiral_turns", "spiral_width_um", "spiral_spacing_um", "spiral_outer_diameter_um")
SPIRALS_PER_CHOICE = 2
# the frequencies at which the screen reads each band's lowest and highest capacitance
SCREEN_GHZ = (9.5, 10.5)
# the candidates of largest loop gain that are evaluated whole
FINALISTS = 12
# the rows that no design may miss: coverage and start-up together, and a code for the trim to find
CONFLICT = ("coverage", "startup", "trim")
TAIL_CHOICE = "tail_resistor_length_um"
# the rows that the ranking's operating point holds; a candidate that misses one is no candidate
OPERATING = ("trim", "headroom", "current")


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
    total += model.coarse(capacitors.coarse_mim, condition.corner, band, frequency, temperature,
                          capacitors.coarse_switch).capacitance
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
        spirals.append((point, spiral, model.spiral_model.capacitance(spiral, exact=False),
                        {kind: model.inductance(spiral, kind) for kind in KINDS}))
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
            edges = {band: (_bare(model, capacitors, condition, band, FINE_TOP, TUNING[0], SCREEN_GHZ[0]),
                            _bare(model, capacitors, condition, band, 0, TUNING[1], SCREEN_GHZ[1])) for band in CODES}
            bare[name] = (edges[0][1], edges[15][0], CORNER_FACTORS[condition.cap].parasitic_capacitance)
            frequencies = {band: (1 / math.sqrt(most), 1 / math.sqrt(least_c)) for band, (most, least_c) in edges.items()}
            worst_overlap = min(worst_overlap, least(overlaps(frequencies))[1])
        if worst_overlap < overlap_floor:
            continue
        covering = []
        for spiral_point, spiral, metal, inductances in spirals:
            margins = []
            for name, (smallest, largest, factor) in bare.items():
                for kind in KINDS:
                    inductance = inductances[kind]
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
class Candidate:
    """A covering choice at the I_trim of largest loop gain that its operating point allows."""

    loop_gain: float
    margin: float
    prediction: Prediction


def ranked(candidates):
    """Largest weakest-corner loop gain first; of equal loop gains, the larger coverage margin first."""
    return sorted(candidates, key=lambda candidate: (-candidate.loop_gain, -candidate.margin))


def candidate(model, drawn, choice, margin):
    """The choice at the tail and the I_trim of the ranges that give it the largest loop gain that its operating
    point allows.

    For each tail the loop gain at the lowest supported code rises with I_trim, and the headroom and the current
    fall, so the first I_trim from the top that the operating point allows is that tail's best. Each row of the
    operating point fails from some I_trim up, since the trimmed code does not fall as I_trim rises, so that
    I_trim is found by bisection. Where the headroom holds at no tail and I_trim, which the drawn tails alone
    decide, it is left out of the rule.
    """
    ranges = model.targets.ranges
    trims = sorted(ranges["trim_current_ma"])
    tails = [choice[TAIL_CHOICE]] if TAIL_CHOICE in choice else list(ranges[TAIL_CHOICE])
    found = {}

    def at(tail, trim):
        if (tail, trim) not in found:
            prediction = Prediction(design_of(drawn, dict(choice, **{TAIL_CHOICE: tail, "trim_current_ma": trim})))
            operating_point(model, prediction.design, prediction)
            found[tail, trim] = prediction
        return found[tail, trim]

    def holds(prediction, rows):
        return not any(row in rows for row, _ in prediction.failures)

    for rows in (OPERATING, tuple(row for row in OPERATING if row != "headroom")):
        held = []
        for tail in tails:
            low, high = 0, len(trims)
            while low < high:
                middle = (low + high) // 2
                if holds(at(tail, trims[middle]), rows):
                    low = middle + 1
                else:
                    high = middle
            if low:
                prediction = at(tail, trims[low - 1])
                held.append(Candidate(weakest_loop_gain(prediction), margin, prediction))
        if held:
            return ranked(held)[0]
    last = at(tails[-1], trims[0])
    return Candidate(weakest_loop_gain(last), margin, last)


def candidates_of(model, drawn, targets, screened):
    """The ranked candidates of the screened choices; each one's tank figures are dropped once it is placed,
    since no other choice reads them and thousands of them fill gigabytes."""
    fixed = {key: values[0] for key, values in targets.ranges.items() if len(values) == 1}
    found = []
    for margin, choice in screened:
        found.append(candidate(model, drawn, dict(fixed, **choice), margin))
        model.forget_designs()
    return ranked(found)


@dataclass
class Outcome:
    chosen: Prediction | None
    candidates: list
    attempts: list
    screened: int
    conflict: list


def search(model, drawn, targets):
    """The design of largest weakest-corner loop gain that meets every requirement, or the nearest miss."""
    screened = screen(model, drawn, targets)
    if not screened:
        return Outcome(None, [], [], 0, ["no choice in [ranges] covers the span with its margin and the coarse "
                                         "overlap, before the operating point is counted"])
    candidates = candidates_of(model, drawn, targets, screened)
    served = [entry for entry in candidates
              if not any(row in ("trim", "current") for row, _ in entry.prediction.failures)] or candidates
    attempts = [evaluate(model, entry.prediction.design, faults=False) for entry in served[:FINALISTS]]
    for attempt in attempts:
        if attempt.met:
            return Outcome(evaluate(model, attempt.design), candidates, attempts, len(screened), [])

    # no finalist meets every row: the one of largest loop gain that misses no row of the conflict, or else the
    # one of largest loop gain, and the rows of the conflict it misses
    kept = [attempt for attempt in attempts if not any(row in CONFLICT for row, _ in attempt.failures)]
    nearest = evaluate(model, (kept or attempts)[0].design)
    conflict = [text for row, text in nearest.failures if row in CONFLICT]
    return Outcome(nearest, candidates, attempts, len(screened), conflict)


def size(sizing, drawn_path, table_path, tail_path, em_path, limits, calibration_path=None, em_drawn_path=EM_DRAWN,
         em_far_path=EM_FAR):
    """(outcome, model); the outcome holds no chosen design where no choice covers the span."""
    model = model_of(sizing, drawn_path, table_path, tail_path, em_path, limits, calibration_path,
                     em_drawn_path=em_drawn_path, em_far_path=em_far_path)
    return search(model, model.drawn, model.targets), model


# the lever study

LEVERS = (
    ("the cells as drawn", Levers()),
    ("coarse bank's wiring and switch loss at 0.65 times", Levers(coarse_loss=0.65)),
    ("spiral resistance at 0.8 times", Levers(spiral_resistance=0.8)),
    ("pair wiring 25 fF lower for each 100 um of device", Levers(pair_wiring_ff_per_um=0.25)),
    ("a tail unit 1.4 times as strong", Levers(tail_current=1.4)),
    ("a coarse switch of on/off ratio 3.4", Levers(coarse_ratio=3.4)),
    ("all five together", Levers(coarse_loss=0.65, spiral_resistance=0.8, pair_wiring_ff_per_um=0.25,
                                 tail_current=1.4, coarse_ratio=3.4)),
)


def best_candidate(model, drawn, targets, candidates=None):
    """The covering candidate of largest loop gain whose trim and current hold, or None."""
    if candidates is None:
        candidates = candidates_of(model, drawn, targets, screen(model, drawn, targets))
    held = [entry for entry in candidates
            if not any(row in ("trim", "current") for row, _ in entry.prediction.failures)]
    return held[0] if held else None


# how many of the search's best choices each lever ranks again
STUDY_CHOICES = 100


def study(model, drawn, targets, outcome):
    """[(lever, its Levers, the best candidate)]: each lever of the plan on its own, then all together.

    Each lever ranks again, on a model with the lever applied, the STUDY_CHOICES choices of largest loop gain in
    the search's own ranking, with their tail and I_trim free, so that the choice can move with it; the first row
    is the search's own ranking. The screen is not run again, since a full ranking of each lever would take an
    hour, so a choice that covers only with a lever is not in its row.
    """
    moving = (TAIL_CHOICE, "trim_current_ma")
    screened = [(entry.margin, {key: value for key, value in entry.prediction.design.choice.items()
                                if key not in moving})
                for entry in outcome.candidates[:STUDY_CHOICES]]
    rows = []
    for label, levers in LEVERS:
        if levers == Levers():
            rows.append((label, levers, best_candidate(model, drawn, targets, outcome.candidates)))
        else:
            lever_model = model.with_levers(levers)
            candidates = candidates_of(lever_model, drawn, targets, screened)
            rows.append((label, levers, best_candidate(lever_model, drawn, targets, candidates)))
    return rows
