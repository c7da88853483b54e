import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from ovaltank import cli, prediction, search, sizing
from ovaltank import sizing_report as report
from ovaltank.spiral import Spiral

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SIZING = ROOT / "design" / "sizing.toml"
DRAWN = ROOT / "design" / "drawn.toml"
TABLE = ROOT / "design" / "unit_cells.csv"
TAIL = ROOT / "design" / "tail_currents.txt"
EM = ROOT / "design" / "spiral_em.csv"
EM_DRAWN = ROOT / "design" / "spiral_em_drawn.csv"
EM_FAR = ROOT / "design" / "spiral_em_far.csv"
LIMITS = ROOT / "signoff" / "vco10g.limits.toml"
CALIBRATION = ROOT / "design" / "startup_calibration.csv"
CHOSEN = ROOT / "design" / "vco10g.toml"


@pytest.fixture(scope="module")
def model():
    return sizing.model_of(SIZING, DRAWN, TABLE, TAIL, EM, LIMITS, CALIBRATION, em_drawn_path=EM_DRAWN,
                           em_far_path=EM_FAR)


def first_sizes(model, trim=3.7):
    """The choice that puts every scalable cell at its first drawn size, with the drawn spiral."""
    first = model.drawn.first
    return sizing.design_of(model.drawn, {
        "pair_finger_width_um": first["pair"]["finger_width"], "coarse_mim_um": first["coarse_unit"]["mim_width"],
        "fine_cap_width_um": first["fine_unit"]["cap_width"], "varactor_fingers": first["varactor"]["a_fingers"],
        "spiral_turns": first["spiral"]["turns"], "spiral_width_um": first["spiral"]["width"],
        "spiral_spacing_um": first["spiral"]["spacing"],
        "spiral_outer_diameter_um": first["spiral"]["outer_diameter"],
        "tail_resistor_length_um": first["tail"]["resistor_length"], "trim_current_ma": trim})


# coverage against a hand calculation

def test_top_of_the_first_sizes_at_tt_by_hand(model):
    """f_high at tt with the closed-form L: every group at its smallest, summed from the table's own rows.

    At the first drawn sizes no interpolation is needed. The pair holds its running capacitance, the bank its
    clear state, the fine bank every bit clear and the varactor +0.6 V, all at 11.7 GHz where the top lies;
    beside them the spiral's metal, the feed allowance and half the 20 fF load of each output.
    """
    design = first_sizes(model)
    point = model.tank(design.capacitors, model.corners["tt"], 0, 0, 0.6, 0.0)
    rows = {(row["cell"], row["state"], row["frequency_ghz"]): float(row["c_diff_ff"])
            for row in sizing.characterise.read_table(TABLE) if row["view"] == "extracted" and row["corner"] == "tt"}
    running = [row for row in sizing.characterise.read_table(TABLE)
               if (row["cell"], row["view"], row["corner"], row["state"]) == ("vco10g_pair", "extracted", "tt",
                                                                            "running")][0]
    increment = float(running["c_diff_ff"]) - rows["vco10g_pair", "tail_off", 8.5]
    hand = (rows["vco10g_pair", "tail_off", 11.7] + increment + rows["vco10g_coarse", "clear", 11.7]
            + rows["vco10g_fine", "clear", 11.7] + rows["vco10g_varactor", "vd+0.6", 11.7]
            + model.spiral_model.capacitance(design.capacitors.spiral) + 10.0 + 10.0)
    inductance = Spiral(turns=2, width=8.0, spacing=3.0, outer_diameter=110.0).inductance
    frequency = 1 / (2 * math.pi * math.sqrt(inductance * hand * 1e-15)) / 1e9
    assert point.frequency == pytest.approx(frequency, rel=2e-3)
    assert point.capacitance == pytest.approx(hand, rel=4e-3)


def test_em_inductance_lifts_every_frequency_by_its_ratio(model):
    design = first_sizes(model)
    condition = model.corners["slow_hot"]
    closed = model.tank(design.capacitors, condition, 15, 31, -0.6, 0.0)
    em = model.tank(design.capacitors, condition, 15, 31, -0.6, 0.0, kind="em")
    ratio = model.spiral_model.em_ratio(design.capacitors.spiral)
    assert em.frequency / closed.frequency == pytest.approx(ratio ** -0.5, rel=1e-3)
    assert ratio == pytest.approx(558.62 / 588.12, rel=1e-3)


# overlap

def test_overlap_by_hand():
    edges = {code: (10.0 - 0.5 * code, 11.0 - 0.5 * code) for code in range(16)}
    edges[8] = (6.2, 7.1)
    result = prediction.overlaps(edges)
    # 0000 to 0001: 10.5 - 10.0 over bands of 1.0 GHz each
    assert result[0] == pytest.approx(50.0)
    # 0111 to 1000: 7.1 - 6.5 over the narrower, 1000's 0.9 GHz
    assert result[7] == pytest.approx(0.6 / 0.9 * 100)
    # 1000 to 1001: 6.5 - 6.2 over 1000's 0.9 GHz, the least
    assert prediction.least(result) == (8, pytest.approx(0.3 / 0.9 * 100))


@pytest.mark.parametrize("pct, fails", [(24.9, True), (25.1, False)])
def test_overlap_at_the_limit(tmp_path, pct, fails):
    path = tmp_path / "sizing.toml"
    path.write_text(SIZING.read_text().replace("coarse_pct = 25.0\nmargin_pct = 1.0", "coarse_pct = 25.0\nmargin_pct = 0.0"))
    targets = sizing.read_targets(path)
    values = {code: 40.0 for code in range(15)}
    values[7] = pct
    failure = prediction.overlap_failure("slow_hot", values, targets)
    assert bool(failure) == fails
    if fails:
        assert "0111 and 1000" in failure and "24.9 %" in failure


def test_overlap_margin_is_in_points(tmp_path):
    targets = sizing.read_targets(SIZING)
    values = {code: 40.0 for code in range(15)}
    values[3] = 25.5
    assert "under 26 %" in prediction.overlap_failure("tt", values, targets)


@pytest.mark.parametrize("values, expected", [({"tt": 30.0, "slow_hot": 26.0}, "slow_hot"),
                                              ({"tt": 26.0, "slow_hot": 30.0}, "tt")])
def test_least_overlap_in_both_orders(values, expected):
    assert prediction.least(values)[0] == expected
    assert prediction.least(dict(reversed(values.items())))[0] == expected


@pytest.mark.parametrize("values, expected", [({"0000": 4.1, "1111": 4.6}, "1111"), ({"0000": 4.6, "1111": 4.1}, "0000")])
def test_greatest_current_in_both_orders(values, expected):
    assert prediction.greatest(values)[0] == expected
    assert prediction.greatest(dict(reversed(values.items())))[0] == expected


def test_least_of_nothing_fails():
    with pytest.raises(sizing.SizingError, match="nothing"):
        prediction.least({})


# gain

@pytest.mark.parametrize("value, fails", [(200.1, True), (199.9, False)])
def test_gain_at_the_limit(tmp_path, value, fails):
    text = SIZING.read_text().replace("max_mhz_per_v = 200.0\nmargin_pct = 10.0", "max_mhz_per_v = 200.0\nmargin_pct = 0.0")
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    targets = sizing.read_targets(path)
    assert bool(prediction.gain_failure("slow_hot", "em", value, targets)) == fails


def test_gain_with_its_margin():
    targets = sizing.read_targets(SIZING)
    assert prediction.gain_failure("tt", "em", 181.9, targets)
    assert prediction.gain_failure("tt", "em", 181.8, targets) is None


def test_gain_takes_the_steepest_step_in_either_sense():
    assert prediction.gain([(-0.1, 11.0), (0.0, 11.01), (0.1, 11.03)]) == pytest.approx(200.0)
    assert prediction.gain([(-0.1, 11.03), (0.0, 11.01), (0.1, 11.0)]) == pytest.approx(200.0)


def test_coverage_margin_takes_the_worst_corner_in_both_orders():
    targets = sizing.read_targets(SIZING)
    for order in ((("tt", "em"), ("slow_hot", "closed_form")), (("slow_hot", "closed_form"), ("tt", "em"))):
        found = prediction.Prediction(design=None)
        values = {("tt", "em"): (8.7, 11.5), ("slow_hot", "closed_form"): (8.8, 11.11)}
        found.coverage = {key: values[key] for key in order}
        assert prediction.coverage_margin(found, targets) == pytest.approx(1.0, rel=1e-6)


# the varactor over a cycle

def test_first_harmonic_of_a_flat_curve_is_the_curve(model):
    curve = [(-1.0, sizing.Point(10.0, 1.0)), (1.0, sizing.Point(10.0, 1.0))]
    model.cache[("varactor_curve", 1.0, "tt", 10.0, 27.0)] = curve
    value = model.varactor(1.0, "tt", 0.0, 0.8, 10.0, 27.0)
    assert value.capacitance == pytest.approx(10.0, rel=1e-9)


def test_first_harmonic_of_a_step_by_hand(model):
    """A curve of 10 fF below 0 V and 12 fF above it, swept by cos(theta) of 1 V.

    About 0 V each half of the cycle sits on one side of the step: 11 fF. About +0.5 V the curve is at 12 fF
    where cos(theta) < 0.5, for theta from pi/3 to 5 pi/3, whose weight (1/pi) times the integral of sin^2 is
    2/3 + sqrt(3)/(4 pi), so C = 10 + 2 (2/3 + sqrt(3)/(4 pi)) = 11.609 fF.
    """
    curve = [(-2.0, sizing.Point(10.0, 0.0)), (-1e-6, sizing.Point(10.0, 0.0)), (1e-6, sizing.Point(12.0, 0.0)),
             (2.0, sizing.Point(12.0, 0.0))]
    model.cache[("varactor_curve", 2.0, "tt", 10.0, 27.0)] = curve
    assert model.varactor(2.0, "tt", 0.0, 1.0, 10.0, 27.0).capacitance == pytest.approx(11.0, abs=0.02)
    expected = 10 + 2 * (2 / 3 + math.sqrt(3) / (4 * math.pi))
    assert model.varactor(2.0, "tt", 0.5, 1.0, 10.0, 27.0).capacitance == pytest.approx(expected, abs=0.02)


# start-up and phase noise

def test_t90_by_hand():
    """G 2, R 200 ohm, C 500 fF, a settled 0.5 V: the envelope integral in closed form, written out here.

    With a = 0.5/sqrt(3) and s = sqrt(1 + (A/a)^2), the time is 2 R C times ln(s - 1)/2 - ln(s + 1)/6
    - (4/3) ln(2 - s) between the kick's 0.2 mV and 0.45 V.
    """
    knee = 0.5 / math.sqrt(3)

    def primitive(envelope):
        s = math.sqrt(1 + (envelope / knee) ** 2)
        return math.log(s - 1) / 2 - math.log(s + 1) / 6 - 4 / 3 * math.log(2 - s)

    expected = 1.0 + 2 * 200 * 500e-15 * (primitive(0.45) - primitive(0.2e-3)) * 1e9
    assert prediction.t90(2.0, 200.0, 500.0, 0.5, 0.1, 1.0) == pytest.approx(expected, rel=1e-9)


def test_t90_against_a_numerical_integral_of_the_envelope():
    # a second calculation: the envelope's equation integrated in ln A by the midpoint rule
    loop_gain, resistance, capacitance, amplitude = 1.14, 150.0, 700.0, 0.25
    knee = amplitude / math.sqrt(loop_gain**2 - 1)
    low, high = math.log(0.1 / capacitance), math.log(0.9 * amplitude)
    steps = 100000
    width = (high - low) / steps
    total = sum(width / (loop_gain / math.sqrt(1 + (math.exp(low + (step + 0.5) * width) / knee) ** 2) - 1)
                for step in range(steps))
    expected = 1.0 + 2 * resistance * capacitance * 1e-15 * total * 1e9
    assert prediction.t90(loop_gain, resistance, capacitance, amplitude, 0.1, 1.0) == pytest.approx(expected, rel=1e-4)


def test_t90_is_slower_than_pure_exponential_growth():
    # the softening only slows the envelope, so the exponential of the small-signal rate is a lower bound
    exponential = 1.0 + math.log(0.45 / 0.2e-3) * 2 * 200 * 500e-15 / (2.0 - 1) * 1e9
    assert prediction.t90(2.0, 200.0, 500.0, 0.5, 0.1, 1.0) > exponential


@pytest.mark.parametrize("loop_gain", [1.0, 0.9])
def test_t90_at_or_below_unit_loop_gain_never_starts(loop_gain):
    assert math.isinf(prediction.t90(loop_gain, 200.0, 500.0, 0.5, 0.1, 1.0))
    assert prediction.settled_amplitude(loop_gain, 0.5) == 0.0


def test_settled_amplitude_by_hand():
    # G 1.25: sqrt(1 - 1/1.5625) = 0.6 of the current-limited peak
    assert prediction.settled_amplitude(1.25, 0.5) == pytest.approx(0.3)


def test_phase_noise_of_the_plan_budget():
    """The plan's budget: Q 7.5 and 0.6 nH at 10 GHz, 0.65 V differential, F 4, 125 C: about -105.8 dBc/Hz."""
    resistance = 7.5 * 2 * math.pi * 10e9 * 0.6e-9
    assert prediction.phase_noise(7.5, resistance, 0.65, 10.0, 1.0, 4.0, 125.0) == pytest.approx(-105.8, abs=0.1)


# inputs

@pytest.mark.parametrize("key", ["margin_pct", "kick_fc", "fine_low_v", "metal1_width_um"])
def test_sizing_file_without_a_key_names_it(tmp_path, key):
    text = SIZING.read_text()
    text = re.sub(rf"(?m)^{key} = .*\n", "", text, count=1)
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=rf"\] {key} is missing"):
        sizing.read_targets(path)


@pytest.mark.parametrize("line, message", [
    ("coarse_mim_um = [5.8, 7.0]", r"coarse_mim_um must be \[first, last, step\]"),
    ("coarse_mim_um = [5.8, 7.05, 0.1]", "not a whole number of steps"),
    ("coarse_mim_um = [7.0, 5.8, 0.1]", "below first"),
    ("coarse_mim_um = [5.8, 7.0, \"0.1\"]", "not a number"),
])
def test_garbled_range_fails(tmp_path, line, message):
    text = re.sub(r"(?m)^coarse_mim_um = .*$", line, SIZING.read_text())
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_targets(path)


def test_missing_feed_group_names_it(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(re.sub(r"(?m)^fine = \{ Metal5 = 1.0 \}\n", "", SIZING.read_text()))
    with pytest.raises(sizing.SizingError, match=r"\[tank.feeds\] fine is missing"):
        sizing.read_targets(path)


def test_choice_outside_the_drawn_sizes_fails(model):
    drawn = model.drawn
    with pytest.raises(sizing.SizingError, match="outside the drawn sizes"):
        sizing.section_at(drawn, "coarse_unit", "mim_width", 7.5)


def test_choice_between_drawn_sizes_moves_the_other_keys_in_step(model):
    section = sizing.section_at(model.drawn, "coarse_unit", "mim_width", 6.4)
    assert section["mim_length"] == pytest.approx(6.4)
    assert section["switch_fingers"] == 10


def table_without(tmp_path, drop):
    lines = TABLE.read_text().splitlines()
    kept = [line for line in lines if not drop(line)]
    assert len(kept) < len(lines)
    path = tmp_path / "unit_cells.csv"
    path.write_text("\n".join(kept) + "\n")
    return path


def test_missing_running_entry_names_it(tmp_path):
    path = table_without(tmp_path, lambda line: line.startswith("vco10g_pair,extracted,slow_hot,running_below"))
    with pytest.raises(sizing.SizingError, match="vco10g_pair running_below at slow_hot"):
        sizing.model_of(SIZING, DRAWN, path, TAIL, EM, LIMITS)


def test_missing_second_size_names_it(tmp_path, model):
    path = table_without(tmp_path, lambda line: line.startswith("vco10g_fine_second,extracted,fast_cold,all,"))
    table = sizing.Table.read(path)
    with pytest.raises(sizing.SizingError, match="no extracted entry for vco10g_fine_second all at fast_cold"):
        table.family("fine", "fast_cold", "all", 0.5, 10.0)


def test_garbled_table_entry_names_its_line(tmp_path):
    lines = TABLE.read_text().splitlines()
    number = next(index for index, line in enumerate(lines) if line.startswith("vco10g_coarse,extracted,tt,bit3,"))
    fields = lines[number].split(",")
    fields[6] = "1O.5"
    lines[number] = ",".join(fields)
    path = tmp_path / "unit_cells.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sizing.SizingError, match=rf":{number + 1}: c_diff_ff is not a number"):
        sizing.Table.read(path)


def solved_by_hand():
    narrow = sizing.SolvedSpiral(Spiral(turns=2, width=8.0, spacing=3.0, outer_diameter=110.0), 20.0, 0.95,
                                 ((10.0, 2.0),), "narrow")
    wide = sizing.SolvedSpiral(Spiral(turns=2, width=12.0, spacing=2.0, outer_diameter=110.0), 20.0, 0.91,
                               ((10.0, 1.2),), "wide")
    return sizing.SpiralModel((narrow, wide), narrow.spiral, 30.0, 20.0), narrow, wide


def test_resistance_per_square_is_linear_in_width_between_solves():
    spiral_model, narrow, wide = solved_by_hand()
    candidate = Spiral(turns=2, width=9.0, spacing=2.5, outer_diameter=150.0)
    per_square = 0.75 * 2.0 / narrow.squares + 0.25 * 1.2 / wide.squares
    squares = candidate.track_length / candidate.width
    assert spiral_model.resistance_at(candidate, 10.0, 27.0) == pytest.approx(per_square * squares, rel=1e-9)
    assert spiral_model.em_ratio(candidate) == pytest.approx(0.94, rel=1e-9)


@pytest.mark.parametrize("width, solve", [(6.0, 0), (20.0, 1)])
def test_resistance_per_square_holds_beyond_the_solves(width, solve):
    spiral_model, *solved = solved_by_hand()
    candidate = Spiral(turns=2, width=width, spacing=2.0, outer_diameter=200.0)
    per_square = solved[solve].resistance[0][1] / solved[solve].squares
    squares = candidate.track_length / candidate.width
    assert spiral_model.resistance_at(candidate, 10.0, 27.0) == pytest.approx(per_square * squares, rel=1e-9)
    assert spiral_model.em_ratio(candidate) == solved[solve].em_ratio


def test_missing_em_table_fails():
    with pytest.raises(sizing.SizingError, match="no spiral EM table"):
        sizing.read_solved_spiral(ROOT / "design" / "nothing.csv")


def test_missing_far_table_fails(tmp_path):
    missing = tmp_path / "spiral_em_far.csv"
    with pytest.raises(sizing.SizingError, match=f"no spiral EM table at {re.escape(str(missing))}"):
        sizing.model_of(SIZING, DRAWN, TABLE, TAIL, EM, LIMITS, CALIBRATION, em_drawn_path=EM_DRAWN,
                        em_far_path=missing)


# the command

def test_span_to_14_ghz_is_a_conflict(tmp_path, capsys):
    out = tmp_path / "vco10g.toml"
    doc = tmp_path / "sizing.rst"
    status = cli.main(["size", "--sizing", str(CASES / "sizing_span_14ghz.toml"), "--out", str(out),
                       "--doc", str(doc)])
    assert status == 1
    assert "no choice meets coverage and start-up together" in capsys.readouterr().err
    assert not out.exists() and not doc.exists()


def test_committed_design_names_its_generator():
    text = (ROOT / "design" / "vco10g.toml").read_text()
    assert text.startswith("# generated by `ovaltank size`")
    assert "[tail]" in text and "trim_current_ma" in text


def test_committed_sizes_draw(tmp_path):
    """The chosen sizes must be drawable as they stand, for the redraw."""
    shutil.copy(ROOT / "design" / "vco10g.toml", tmp_path / "vco10g.toml")
    sizes = sizing.drawn_sizes.read(tmp_path / "vco10g.toml")
    assert sizes["pair"]["fingers"] % 4 == 0


@pytest.mark.parametrize("line, message", [
    ("trim_current_ma = [" + ", ".join(["3.5"] * 16) + "]", "trim_current_ma is not a current"),
    ("band_offsets = [" + ", ".join(["0"] * 15) + "]", "band_offsets must be 16 whole numbers"),
    ("band_offsets = [-16" + ", 0" * 15 + "]", "band_offsets must be 16 whole numbers from -15 to 15"),
    ("band_offsets = [0.5" + ", 0" * 15 + "]", "band_offsets must be 16 whole numbers"),
])
def test_chosen_tail_refuses_a_bad_trim_or_offset(tmp_path, line, message):
    text = CHOSEN.read_text()
    key = line.split(" = ")[0]
    assert len(re.findall(rf"(?m)^{key} = .*$", text)) == 1
    path = tmp_path / "vco10g.toml"
    path.write_text(re.sub(rf"(?m)^{key} = .*$", line, text))
    with pytest.raises(sizing.drawn_sizes.SizeError, match=message):
        sizing.drawn_sizes.read(path)


def test_chosen_design_reads_back_as_written(model):
    design = sizing.read_chosen(CHOSEN, model.drawn)
    offsets = tuple(sizing.drawn_sizes.read(CHOSEN)["tail"]["band_offsets"])
    assert report.design_text(design, offsets, sizing.SOURCES).split("\n")[1:] == CHOSEN.read_text().split("\n")[1:]
    written = tomllib.loads(CHOSEN.read_text())
    for section, values in design.sections.items():
        for key, value in values.items():
            assert written[section][key] == pytest.approx(value), (section, key)


def test_drawn_spiral_capacitance_by_hand(model):
    """vco10g_spiral's own netlist puts 10.05 fF from LA and from LB to VSS and 4.68 fF from LA to LB: with LC at
    AC ground, 10.05/2 + 4.68 = 9.70 fF differential."""
    assert model.spiral_model.capacitance_ff == pytest.approx(9.70, abs=0.02)
    drawn = Spiral(turns=2, width=8.0, spacing=3.0, outer_diameter=110.0)
    assert model.spiral_model.capacitance(drawn) == pytest.approx(9.70, abs=0.02)
    assert model.spiral_model.capacitance(drawn, exact=False) == pytest.approx(9.70, abs=0.02)


def test_screen_leaves_out_a_spiral_the_layout_cannot_draw(model):
    """w 12, s 3, d 110 um is inside the expression's range, but its inner turn has no room for the crossing."""
    spiral = Spiral(turns=2, width=12.0, spacing=3.0, outer_diameter=110.0)
    with pytest.raises(ValueError, match="too small for the crossing"):
        search.plan_spiral(sizing.spiral_sizes(spiral, model.spiral_model.lead_length))
    with pytest.raises(sizing.SizingError, match="too small for the crossing"):
        sizing.spiral_capacitance(spiral, model.spiral_model.lead_length)


def test_drawn_file_without_a_second_size_names_it(tmp_path):
    text = re.sub(r"(?ms)^\[second\.fine_unit\]\n.*?(?=^\[)", "", DRAWN.read_text())
    path = tmp_path / "drawn.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=r"no \[second.fine_unit\]"):
        sizing.read_drawn(path)


# valid ranges of the targets

def targets_with(tmp_path, line, value):
    text = SIZING.read_text()
    assert len(re.findall(rf"(?m)^{re.escape(line)}$", text)) == 1
    path = tmp_path / "sizing.toml"
    path.write_text(re.sub(rf"(?m)^{re.escape(line)}$", f"{line.split(' = ')[0]} = {value}", text))
    return path


@pytest.mark.parametrize("line, value, message", [
    ("margin_pct = 1.5", "-0.001", r"\[coverage\] margin_pct is -0.001, where it must be at least 0 and below 100"),
    ("margin_pct = 1.5", "100.0", r"\[coverage\] margin_pct is 100, where it must be at least 0 and below 100"),
    ("core_ma = 5.0", "0.0", r"\[current\] core_ma is 0, where it must be above 0"),
    ("coarse_pct = 25.0", "100.0", r"\[overlap\] coarse_pct is 100, where it must be above 0 and below 100"),
    ("max_v = 1.52", "1.6001", r"\[voltage\] max_v is 1.6001, where it must be above 0 and at most 1.6"),
    ("headroom_ratio = 1.25", "0.999", r"\[current\] headroom_ratio is 0.999, where it must be at least 1"),
    ("min_amplitude_v = 0.25", "0.0", r"\[startup\] min_amplitude_v is 0, where it must be above 0"),
    ("max_move_pct = 3.0", "-0.001", r"\[calibration\] max_move_pct is -0.001, where it must be at least 0"),
    ("noise_factor = 4.0", "0.999", r"\[tank\] noise_factor is 0.999, where it must be at least 1"),
    ("phase_noise_dbc = -100.0", "0.0", r"\[faults\] phase_noise_dbc is 0, where it must be below 0"),
    ("ramp_ns = 1.0", "-0.001", r"\[startup\] ramp_ns is -0.001, where it must be at least 0"),
    ("running_ma = 4.5", "5.001", r"\[current\] running_ma is above \[current\] core_ma"),
    ("high_ghz = 11.0", "8.999", r"\[coverage\] low_ghz is above \[coverage\] high_ghz"),
    ("fine_low_v = 0.419", "1.521", r"\[voltage\] fine_low_v is above \[voltage\] max_v"),
    ("trim_current_ma = [3.0, 4.4, 0.1]", "[-1.0, 4.4, 0.1]",
     r"\[ranges\] trim_current_ma value is -1, where it must be above 0"),
    ("varactor_fingers = [2, 4, 1]", "[0, 4, 1]", r"\[ranges\] varactor_fingers value is 0, where it must be at least 1"),
])
def test_a_target_just_past_its_range_fails_naming_it(tmp_path, line, value, message):
    with pytest.raises(sizing.SizingError, match=rf"sizing.toml: {message}"):
        sizing.read_targets(targets_with(tmp_path, line, value))


@pytest.mark.parametrize("line, value, key", [
    ("margin_pct = 1.5", "0.0", "coverage.margin_pct"), ("max_v = 1.52", "1.6", "voltage.max_v"),
    ("headroom_ratio = 1.25", "1.0", "current.headroom_ratio"), ("noise_factor = 4.0", "1.0", "tank.noise_factor"),
    ("running_ma = 4.5", "5.0", "current.running_ma"), ("ramp_ns = 1.0", "0.0", "startup.ramp_ns"),
])
def test_a_target_at_the_end_of_its_range_is_read(tmp_path, line, value, key):
    assert sizing.read_targets(targets_with(tmp_path, line, value))[key] == float(value)


# inputs named by their file line

@pytest.mark.parametrize("table", [EM, EM_DRAWN, EM_FAR], ids=["chosen", "drawn", "far"])
def test_garbled_em_row_names_its_file_line(tmp_path, table):
    lines = table.read_text().splitlines()
    number = next(index for index, line in enumerate(lines) if line.startswith("10,"))
    fields = lines[number].split(",")
    fields[3] = "55O.1"
    lines[number] = ",".join(fields)
    path = tmp_path / "spiral_em.csv"
    path.write_text("\n".join(lines) + "\n")
    assert lines[0].startswith("#")
    with pytest.raises(sizing.SizingError, match=rf"spiral_em.csv:{number + 1}: inductance_ph is not a number"):
        sizing.read_solved_spiral(path)


def test_short_em_row_names_its_file_line(tmp_path):
    lines = EM_DRAWN.read_text().splitlines()
    assert lines[1].startswith("# spiral:") and lines[2].startswith("frequency_ghz,")
    lines[4] = lines[4].rsplit(",", 1)[0]
    path = tmp_path / "spiral_em.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sizing.SizingError, match=r"spiral_em.csv:5: 10 fields, not 11"):
        sizing.read_solved_spiral(path)


def test_em_table_without_its_spiral_line_fails(tmp_path):
    lines = [line for line in EM_DRAWN.read_text().splitlines() if not line.startswith("# spiral:")]
    path = tmp_path / "spiral_em.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sizing.SizingError, match="no '# spiral:' line with the solved spiral's sizes"):
        sizing.read_solved_spiral(path)


@pytest.mark.parametrize("old, new, message", [
    ("width 8 um", "width 8O um", r"spiral_em.csv:2: width is not a number: '8O'"),
    ("width 8 um", "w 8 um", r"spiral_em.csv:2: the spiral line does not read"),
    ("turns 2,", "turns 2.5,", r"spiral_em.csv:2: turns is not a whole number: 2.5"),
    ("outer diameter 110 um", "outer diameter 30 um", r"spiral_em.csv:2: spiral outer diameter 30 um leaves no inner"),
])
def test_garbled_spiral_line_names_its_file_line(tmp_path, old, new, message):
    text = EM_DRAWN.read_text()
    assert text.count(old) == 1
    path = tmp_path / "spiral_em.csv"
    path.write_text(text.replace(old, new))
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_solved_spiral(path)


def test_undecodable_em_table_is_named(model):
    undecodable = CASES / "undecodable.txt"
    with pytest.raises(sizing.SizingError, match=f"{re.escape(str(undecodable))} is not UTF-8 text"):
        sizing.read_spiral_em((EM, EM_DRAWN, undecodable), model.drawn)


def test_two_solves_of_one_width_fail(model):
    with pytest.raises(sizing.SizingError, match="both solve a spiral 8 um wide"):
        sizing.read_spiral_em((EM, EM_DRAWN, EM_DRAWN), model.drawn)


def test_solve_with_other_leads_fails(tmp_path, model):
    text = EM_FAR.read_text()
    assert text.count("lead length 20 um") == 1
    path = tmp_path / "spiral_em_far.csv"
    path.write_text(text.replace("lead length 20 um", "lead length 15 um"))
    with pytest.raises(sizing.SizingError, match="the solved spiral's leads are 15 um, and the sizing draws"):
        sizing.read_spiral_em((EM, EM_DRAWN, path), model.drawn)


def test_second_size_equal_to_the_first_says_so(tmp_path):
    text = DRAWN.read_text()
    assert text.count("finger_width = 1.56") == 1
    path = tmp_path / "drawn.toml"
    path.write_text(text.replace("finger_width = 1.56", "finger_width = 3.125"))
    with pytest.raises(sizing.SizingError, match=r"\[second.pair\] finger_width = 3.125 equals the first size's"):
        sizing.read_drawn(path)


def test_span_to_14_ghz_has_no_chosen_design_and_no_candidates():
    outcome, _ = search.size(CASES / "sizing_span_14ghz.toml", DRAWN, TABLE, TAIL, EM, LIMITS, CALIBRATION)
    assert outcome.chosen is None
    assert outcome.candidates == [] and outcome.attempts == [] and outcome.screened == 0


# the search's order, start-up, offsets and headroom

def candidate(loop_gain, margin):
    return search.Candidate(loop_gain, margin, None)


@pytest.mark.parametrize("order", [0, 1])
def test_a_larger_loop_gain_is_preferred_to_a_larger_margin(order):
    wide, strong = candidate(1.10, 2.5), candidate(1.20, 1.6)
    entries = [wide, strong] if order else [strong, wide]
    assert search.ranked(entries)[0] is strong


@pytest.mark.parametrize("order", [0, 1])
def test_of_equal_loop_gains_the_larger_margin_is_preferred(order):
    narrow, wide = candidate(1.20, 1.6), candidate(1.20, 2.5)
    entries = [narrow, wide] if order else [wide, narrow]
    assert search.ranked(entries)[0] is wide


def start(t90, amplitude, loop_gain=1.2):
    return prediction.StartUp(13, 3.0, loop_gain, loop_gain, t90, amplitude, 0.5, 3.5, None)


@pytest.mark.parametrize("amplitude, fails", [(0.24, True), (0.26, False)])
def test_a_start_up_that_settles_under_the_floor_fails(model, amplitude, fails):
    failure = prediction.startup_failure("slow_hot", start(12.0, amplitude), model.targets)
    assert bool(failure) == fails
    if fails:
        assert "settles at 0.240 V" in failure and "under 0.25 V" in failure


@pytest.mark.parametrize("t90, fails", [(15.01, True), (14.99, False)])
def test_a_start_up_past_the_margin_fails(model, t90, fails):
    # 30 ns less the sizing's 50 % margin
    assert bool(prediction.startup_failure("slow_hot", start(t90, 0.3), model.targets)) == fails


@pytest.mark.parametrize("ratio, fails", [(1.24, True), (1.26, False)])
def test_headroom_as_a_current_ratio(model, ratio, fails):
    assert bool(prediction.headroom_failure(ratio, model.targets)) == fails


def test_headroom_by_hand_from_the_tail_table(model):
    design = sizing.read_chosen(CHOSEN, model.drawn)
    condition = model.corners["slow_hot"]
    trim = sizing.trim_conditions(condition)
    width = design.capacitors.pair_width
    tail = design.capacitors.tail
    assert prediction.headroom(model, design.capacitors, condition, 12) == pytest.approx(
        model.static(trim, 15, width, tail)[0] / model.static(trim, 12, width, tail)[0])


@pytest.mark.parametrize("running, holds", [(4.501, False), (4.499, True)])
def test_a_band_just_past_the_running_budget_does_not_hold(model, running, holds):
    assert prediction.band_holds(model, model.corners["fast_cold"], 0.8, running) == holds


@pytest.mark.parametrize("currents, offset", [({12: 4.51, 11: 4.49, 10: 4.2}, -1), ({12: 4.49, 11: 4.3}, 0),
                                              ({12: 4.6, 11: 4.55, 10: 4.49}, -2)])
def test_the_offset_is_the_one_nearest_zero_whose_current_holds(currents, offset):
    assert prediction.choose_offset(lambda code: currents.get(code, 0.0) <= 4.5, 12) == (offset, True)


def test_an_offset_that_never_holds_goes_to_0001_and_says_so():
    assert prediction.choose_offset(lambda code: False, 12) == (-11, False)


# the model's own figures by hand

def rows_of(cell, corner, state):
    return [row for row in sizing.characterise.read_table(TABLE)
            if (row["cell"], row["view"], row["corner"], row["state"]) == (cell, "extracted", corner, state)]


def test_gm_and_gds_of_the_running_rows_by_hand(model):
    running, below = rows_of("vco10g_pair", "slow_hot", "running")[0], rows_of("vco10g_pair", "slow_hot",
                                                                               "running_below")[0]
    current = running["bias"]["i_static_ua"] / 1000
    assert model.gm("slow_hot", 100.0, current) == pytest.approx(running["bias"]["gm_ms"])
    assert model.gds("slow_hot", current) == pytest.approx(running["bias"]["gds_ms"])
    # the power laws through both rows, at the second row's current
    lower = below["bias"]["i_static_ua"] / 1000
    assert model.gm("slow_hot", 100.0, lower) == pytest.approx(below["bias"]["gm_ms"], rel=1e-9)
    assert model.gds("slow_hot", lower) == pytest.approx(below["bias"]["gds_ms"], rel=1e-9)
    # gm = W g(I/W): twice the width at twice the current is twice the gm
    assert model.gm("slow_hot", 200.0, 2 * current) == pytest.approx(2 * running["bias"]["gm_ms"])


def test_loop_gain_by_hand(model):
    estimate = (model.gm("slow_hot", 60.0, 3.0) - model.gds("slow_hot", 3.0)) * 1e-3 * 150.0 / 2
    calibrated, found = model.loop_gain("slow_hot", 60.0, 3.0, 150.0)
    assert found == pytest.approx(estimate)
    assert calibrated == pytest.approx(estimate * model.calibration.ratio(60.0))


def test_fine_step_by_hand_at_the_first_drawn_size(model):
    """At the first drawn fine unit no interpolation is needed; at 10 GHz the LSB step and the mean step are read
    from the table's rows, and the larger is the fine step."""
    values = {state: [float(row["c_diff_ff"]) for row in rows_of("vco10g_fine", "tt", state)
                      if float(row["frequency_ghz"]) == 10.0][0] for state in ("clear", "lsb", "all")}
    expected = max(values["lsb"] - values["clear"], (values["all"] - values["clear"]) / 31)
    width = model.table.size("vco10g_fine", "cap_um2")
    assert model.fine_step(width, "tt", 10.0, 27.0) == pytest.approx(expected, rel=1e-9)


def test_screen_reads_the_bands_at_9_5_and_10_5_ghz(model):
    """The screen's bare capacitance of the highest band at 10.5 GHz, summed by hand from the model's groups."""
    design = first_sizes(model)
    condition = model.corners["tt"]
    capacitors = design.capacitors
    by_hand = (10.0 * sizing.CORNER_FACTORS[condition.cap].parasitic_capacitance + 10.0
               + model.pair(capacitors, "tt", 10.5, 27.0).capacitance
               + model.coarse(capacitors.coarse_mim, "tt", 0, 10.5, 27.0).capacitance
               + model.fine(capacitors.fine_cap, "tt", 0, 10.5, 27.0).capacitance
               + model.varactor(capacitors.varactor_width, "tt", 0.6, 0.0, 10.5, 27.0).capacitance)
    assert search._bare(model, capacitors, condition, 0, 0, 0.6, 10.5) == pytest.approx(by_hand)
    assert search.SCREEN_GHZ == (9.5, 10.5)


def test_whole_evaluation_of_the_committed_design(model):
    design = sizing.read_chosen(CHOSEN, model.drawn)
    found = prediction.evaluate(model, design)
    written = sizing.drawn_sizes.read(CHOSEN)["tail"]["band_offsets"]
    assert list(found.offsets) == written and found.offsets[15] == 0
    for name in model.corners:
        assert found.band_codes[name] == [found.trim[name] + offset for offset in found.offsets]
        assert set(found.coverage) >= {(name, "closed_form"), (name, "em")}
    point = found.startup["slow_hot"]["lowest"].point
    assert sum(found.budget.values()) == pytest.approx(1 / point.q, rel=1e-9)

    # the voltage figures by hand from the swing of the band they name
    voltages = found.voltages
    vdd = model.corners["fast_cold"].vdd
    amplitude = voltages["amplitude"]
    assert amplitude == pytest.approx(max(found.bands["fast_cold", band].limit for band in sizing.CODES))
    assert voltages["figures"]["fine capacitor V_G to channel"] == pytest.approx(vdd + amplitude / 2 - 0.419)
    assert voltages["figures"]["pair V_GD"] == pytest.approx(amplitude)
    assert voltages["vtunep_floor"] == pytest.approx(vdd + amplitude / 2 - 1.52)


def test_coarse_switch_voltage_takes_the_unit_at_11_ghz(model):
    """The bit-clear switch's V_DS is the swing times 1 - C_off/C_on, the unit's rows at 11 GHz, between the
    table's 10 and 11.7 GHz. The chosen unit has the first MIM and six of the first unit's eight switch fingers,
    so it lies half way from the first unit to the narrow one of four."""
    design = sizing.read_chosen(CHOSEN, model.drawn)
    assert design.capacitors.coarse_mim == model.table.size("vco10g_coarse_unit", "mim_um2")
    assert design.sections["coarse_unit"]["switch_fingers"] == 6
    found = prediction.evaluate(model, design, faults=False)

    def at_11(state):
        values = []
        for cell in ("vco10g_coarse_unit", "vco10g_coarse_unit_narrow"):
            rows = {float(row["frequency_ghz"]): float(row["c_diff_ff"]) for row in rows_of(cell, "fast_cold", state)}
            values.append(rows[10.0] + (rows[11.7] - rows[10.0]) * (11.0 - 10.0) / 1.7)
        return values[0] + (values[1] - values[0]) / 2

    expected = found.voltages["amplitude"] * (1 - at_11("off") / at_11("on"))
    assert found.voltages["figures"]["coarse switch V_DS, bit clear"] == pytest.approx(expected, rel=1e-6)


# the loss budget and the levers

def test_loss_budget_of_a_group_by_hand(model):
    """A capacitor group's own share of 1/Q is its loss conductance over w C of the whole tank."""
    design = sizing.read_chosen(CHOSEN, model.drawn)
    point = prediction.startup(model, design.capacitors, model.corners["slow_hot"], 14,
                               design.capacitors.pair_width).point
    budget = prediction.loss_budget(point)
    omega = 2 * math.pi * point.frequency * 1e9
    coarse = point.groups["coarse"]
    assert budget["coarse bank"] == pytest.approx(coarse.loss * 1e-6 / (omega * point.capacitance * 1e-15), rel=1e-9)
    assert sum(budget.values()) == pytest.approx(1 / point.q, rel=1e-9)


def test_spiral_lever_by_hand_from_the_budget(model):
    """The spiral's resistance at 0.8 times takes 0.2 of its own share off 1/Q and leaves the feeds, so at one
    code the loop gain grows by (1/Q) / (1/Q - 0.2 share); the swing moves the varactor a little, hence 1 %."""
    design = sizing.read_chosen(CHOSEN, model.drawn)
    condition = model.corners["slow_hot"]
    width = design.capacitors.pair_width
    before = prediction.startup(model, design.capacitors, condition, 14, width)
    after = prediction.startup(model.with_levers(sizing.Levers(spiral_resistance=0.8)), design.capacitors, condition,
                               14, width)
    share = prediction.loss_budget(before.point)["spiral"]
    total = 1 / before.point.q
    assert after.loop_gain == pytest.approx(before.loop_gain * total / (total - 0.2 * share), rel=0.01)


def test_coarse_ratio_lever_by_hand(model):
    """Narrowed to an on/off ratio of 3.4, a unit's off C is its on C over 3.4 and a step's loss grows by
    2.4 over the drawn ratio less 1."""
    other = model.with_levers(sizing.Levers(coarse_ratio=3.4))
    on = model.cell("coarse_unit", "tt", "on", 49.0, 10.0, 27.0)
    off = model.cell("coarse_unit", "tt", "off", 49.0, 10.0, 27.0)
    ratio = on.capacitance / off.capacitance
    assert other._narrowed(49.0, "tt", 10.0, 27.0) == (pytest.approx(ratio / 3.4), pytest.approx(2.4 / (ratio - 1)))
    step = model.coarse_step(49.0, "tt", 2, 10.0, 27.0)
    narrowed = other.coarse_step(49.0, "tt", 2, 10.0, 27.0)
    assert narrowed.capacitance == pytest.approx(step.capacitance + 4 * (off.capacitance - on.capacitance / 3.4))


# the calibration

@pytest.mark.parametrize("order", [0, 1])
def test_calibration_ratio_is_linear_in_width_in_both_orders(order):
    points = ((50.0, 0.99), (100.0, 0.98))
    calibration = sizing.Calibration(points if order else points[::-1], "case")
    calibration = sizing.Calibration(tuple(sorted(calibration.points)), "case")
    assert calibration.ratio(75.0) == pytest.approx(0.985)
    assert calibration.ratio(25.0) == pytest.approx(0.995)


def test_calibration_table_without_a_pair_fails(tmp_path, model):
    lines = CALIBRATION.read_text().splitlines()
    path = tmp_path / "startup_calibration.csv"
    path.write_text("\n".join(line for line in lines if not line.startswith("vco10g_pair_second,")) + "\n")
    with pytest.raises(sizing.SizingError, match="no row for vco10g_pair_second at slow_hot"):
        sizing.read_calibration(path, model.table)


def test_missing_calibration_table_fails(tmp_path, model):
    with pytest.raises(sizing.SizingError, match="nothing.csv"):
        sizing.read_calibration(tmp_path / "nothing.csv", model.table)


def test_calibration_tanks_take_the_pair_out_of_the_predicted_tank(model):
    design = sizing.read_chosen(CHOSEN, model.drawn)
    tanks = prediction.calibration_tanks(model, design)
    assert [tank.cell for tank in tanks] == ["vco10g_pair", "vco10g_pair_second"]
    rows = {row["cell"]: row for row in sizing.calibration.read_table(CALIBRATION)}
    for tank in tanks:
        # 1/R_ideal + G_pair = 1/R_whole, and the committed table was run at these tanks
        assert tank.capacitance < tank.total_capacitance and tank.resistance > tank.total_resistance
        assert tank.estimate == pytest.approx(rows[tank.cell]["estimate"], abs=1e-4)
        assert tank.capacitance * 1e15 == pytest.approx(rows[tank.cell]["capacitance_ff"], abs=1e-3)


@pytest.mark.parametrize("fresh, fails", [(1.0301, True), (1.0299, False), (0.9699, True), (0.9701, False)])
def test_a_calibration_that_moved_past_its_limit_fails(model, fresh, fails):
    used = sizing.Calibration(((50.0, 1.0), (100.0, 1.0)), "used")
    moved = sizing.Calibration(((50.0, fresh), (100.0, fresh)), "fresh")
    assert (sizing.calibration_move(used, moved, 60.0) > model.targets["calibration.max_move_pct"]) == fails


# the coarse switch between the family's and the narrow unit's

def narrow_choice(model, scale, mim=None):
    first = model.drawn.first
    design = first_sizes(model)
    choice = dict(design.choice, coarse_switch_scale=scale)
    if mim is not None:
        choice["coarse_mim_um"] = mim
    return sizing.design_of(model.drawn, choice)


def test_the_narrow_unit_scale_is_its_gate_width_over_the_first_units(model):
    first = model.drawn.first["coarse_unit"]
    narrow = {**first, **model.drawn.narrow}
    assert sizing.switch_scale(model.drawn) == pytest.approx(
        narrow["switch_fingers"] * narrow["switch_finger_width"] / (first["switch_fingers"]
                                                                     * first["switch_finger_width"]))


def test_the_narrowest_switch_at_the_first_mim_is_the_drawn_narrow_unit(model):
    scale = sizing.switch_scale(model.drawn)
    mim = model.drawn.first["coarse_unit"]["mim_width"]
    for state in ("on", "off"):
        row = [float(row["c_diff_ff"]) for row in rows_of("vco10g_coarse_unit_narrow", "slow_hot", state)
               if float(row["frequency_ghz"]) == 8.5][0]
        found = model.coarse_unit(model.table.size("vco10g_coarse_unit", "mim_um2"), "slow_hot", state, 8.5, 125.0,
                                  scale)
        assert found.capacitance == pytest.approx(row, rel=1e-6), state
    design = narrow_choice(model, scale)
    assert design.sections["coarse_unit"]["switch_fingers"] == 4
    assert design.sections["coarse_unit"]["mim_width"] == mim
    assert design.capacitors.coarse_switch == pytest.approx(scale)


def test_the_narrowest_bank_composes_the_narrow_banks_bits_by_hand(model):
    """At the first MIM the bank's change is the narrow bank's clear state less the first's, and each set bit adds
    its own state's change less the clear one's."""
    scale = sizing.switch_scale(model.drawn)
    mim = model.table.size("vco10g_coarse_unit", "mim_um2")

    def value(cell, state):
        return [float(row["c_diff_ff"]) for row in rows_of(cell, "tt", state)
                if float(row["frequency_ghz"]) == 8.5][0]

    change = {state: value("vco10g_coarse_narrow", state) - value("vco10g_coarse", state)
              for state in ("clear", "bit0", "bit1", "bit2", "bit3")}
    for code in (0, 5, 15):
        by_hand = change["clear"] + sum(change[f"bit{bit}"] - change["clear"] for bit in range(4) if code >> bit & 1)
        found = (model.coarse(mim, "tt", code, 8.5, 27.0, scale).capacitance
                 - model.coarse(mim, "tt", code, 8.5, 27.0).capacitance)
        assert found == pytest.approx(by_hand, rel=1e-6), code


def test_the_family_switch_leaves_the_bank_as_it_was(model):
    mim = model.table.size("vco10g_coarse_unit", "mim_um2")
    assert model.coarse(mim, "slow_hot", 15, 8.5, 125.0, 1.0) == model.coarse(mim, "slow_hot", 15, 8.5, 125.0)
    assert narrow_choice(model, 1.0).sections == first_sizes(model).sections


def test_half_way_to_the_narrow_switch_takes_half_its_change(model):
    scale = sizing.switch_scale(model.drawn)
    mim = model.table.size("vco10g_coarse_unit", "mim_um2")
    full = model.coarse_unit(mim, "tt", "off", 8.5, 27.0, scale).capacitance
    half = model.coarse_unit(mim, "tt", "off", 8.5, 27.0, (1 + scale) / 2).capacitance
    base = model.coarse_unit(mim, "tt", "off", 8.5, 27.0).capacitance
    assert half - base == pytest.approx((full - base) / 2)


@pytest.mark.parametrize("scale, fails", [(0.43, True), (0.5, False), (1.0, False), (1.07, True)])
def test_a_switch_scale_past_the_drawn_switches_fails(model, scale, fails):
    """Half a finger of the first unit's eight is 0.0625 of its width, which the rounding to whole fingers allows."""
    if fails:
        with pytest.raises(sizing.SizingError, match="lies outside the drawn switches 0.5 to 1"):
            narrow_choice(model, scale)
    else:
        narrow_choice(model, scale)


def test_a_narrowed_choice_reads_back_as_written(model, tmp_path):
    design = narrow_choice(model, 0.75, mim=6.4)
    path = tmp_path / "vco10g.toml"
    path.write_text(report.design_text(design, (0,) * 16, sizing.SOURCES))
    again = sizing.read_chosen(path, model.drawn)
    assert again.sections["coarse_unit"] == design.sections["coarse_unit"]
    assert again.capacitors.coarse_switch == pytest.approx(design.capacitors.coarse_switch)


def test_without_a_narrow_unit_the_switch_has_one_size(tmp_path, model):
    text = re.sub(r"(?ms)^# The coarse unit with a narrower switch.*?^switch_fingers = 4\n", "", DRAWN.read_text())
    path = tmp_path / "drawn.toml"
    path.write_text(text)
    drawn = sizing.read_drawn(path)
    assert sizing.switch_scale(drawn) == 1.0
    bare = sizing.Model(model.table, model.tail, drawn, model.targets, model.spiral_model, model.corners,
                        model.calibration, model.levers)
    with pytest.raises(sizing.SizingError, match=r"no \[narrow.coarse_unit\], so the coarse switch has one size"):
        bare.coarse_unit(33.64, "tt", "off", 8.5, 27.0, 0.75)


@pytest.mark.parametrize("line, message", [
    ("coarse_switch_scale = [0.0, 1.0, 0.25]", "value is 0, where it must be above 0 and at most 1"),
    ("coarse_switch_scale = [0.5, 1.25, 0.25]", "value is 1.25, where it must be above 0 and at most 1"),
])
def test_a_switch_scale_range_past_its_bounds_fails(tmp_path, line, message):
    path = tmp_path / "sizing.toml"
    path.write_text(re.sub(r"(?m)^coarse_switch_scale = .*$", line, SIZING.read_text()))
    with pytest.raises(sizing.SizingError, match=re.escape(message)):
        sizing.read_targets(path)


# the attempts at start-up

EARLIER = '[[attempt]]\nchange = "the first"\nloop_gain = 0.819\nt90_ns = {t90}\namplitude_v = 0.0\n\n'


def with_earlier_attempt(tmp_path, t90="inf", drop=None):
    entry = EARLIER.format(t90=t90)
    if drop:
        entry = re.sub(rf"(?m)^{drop} = .*\n", "", entry)
    text = SIZING.read_text().replace("[[attempt]]\n", entry + "[[attempt]]\n", 1)
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


def test_an_earlier_attempt_that_never_started_reads_with_an_infinite_t90(tmp_path):
    attempts = sizing.read_targets(with_earlier_attempt(tmp_path)).attempts
    assert attempts[0]["t90_ns"] == math.inf and attempts[0]["change"] == "the first"
    assert report._time(attempts[0]["t90_ns"]) == "does not start"


@pytest.mark.parametrize("t90, message", [("-inf", "t90_ns is not a number"), ("nan", "t90_ns is not a number"),
                                          ("-0.1", "t90_ns is -0.1, where it must be at least 0")])
def test_an_earlier_attempt_with_a_bad_t90_fails(tmp_path, t90, message):
    with pytest.raises(sizing.SizingError, match=re.escape(f"[[attempt]] 1 {message}")):
        sizing.read_targets(with_earlier_attempt(tmp_path, t90))


def test_an_earlier_attempt_without_its_figures_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match=r"\[\[attempt\]\] 1 has no amplitude_v"):
        sizing.read_targets(with_earlier_attempt(tmp_path, "12.0", drop="amplitude_v"))


# the candidate's I_trim by bisection

def linear_candidate(model, choice, margin):
    """The rule of search.candidate by a scan of every I_trim from the top."""
    ranges = model.targets.ranges
    for rows in (search.OPERATING, ("trim", "current")):
        held = []
        for tail in ranges[search.TAIL_CHOICE]:
            for trim in sorted(ranges["trim_current_ma"], reverse=True):
                design = sizing.design_of(model.drawn, dict(choice, **{search.TAIL_CHOICE: tail,
                                                                       "trim_current_ma": trim}))
                found = prediction.Prediction(design)
                prediction.operating_point(model, design, found)
                if not any(row in rows for row, _ in found.failures):
                    held.append((prediction.weakest_loop_gain(found), tail, trim))
                    break
        if held:
            return max(held, key=lambda item: item[0])
    return None


@pytest.mark.parametrize("pair, scale", [(1.56, 1.0), (2.64, 0.5), (3.11, 0.75)])
def test_bisection_finds_the_trim_of_a_scan_from_the_top(model, pair, scale):
    choice = dict(first_sizes(model).choice, pair_finger_width_um=pair, coarse_switch_scale=scale)
    choice.pop(search.TAIL_CHOICE)
    found = search.candidate(model, model.drawn, choice, 1.0)
    expected = linear_candidate(model, choice, 1.0)
    assert expected is not None
    assert found.loop_gain == pytest.approx(expected[0])
    assert (found.prediction.design.choice[search.TAIL_CHOICE], found.prediction.design.trim_current_ma) == \
        expected[1:]


def test_placing_candidates_keeps_no_tank_figures(model):
    screened = [(1.0, dict(first_sizes(model).choice, coarse_switch_scale=1.0))]
    search.candidates_of(model, model.drawn, model.targets, screened)
    assert model.designs == {}


def with_delivered(tmp_path, lines):
    text = SIZING.read_text()
    head, tail = text.split("[[attempt.delivered]]", 1)
    path = tmp_path / "sizing.toml"
    path.write_text(head + "[[attempt.delivered]]\n" + lines + "\n[[attempt.delivered]]" + tail)
    return path


@pytest.mark.parametrize("lines, message", [
    ('lever = "x"\nstudy = "y"\ndrawn = "z"\n', "has a delivered lever with no source"),
    ('lever = "x"\nstudy = "y"\ndrawn = ""\nsource = "w"\n', "has a delivered lever with no drawn"),
    ('lever = "x"\nstudy = "y"\ndrawn = "z"\nsource = "w"\nfigure = 1.0\n', "unknown keys figure"),
])
def test_a_delivered_lever_without_its_words_fails(tmp_path, lines, message):
    with pytest.raises(sizing.SizingError, match=re.escape(message)):
        sizing.read_targets(with_delivered(tmp_path, lines))


def test_the_committed_attempts_are_in_the_doc():
    targets = sizing.read_targets(SIZING)
    text = (ROOT / "doc" / "sizing.rst").read_text()
    for attempt in targets.attempts:
        assert attempt["change"] in text
        for item in attempt.get("delivered", []):
            assert item["drawn"] in text and item["source"] in text
