import math
from pathlib import Path

import numpy as np
import pytest

from ovaltank import ngspice, running
from ovaltank.characterise import corners

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "vco10g.limits.toml"


def sine(frequency=8.8e9, amplitude=0.5, periods=30, growth=0.0, seed=1):
    """A differential sine on an uneven time grid of 0.5 to 1.5 ps steps, its amplitude rising by `growth` in all."""
    steps = np.random.default_rng(seed).uniform(0.5e-12, 1.5e-12, int(periods / frequency / 1e-12) + 10)
    times = 1e-9 + np.concatenate(([0.0], np.cumsum(steps)))
    times = times[times <= times[0] + periods / frequency]
    envelope = amplitude * (1 + growth * (times - times[0]) / (times[-1] - times[0]))
    return times, envelope * np.sin(2 * np.pi * frequency * (times - times[0]) + 0.3)


# zero crossings and the settled window

def test_frequency_of_a_sine_from_its_zero_crossings():
    times, signal = sine()
    oscillation = running.settled(times, signal, "sine")
    assert oscillation.frequency == pytest.approx(8.8e9, rel=1e-4)
    assert oscillation.amplitude == pytest.approx(0.5, rel=2e-3)
    assert oscillation.stop - oscillation.start == pytest.approx(math.floor(oscillation.frequency * (times[-1] - times[0]) - 0.1)
                                                                 / 8.8e9, rel=1e-3)


def test_mean_over_whole_periods_takes_no_ripple():
    times, signal = sine()
    oscillation = running.settled(times, signal, "sine")
    current = 4e-3 + 1e-3 * np.sin(4 * np.pi * 8.8e9 * times)
    assert running.average(times, current, oscillation.start, oscillation.stop) == pytest.approx(4e-3, rel=1e-4)


@pytest.mark.parametrize("amplitude", [0.199, 0.1, 0.0])
def test_a_peak_below_the_floor_fails(amplitude):
    times, signal = sine(amplitude=amplitude)
    with pytest.raises(running.RunningError, match=r"sine: the differential peak is .* V, below the 0.2 V floor, so "
                                                   "the pair does not oscillate"):
        running.settled(times, signal, "sine")


def test_a_peak_just_above_the_floor_passes():
    times, signal = sine(amplitude=0.201)
    assert running.settled(times, signal, "sine").amplitude == pytest.approx(0.201, rel=2e-3)


def test_a_growing_amplitude_has_not_settled():
    times, signal = sine(growth=0.03)
    with pytest.raises(running.RunningError, match=r"sine: the amplitude moves by 1\.\d+ % over the last 20 periods, "
                                                   "more than 1 %"):
        running.settled(times, signal, "sine")


def test_an_amplitude_steady_within_the_limit_passes():
    times, signal = sine(growth=0.012)
    running.settled(times, signal, "sine")


def test_a_window_of_too_few_periods_fails():
    times, signal = sine(periods=20.9)
    with pytest.raises(running.RunningError, match="sine: the window holds 19 whole periods, fewer than 20"):
        running.settled(times, signal, "sine")


def test_a_window_of_twenty_periods_passes():
    times, signal = sine(periods=21.0)
    assert running.settled(times, signal, "sine").frequency == pytest.approx(8.8e9, rel=1e-4)


# the waveform that ngspice writes

def test_a_whole_waveform_is_read():
    wave = running.read_waveform(CASES / "running_waveform_good.txt", 2.002e-9, "run")
    assert list(wave) == list(running.WAVEFORM)
    assert wave["i(vwells)"][-1] == -1.02e-4


@pytest.mark.parametrize("case, stop, message", [
    ("running_waveform_missing.txt", 2.002e-9, "run: ngspice wrote no waveform"),
    ("running_waveform_truncated.txt", 2.002e-9, r"run: .* ends at 2\.001 ns, short of 2\.002 ns"),
    ("running_waveform_good.txt", 2.0021e-9, r"run: .* ends at 2\.002 ns, short of 2\.0021 ns"),
    ("running_waveform_garbled.txt", 2.002e-9, "run: .* holds a line that is not numbers"),
    ("running_waveform_header.txt", 2.002e-9, r"run: .* does not begin with the columns time v\(outp\)"),
])
def test_a_missing_truncated_or_garbled_waveform_fails(case, stop, message):
    with pytest.raises(running.RunningError, match=message):
        running.read_waveform(CASES / case, stop, "run")


@pytest.mark.parametrize("text, message", [
    ("i_static_ua = 3487.64\n", "run: ngspice printed f_tank_hz 0 times, not once"),
    ("i_static_ua = 3487.64\nf_tank_hz = 1e10\nf_tank_hz = 1e10\n", "run: ngspice printed f_tank_hz 2 times"),
    ("i_static_ua = 3487.64\nf_tank_hz = failed\n", "run: f_tank_hz is not a number: 'failed'"),
    ("i_static_ua = nan\nf_tank_hz = 1e10\n", "run: i_static_ua is nan"),
])
def test_a_missing_or_garbled_printed_figure_fails(text, message):
    with pytest.raises(running.RunningError, match=message):
        running.printed(text, ["i_static_ua", "f_tank_hz"], "run")


# the trim search

CURRENTS = {code: 300.0 * code for code in running.CODES}


def table(currents, amplitude=0.6):
    probed = []

    def measure(code):
        probed.append(code)
        return running.Probe(code, currents[code], amplitude)

    return measure, probed


@pytest.mark.parametrize("target, code", [
    (CURRENTS[9] + 0.1, 10), (CURRENTS[9] - 0.1, 9), (CURRENTS[9], 9),
    (CURRENTS[1] - 0.1, 1), (CURRENTS[15], 15), (CURRENTS[14] + 0.1, 15),
])
def test_the_trim_is_the_lowest_code_that_reaches_the_target(target, code):
    measure, probed = table(CURRENTS)
    found, probes = running.search(measure, target, "search")
    assert found == code
    assert len(probed) <= 4 and len(set(probed)) == len(probed)
    assert set(probes) == set(probed)


@pytest.mark.parametrize("below, above", [(3699.0, 3900.0), (3500.0, 3701.0)])
def test_the_trim_takes_the_lowest_code_that_reaches_not_the_nearest(below, above):
    currents = {**CURRENTS, 11: below, 12: above}
    measure, _ = table(currents)
    assert running.search(measure, 3700.0, "search")[0] == 12


def test_a_code_that_does_not_oscillate_does_not_reach():
    currents = dict(CURRENTS)

    def measure(code):
        return running.Probe(code, currents[code], 0.6 if code >= 11 else 0.1)

    assert running.search(measure, CURRENTS[9], "search")[0] == 11


def test_a_target_that_no_code_reaches_fails_naming_the_search():
    measure, probed = table(CURRENTS)
    with pytest.raises(running.RunningError, match=r"the trim search of extracted slow_hot: no code reaches I_trim of "
                                                   r"4600\.0 uA; even 1111 runs 4500\.0 uA"):
        running.search(measure, 4600.0, "the trim search of extracted slow_hot")
    assert probed[-1] == 15


def test_a_search_whose_last_code_does_not_oscillate_says_so():
    measure, _ = table(CURRENTS, amplitude=0.05)
    with pytest.raises(running.RunningError, match=r"search: .* even 1111 runs 4500\.0 uA, without oscillating"):
        running.search(measure, 100.0, "search")


# the running capacitance

def test_running_capacitance_against_a_hand_calculation():
    # L = 0.6 nH: 1/(w^2 L) is 545.160 fF at 8.8 GHz and 375.002 fF at 10.6103 GHz
    assert running.running_capacitance(8.8e9, 10.6103e9, 0.6e-9) == pytest.approx(545.160 - 375.002, abs=0.002)


def test_running_capacitance_is_zero_at_the_tank_resonance():
    tank = running.Tank()
    assert running.running_capacitance(tank.resonance(), tank.resonance()) == pytest.approx(0.0, abs=1e-9)
    assert tank.resistance == pytest.approx(7 * 2 * math.pi * 8.8e9 * 0.6e-9)


def test_hand_estimate_of_a_cross_coupled_pair():
    assert running.hand_capacitance(80.0, 40.0, 20.0, 50.0) == pytest.approx(50.0 + 80.0 + 50.0)


# I_trim and the drawn width from the design file

def test_trim_current_in_microamps():
    assert running.trim_current(CASES / "running_design_good.toml") == pytest.approx(3700.0)
    assert running.drawn_width(CASES / "running_design_good.toml") == pytest.approx(100.0)


@pytest.mark.parametrize("case, message", [
    ("running_design_no_key.toml", r"no \[tail\] trim_current_ma"),
    ("running_design_no_tail.toml", r"no \[tail\] trim_current_ma"),
    ("running_design_garbled.toml", r"so \[tail\] trim_current_ma cannot be read"),
    ("running_design_text.toml", r"\[tail\] trim_current_ma is '3.7', not a positive number of mA"),
    ("running_design_zero.toml", r"\[tail\] trim_current_ma is 0.0, not a positive number of mA"),
    ("running_design_missing.toml", r"no design file at .*, which holds \[tail\] trim_current_ma"),
])
def test_a_missing_or_garbled_trim_current_fails_naming_the_key(case, message):
    with pytest.raises(running.RunningError, match=message) as error:
        running.trim_current(CASES / case)
    assert "[tail] trim_current_ma" in str(error.value)


# the netlists

def test_the_device_of_the_pair_in_both_views():
    assert running.pair_devices(ROOT / "netlist" / "vco10g_pair.spice") == ["xma"]
    assert running.pair_devices(CASES / "running_pair_fingers.spice") == ["x0", "x3"]


def test_a_pair_without_the_cross_coupled_device_fails():
    with pytest.raises(running.RunningError, match="no sg13_lv_nmos of vco10g_pair with its gate on OUTN"):
        running.pair_devices(CASES / "running_pair_no_device.spice")


def test_the_deck_sets_the_code_on_the_tail_bits():
    bench = running.benches({"schematic": running.NETLISTS["schematic"]})["schematic"]
    corner = corners(LIMITS)[0]
    deck = running.deck_text(corner, 0b1100, bench.ports, bench.devices, running.RUN, "running")
    assert "vbit3 b3 0 dc {vdd}\nvbit2 b2 0 dc {vdd}\nvbit1 b1 0 dc 0\nvbit0 b0 0 dc 0\n" in deck
    assert "xtail tail_array b3 b2 b1 b0 0 vco10g_tail" in deck
    assert "xpairwells outp outn tail_wells vdd 0 vco10g_pair_wells" in deck


def test_the_deck_prints_the_output_conductance_of_the_device():
    bench = running.benches({"schematic": running.NETLISTS["schematic"]})["schematic"]
    deck = running.deck_text(corners(LIMITS)[0], 0b1100, bench.ports, bench.devices, running.RUN, "running")
    assert ("let device_gds = 0\nlet device_gds = device_gds + @n.xpair.xma.nsg13_lv_nmos[gds]\n"
            "print device_gds\n") in deck


# the hand estimate against a run

def test_running_capacitance_of_the_schematic_pair_against_the_hand_estimate(tmp_path):
    """The running C of the schematic pair at tt, 1100, within 35 % of (Cgs + Cdb)/2 + 2 Cgd at its static point.

    By hand, for the differential capacitance of a cross-coupled pair: each tank node holds the drain of one
    device and the gate of the other. Cdb and Cgs go from a tank node to TAIL (source and well), which carries
    no differential signal, so each node sees Cgs + Cdb to a virtual ground, and two of those in series across
    the tank give (Cgs + Cdb)/2. Each device's Cgd joins its drain on one tank node to its gate on the other,
    so it lies straight across the tank and counts whole, twice for the two devices, with no Miller factor:
    the voltage across it is the differential voltage itself. The formula is therefore right for two-terminal
    capacitances. It misses PSP's non-reciprocal channel charge (the drain's share of the channel charge follows
    the gate, cdg, while cgd is near zero in saturation), a few fF here, and the running figure averages every
    capacitance over a swing that turns each device off for part of the period; 35 % still catches a factor
    of 2. The extracted view adds the pair's wiring, its extracted less its schematic tail_off C, which doc
    pair_running.rst compares for every corner.
    """
    bench = running.benches({"schematic": running.NETLISTS["schematic"]})["schematic"]
    corner = corners(LIMITS)[0]
    assert corner.name == "tt"
    figures = running.measure(bench, corner, 0b1100, tmp_path / "run", [])
    hand = running.hand_capacitance(figures["c_gs_ff"], figures["c_gd_ff"], figures["c_db_ff"])
    assert figures["c_diff_ff"] == pytest.approx(hand, rel=0.35)
    assert figures["v_amplitude_v"] > running.AMPLITUDE_FLOOR_V
    assert abs(figures["i_wells_ua"]) < running.WELL_CURRENT_LIMIT_UA


def sizes(line):
    return {word.split("=")[0]: word.split("=")[1] for word in line.split() if word.split("=")[0] in ("w", "l", "ng")}


def test_output_conductance_of_the_pair_device_against_a_finite_difference(tmp_path):
    """gds of one device of the schematic pair at the running bench's static point (tt, 1100), by a second deck.

    tests/cases/running_gds.cir biases one sg13_lv_nmos of the pair's size with its gate and drain at VDD and half
    the bench's static tail current out of its source and bulk, and holds a copy at the TAIL voltage that this
    gives. The copy's gds at .op must lie within 5 % of (I(1.205 V) - I(1.195 V)) / 10 mV from a .dc of its drain,
    and the bench's gds within 1 % of the copy's.
    """
    bench = running.benches({"schematic": running.NETLISTS["schematic"]})["schematic"]
    corner = corners(LIMITS)[0]
    assert corner.name == "tt"
    figures = running.measure(bench, corner, 0b1100, tmp_path / "run", [])

    # the deck's device has the pair's size
    pair = [line for line in running.statements(ROOT / "netlist" / "vco10g_pair.spice") if line.startswith("XMA ")]
    held = [line for line in running.statements(CASES / "running_gds.cir") if line.startswith("xheld ")]
    assert len(pair) == 1 and len(held) == 1
    assert sizes(held[0]) == sizes(pair[0]) and set(sizes(pair[0])) == {"w", "l", "ng"}

    folder = tmp_path / "gds"
    folder.mkdir()
    (folder / "bench.cir").write_text((CASES / "running_gds.cir").read_text())
    (folder / ".spiceinit").write_text((bench.models / ".spiceinit").read_text())
    (folder / "corner.inc").write_text(corner.text())
    (folder / "bias.inc").write_text(f".param i_half={figures['i_static_ua'] / 2 * 1e-6:.9g}\n")
    text = ngspice.run(folder, "bench.cir", running.TIMEOUT, "gds")
    values = running.printed(text, ["v_tail", "i_drain", "gds_op", "gds_step"], "gds")

    assert values["i_drain"] * 1e6 == pytest.approx(figures["i_static_ua"] / 2, rel=1e-3)
    assert 0.1 < values["v_tail"] < corner.vdd
    assert values["gds_op"] > 0
    assert values["gds_op"] == pytest.approx(values["gds_step"], rel=0.05)
    assert figures["gds_ms"] == pytest.approx(values["gds_op"] * 1e3, rel=0.01)


def test_hand_estimate_without_wiring_by_hand():
    # (80 + 20)/2 + 2 x 40 = 130 fF
    assert running.hand_capacitance(80.0, 40.0, 20.0) == pytest.approx(130.0)


# the trim, the table rows and the command, without ngspice

FIGURES = {"frequency": 10.000050005e9, "c_diff_ff": 80.0, "q": 40.0, "i_vdd_ua": 4000.0, "code": 12,
           "i_static_ua": 3500.0, "gm_ms": 20.0, "gds_ms": 1.25, "c_gs_ff": 50.0, "c_gd_ff": 10.0, "c_db_ff": 20.0,
           "v_amplitude_v": 0.6, "v_drain_low_v": 0.1, "i_wells_ua": 0.0}


def test_a_trim_at_the_lowest_code_has_no_code_below_it(monkeypatch, tmp_path):
    monkeypatch.setattr(running, "probe", lambda bench, corner, code, folder, timings: running.Probe(code, 5000.0, 0.6))
    monkeypatch.setattr(running, "measure", lambda *arguments: pytest.fail("a code below 0001 was run"))
    bench = type("Bench", (), {"view": "schematic"})()
    with pytest.raises(running.RunningError, match="the trimmed code is 0001, which has no running code below it"):
        running.one_set(bench, corners(LIMITS)[0], tmp_path, 3700.0, [])


def test_a_row_gives_the_frequency_in_ghz():
    result = {"figures": {state: dict(FIGURES) for state in running.STATES}}
    rows = running.rows_of("extracted", corners(LIMITS)[0], result, 3700.0, 100.0)
    assert [row["frequency_ghz"] for row in rows] == ["10.0001", "10.0001"]
    assert rows[0]["bias"].startswith("code=1100 i_trim_ua=3700.0 ")
    assert " gm_ms=20.000 gds_ms=1.2500 c_gs_ff=50.000 " in rows[0]["bias"]


def test_characterise_runs_with_its_default_jobs(monkeypatch, tmp_path):
    monkeypatch.setattr(running, "benches", lambda netlists, *rest: {view: view for view in netlists})
    monkeypatch.setattr(running, "one_set", lambda bench, corner, runs, target, timings:
                        {"figures": {state: dict(FIGURES) for state in running.STATES}})
    chosen = corners(LIMITS)
    rows = running.characterise(chosen, {"schematic": running.NETLISTS["schematic"]}, tmp_path, trim_current=3700.0,
                                width=100.0)
    assert [(row["corner"], row["state"]) for row in rows] == [(corner.name, state) for corner in chosen
                                                               for state in running.STATES]


def test_the_command_returns_1_on_a_bad_trim_current(capsys):
    assert running.main(["--design", str(CASES / "running_design_zero.toml")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("pair running: ") and "[tail] trim_current_ma is 0.0" in error and error.count("\n") == 1


@pytest.mark.parametrize("option", ["--design", "--limits"])
def test_the_command_names_an_undecodable_input(capsys, option):
    undecodable = CASES / "undecodable.txt"
    assert running.main([option, str(undecodable)]) == 1
    assert capsys.readouterr().err == f"pair running: {undecodable} is not UTF-8 text: byte 0xff at offset 0\n"


def test_the_command_refuses_a_file_for_its_runs(capsys):
    assert running.main(["--views", "schematic", "-j", "1", "--runs", "README.md"]) == 1
    assert capsys.readouterr().err == "pair running: the runs folder README.md cannot be made: README.md is a file\n"
