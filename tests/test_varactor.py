import math
from pathlib import Path

import klayout.db as db
import pytest

from ovaltank import characterise as unit_cells
from ovaltank.characterise import CharacteriseError
from ovaltank.layout import cells, sizes
from ovaltank.layout.tech import LAYERS

DESIGN = "design/drawn.toml"
CASES = Path(__file__).parent / "cases"
PORTS = ["OUTP", "OUTN", "VTUNEP", "VTUNEN", "VDD", "VSS"]


@pytest.fixture(scope="module")
def layout():
    return cells.build("vco10g_varactor", sizes.load(DESIGN))


@pytest.fixture(scope="module")
def table():
    return unit_cells.read_table("design/unit_cells.csv")


def region(layout, name):
    top = layout.top_cell()
    return db.Region(top.shapes(layout.layer(*LAYERS[name]))).merged()


# well and ties

def test_bank_a_well_holds_both_devices_and_bank_b_stays_outside(layout):
    gates = region(layout, "Activ") & region(layout, "GatPoly")
    isolated = region(layout, "nBuLay") - region(layout, "NWell")
    assert gates.count() == 2 * sizes.load(DESIGN)["varactor"]["a_fingers"]
    assert (gates - isolated).is_empty()
    child = layout.cell("vco10g_varactor_b")
    assert child is not None
    assert db.Region(child.begin_shapes_rec(layout.layer(*LAYERS["nBuLay"]))).is_empty()


# C-V curve

CORNERS = ("tt", "slow_hot", "fast_cold")


@pytest.mark.parametrize("view", unit_cells.VIEWS)
@pytest.mark.parametrize("corner", CORNERS)
def test_capacitance_falls_as_the_tuning_voltage_rises(table, view, corner):
    curve = unit_cells.varactor_curve(table, view, corner, 10.0, whole=True)
    assert [tuning for tuning, _ in curve] == list(unit_cells.TUNING)
    for (_, lower), (_, higher) in zip(curve, curve[1:]):
        assert higher < lower


def test_tuning_inputs_keep_the_common_mode_of_the_port_table():
    for entry in unit_cells.VARACTOR_ENTRIES:
        tuning = unit_cells.tuning_of(entry.state)
        p, n = float(entry.held["vtunep"]), float(entry.held["vtunen"])
        assert p - n == pytest.approx(tuning)
        assert (p + n) / 2 == pytest.approx(0.7)
        assert 0.1 - 1e-9 <= min(p, n) and max(p, n) <= 1.3 + 1e-9


def test_tuning_steps_are_finer_inside_the_tuning_range():
    assert unit_cells.TUNING[:4] == (-1.2, -1.0, -0.8, -0.6)
    assert unit_cells.TUNING[-4:] == (0.6, 0.8, 1.0, 1.2)
    inside = [tuning for tuning in unit_cells.TUNING if abs(tuning) <= 0.6]
    assert inside == [round(-0.6 + 0.1 * step, 1) for step in range(13)]
    assert [unit_cells.tuning_state(tuning) for tuning in (-1.2, 0.0, 1.0)] == ["vd-1.2", "vd+0.0", "vd+1.0"]


def test_second_varactor_covers_the_same_voltages(table):
    for view in unit_cells.VIEWS:
        curve = unit_cells.varactor_curve(table, view, "tt", cell="vco10g_varactor_second", whole=True)
        assert [tuning for tuning, _ in curve] == list(unit_cells.TUNING)


@pytest.mark.parametrize("state", ["vd0.2", "vd+x", "tail_off", ""])
def test_garbled_tuning_state_fails(state):
    with pytest.raises(CharacteriseError):
        unit_cells.tuning_of(state)


def test_missing_curve_fails(table):
    rows = [row for row in table if not (row["cell"] == "vco10g_varactor" and row["corner"] == "fast_cold")]
    with pytest.raises(CharacteriseError, match="no varactor curve for schematic fast_cold"):
        unit_cells.varactor_curve(rows, "schematic", "fast_cold")


# predicted gain

def resonance(inductance, farads):
    return 1 / (2 * math.pi * math.sqrt(inductance * farads))


def test_gain_of_one_step_by_hand():
    # 0.6 nH with 300 fF and 10 fF falling to 9 fF over 0.1 V: 11.68 GHz times 10 fF/V over 619 fF
    gain, low, high = unit_cells.predicted_gain([(0.0, 10.0), (0.1, 9.0)], 300.0)
    exact = (resonance(0.6e-9, 309e-15) - resonance(0.6e-9, 310e-15)) / 0.1 / 1e6
    linear = resonance(0.6e-9, 309.5e-15) * 1e-15 / 0.1 / (2 * 309.5e-15) / 1e6
    assert gain == pytest.approx(exact)
    assert gain == pytest.approx(linear, rel=1e-3)
    assert 188 < gain < 189.5
    assert (low, high) == (0.0, 0.1)


@pytest.mark.parametrize("curve, steepest", [
    ([(0.0, 10.0), (0.1, 9.0), (0.2, 7.0)], (0.1, 0.2)),
    ([(0.0, 10.0), (0.1, 8.0), (0.2, 7.0)], (0.0, 0.1)),
])
def test_gain_takes_the_steepest_step_in_either_order(curve, steepest):
    _, low, high = unit_cells.predicted_gain(curve, 300.0)
    assert (low, high) == steepest


def test_gain_keeps_the_sense_of_a_rising_curve():
    gain, _, _ = unit_cells.predicted_gain([(0.0, 9.0), (0.1, 10.0)], 300.0)
    assert gain < 0


def test_committed_gain_stays_under_the_limit_at_every_corner(table):
    reference = dict(unit_cells.varactor_curve(table, "schematic", "tt"))
    rest = unit_cells.HIGHEST_BAND_CAPACITANCE * 1e15 - reference[0.0]
    for view in unit_cells.VIEWS:
        for corner in CORNERS:
            gain, _, _ = unit_cells.predicted_gain(unit_cells.varactor_curve(table, view, corner), rest)
            assert 0 < gain < 200


# the gain takes the tuning range only

def curve_rows(points):
    return [{"cell": "vco10g_varactor", "view": view, "corner": corner, "state": unit_cells.tuning_state(tuning),
             "frequency_ghz": 11.7, "c_diff_ff": c}
            for view in unit_cells.VIEWS for corner in CORNERS for tuning, c in points]


def test_gain_leaves_out_the_points_beyond_the_tuning_range():
    inside = [(round(-0.6 + 0.1 * step, 1), 10.0 - 0.1 * step) for step in range(13)]
    # a step of 20 fF between +0.6 and +0.8 V would give a gain far above any inside the range
    steep = inside + [(-1.2, 12.0), (-0.8, 11.0), (0.8, -10.0), (1.2, -11.0)]
    curve = unit_cells.varactor_curve(curve_rows(steep), "schematic", "tt")
    assert curve == sorted(inside)
    assert unit_cells.predicted_gain(curve, 300.0) == unit_cells.predicted_gain(sorted(inside), 300.0)
    assert unit_cells.gain_text(curve_rows(steep), "t.csv") == unit_cells.gain_text(curve_rows(inside), "t.csv")
    whole = unit_cells.varactor_curve(curve_rows(steep), "schematic", "tt", whole=True)
    assert len(whole) == 17 and whole[0] == (-1.2, 12.0) and whole[-1] == (1.2, -11.0)


def test_committed_gain_ends_at_the_tuning_range(table):
    lines = Path("design/varactor_gain.txt").read_text().splitlines()
    row = next(line for line in lines if line.startswith("schematic  tt "))
    curve = unit_cells.varactor_curve(table, "schematic", "tt")
    assert curve[0][0] == -0.6 and curve[-1][0] == 0.6
    assert f"{curve[0][1]:15.3f} {curve[-1][1]:15.3f}" in row
