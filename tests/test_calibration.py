import math
import re
from pathlib import Path

import numpy as np
import pytest

from ovaltank import calibration
from ovaltank.characterise import corners

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "vco10g.limits.toml"

# the probe's whole tank
RESISTANCE = 116.956
CAPACITANCE = 769.637e-15


def ringing(loop_gain, amplitude=0.2e-3, frequency=8.7e9, length=7.3e-9, seed=1):
    """A kicked tank's voltage on an uneven grid of 0.5 to 1.5 ps steps, with the envelope of `loop_gain`."""
    steps = np.random.default_rng(seed).uniform(0.5e-12, 1.5e-12, int(length / 1e-12) + 10)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    times = times[times <= length]
    sigma = (loop_gain - 1) / (2 * RESISTANCE * CAPACITANCE)
    return times, amplitude * np.exp(sigma * times) * np.sin(2 * np.pi * frequency * times + 0.3)


def fit(times, differential):
    return calibration.loop_gain(times, differential, RESISTANCE, CAPACITANCE, calibration.kick_end(), "sine")


def tank(**changes):
    values = dict(cell="vco10g_pair", width_um=100.0, code=0b1110, inductance=0.425e-9, capacitance=599.637e-15,
                  resistance=120.0, total_capacitance=CAPACITANCE, total_resistance=RESISTANCE, frequency=8.8e9,
                  estimate=1.0)
    return calibration.Tank(**{**values, **changes})


# the fit

@pytest.mark.parametrize("loop_gain", [1.2, 0.8])
def test_a_growing_or_decaying_envelope_gives_its_loop_gain(loop_gain):
    result = fit(*ringing(loop_gain))
    assert result.loop_gain == pytest.approx(loop_gain, rel=0.01)
    assert (result.loop_gain > 1) == (loop_gain > 1)
    assert result.half_periods >= calibration.MINIMUM
    assert result.frequency == pytest.approx(8.7e9, rel=1e-3)


def test_a_steady_envelope_gives_one():
    assert fit(*ringing(1.0, amplitude=1e-3)).loop_gain == pytest.approx(1.0, abs=0.005)


def test_a_growing_envelope_is_fitted_only_below_the_limit():
    times, differential = ringing(1.2)
    result = fit(times, differential)
    sigma = 0.2 / (2 * RESISTANCE * CAPACITANCE)
    reached = math.log(calibration.LIMIT_V / 0.2e-3) / sigma
    assert result.half_periods <= 2 * 8.7e9 * reached


def test_an_envelope_that_grows_linearly_is_off_the_fitted_line():
    times, differential = ringing(1.0, amplitude=1e-3)
    differential = differential * (1 + 3 * times / times[-1])
    with pytest.raises(calibration.CalibrationError, match=r"sine: a peak lies 0\.\d+ off the fitted line in "
                                                           r"ln\(peak\), more than 0.02, so the envelope is not"):
        fit(times, differential)


def test_a_curved_envelope_gives_halves_that_disagree():
    times, differential = ringing(1.6)
    differential = differential * np.exp(8e16 * times ** 2)
    with pytest.raises(calibration.CalibrationError, match="sine: the first and second half of the fitted peaks give "
                                                           r"loop gains of 1\.\d+ and 1\.\d+, more than 0.01 apart"):
        fit(times, differential)


def test_an_envelope_that_leaves_the_window_too_soon_fails():
    with pytest.raises(calibration.CalibrationError, match=r"sine: \d+ half periods lie between the 1 uV floor and "
                                                           "the 20 mV limit after the first 6, fewer than 16"):
        fit(*ringing(4.0))


@pytest.mark.parametrize("amplitude, message", [
    (0.0, "sine: the differential voltage crosses zero 0 times after the kick"),
    (0.5e-6, "sine: every peak is under the 1 uV floor"),
])
def test_a_flat_waveform_fails(amplitude, message):
    times, differential = ringing(1.0, amplitude=amplitude)
    with pytest.raises(calibration.CalibrationError, match=message):
        fit(times, differential)


# the waveform that ngspice writes

def test_a_flat_waveform_file_is_read_and_fails_the_fit():
    wave = calibration.read_waveform(CASES / "calibration_waveform_flat.txt", 2e-12, "run")
    with pytest.raises(calibration.CalibrationError, match="run: the differential voltage crosses zero 0 times"):
        calibration.loop_gain(wave["time"], wave["v(outp)"] - wave["v(outn)"], RESISTANCE, CAPACITANCE, 0.0, "run")


@pytest.mark.parametrize("case, message", [
    ("calibration_waveform_missing.txt", "run: ngspice wrote no waveform"),
    ("calibration_waveform_truncated.txt", r"run: .* ends at 0\.001 ns, short of 0\.002 ns"),
    ("calibration_waveform_cut.txt", "run: .*calibration_waveform_cut.txt:4 holds 2 columns, not 4"),
    ("calibration_waveform_garbled.txt", "run: .* holds a line that is not numbers"),
])
def test_a_missing_truncated_or_garbled_waveform_fails(case, message):
    with pytest.raises(calibration.CalibrationError, match=message):
        calibration.read_waveform(CASES / case, 2e-12, "run")


# the tank

@pytest.mark.parametrize("changes, message", [
    ({"inductance": 0.0}, "tank inductance is 0.0, not a positive finite number"),
    ({"code": 0}, "tank code is 0, not a tail code from 1 to 15"),
    ({"code": 16}, "tank code is 16, not a tail code from 1 to 15"),
    ({"estimate": math.nan}, "tank estimate is nan, not a positive finite number"),
    ({"capacitance": CAPACITANCE}, "tank capacitance 769.637 fF is not under the whole tank's 769.637 fF"),
])
def test_a_tank_refuses_a_bad_value(changes, message):
    with pytest.raises(calibration.CalibrationError, match=message):
        tank(**changes)


def test_the_deck_holds_the_tail_bits_the_tank_and_the_kick():
    chosen = tank(code=0b1011)
    bench = calibration.benches([chosen], {"vco10g_tail": ROOT / "netlist" / "vco10g_tail.spice",
                                           "vco10g_pair": ROOT / "netlist" / "vco10g_pair.spice"})[
        "vco10g_pair", "vco10g_tail"]
    corner, = corners(LIMITS, names=("slow_hot",))
    deck = calibration.deck_text(chosen, corner, bench.ports)
    assert "vbit3 b3 0 dc {vdd}\nvbit2 b2 0 dc 0\nvbit1 b1 0 dc {vdd}\nvbit0 b0 0 dc {vdd}\n" in deck
    assert "xtail tail b3 b2 b1 b0 0 vco10g_tail" in deck
    assert "xpairwells outp outn tail_wells vdd 0 vco10g_pair_wells" in deck
    for line in ("l1 vdd outp 2.125e-10", "r2 vdd outn 60", "c1 outp 0 1.19927e-12"):
        assert line + "\n" in deck
    numbers = [float(word) for word in re.search(r"ikick outn outp dc 0 pwl\(([^)]*)\)", deck).group(1).split()]
    times, currents = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.trapezoid(currents, times) == pytest.approx(0.1e-15, rel=0.01)


def test_more_than_two_runs_at_once_are_refused(tmp_path):
    with pytest.raises(calibration.CalibrationError, match="at most 2 ngspice runs at once, not 3"):
        calibration.run([tank()], {}, None, tmp_path, jobs=3)


# the table

def test_the_table_is_read_with_numbers():
    row, = calibration.read_table(CASES / "calibration_good.csv")
    assert (row["cell"], row["corner"], row["code"]) == ("vco10g_pair", "slow_hot", 0b1110)
    assert row["transient"] == 0.8455 and row["ratio"] == 0.8455 and row["inductance_ph"] == 425.0


def test_the_table_reads_back_what_it_writes(tmp_path):
    result = calibration.Result(tank(estimate=0.9), "slow_hot", 0.8455, -8.6e8, 92, 8.705e9, -8e-6, 16.8)
    path = tmp_path / "calibration.csv"
    path.write_text(calibration.table_text([result], "probe"))
    row, = calibration.read_table(path)
    assert row["ratio"] == pytest.approx(0.8455 / 0.9, abs=1e-4)
    with pytest.raises(calibration.CalibrationError, match="two results for vco10g_pair"):
        calibration.table_text([result, result], "probe")


@pytest.mark.parametrize("case, message", [
    ("calibration_garbled.csv", r":3: transient is '0.84x5', not a number"),
    ("calibration_short_row.csv", ":3: 11 fields, not 12"),
    ("calibration_missing_column.csv", ":2: the header is cell,.*,transient, not"),
    ("calibration_duplicate.csv", ":4: a second row for vco10g_pair, the first at line 3"),
    ("calibration_negative_ratio.csv", ":3: ratio is -0.8455, not positive"),
])
def test_a_bad_table_fails_naming_the_line(case, message):
    with pytest.raises(calibration.CalibrationError, match=re.escape(str(CASES / case)) + message):
        calibration.read_table(CASES / case)


def test_a_missing_table_fails_naming_it():
    with pytest.raises(calibration.CalibrationError, match="no calibration table at .*calibration_missing.csv"):
        calibration.read_table(CASES / "calibration_missing.csv")


# the well current at the operating point

def well_wave(within, after):
    times = np.linspace(0.0, 20e-9, 201)
    return times, np.where(times <= 10e-9, within, after) * 1e-6


@pytest.mark.parametrize("within, fails", [(0.99, False), (1.01, True), (-1.01, True)])
def test_the_well_current_up_to_the_fit_end_is_held_to_1_ua(within, fails):
    times, current = well_wave(within, 0.0)
    if fails:
        with pytest.raises(calibration.CalibrationError, match="through the pair's isolated well up to the fit's"):
            calibration.well_current(times, current, 10e-9)
    else:
        assert calibration.well_current(times, current, 10e-9) == pytest.approx(within, rel=0.02)


def test_the_well_current_of_the_grown_swing_after_the_fit_is_not_judged():
    times, current = well_wave(0.1, 40.0)
    assert calibration.well_current(times, current, 10e-9) == pytest.approx(0.1, rel=1e-6)
    with pytest.raises(calibration.CalibrationError, match="more than 1 uA"):
        calibration.well_current(times, current, 20e-9)


def test_a_fit_ending_before_the_second_sample_fails():
    times, current = well_wave(0.1, 0.1)
    with pytest.raises(calibration.CalibrationError, match="fewer than two samples"):
        calibration.well_current(times, current, 0.05e-9)


def test_the_fit_ends_at_its_last_peak():
    times = np.linspace(0.0, 10e-9, 20001)
    rate, frequency = 2e8, 8e9
    wave = 1e-4 * np.exp(rate * times) * np.sin(2 * math.pi * frequency * times)
    fit = calibration.loop_gain(times, wave, 150.0, 700e-15, floor=1e-6, limit=30e-3)
    assert times[0] < fit.end <= times[-1]
    assert 1e-4 * math.exp(rate * fit.end) <= 30e-3
