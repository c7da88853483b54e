import math
from pathlib import Path

import klayout.db as db
import pytest

from ovaltank import characterise as unit_cells
from ovaltank.characterise import CharacteriseError
from ovaltank.layout import cells, sizes
from ovaltank.layout.tech import LAYERS

DESIGN = "design/vco10g.toml"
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
    curve = unit_cells.varactor_curve(table, view, corner, 10.0)
    assert [tuning for tuning, _ in curve] == list(unit_cells.TUNING)
    for (_, lower), (_, higher) in zip(curve, curve[1:]):
        assert higher < lower


def test_tuning_inputs_keep_the_common_mode_of_the_port_table():
    for entry in unit_cells.VARACTOR_ENTRIES:
        tuning = unit_cells.tuning_of(entry.state)
        p, n = float(entry.held["vtunep"]), float(entry.held["vtunen"])
        assert p - n == pytest.approx(tuning)
        assert (p + n) / 2 == pytest.approx(0.7)
        assert 0.4 - 1e-9 <= min(p, n) and max(p, n) <= 1.0 + 1e-9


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
