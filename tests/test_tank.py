import math
import os
import re
from pathlib import Path

import pytest

from ovaltank.resistance import Extraction
from ovaltank.spiral import Spiral
from ovaltank.kit import CAP_CORNER_SOURCE, CORNER_FACTORS, RES_CORNER_SOURCE
from ovaltank.tank import (
    CapacitorGroup,
    Inductor,
    Tank,
    capacitor_bank_q,
    capacitor_bank_q_printed,
    capacitor_equivalent_q,
    feed_resistance,
    inductor_equivalent_q,
    resonance,
    spiral_inductor,
    tank_q,
    tank_q_printed,
)

F = 10e9


def group(name="coarse", capacitance=100e-15, q=50.0, feed=None, **extra):
    return CapacitorGroup(
        name=name, capacitance=capacitance, q=q, feed={} if feed is None else feed, **extra
    )


def inductor(**extra):
    values = {"inductance": 0.6e-9, "q": 20.0, "feed": {}}
    values.update(extra)
    return Inductor(**values)


# equations (1) and (2) and the resonance


def test_inductor_equivalent_q():
    # wL = 2*pi*10e9*0.6e-9 = 37.699 ohm, wL/Q_L = 37.699/15 = 2.5133 ohm
    # Q_eqL = 37.699 / (2.5133 + 0.5) = 12.511
    assert inductor_equivalent_q(F, 0.6e-9, 15.0, 0.5) == pytest.approx(12.511, abs=1e-3)


def test_capacitor_equivalent_q():
    # wC = 2*pi*10e9*100e-15 = 6.2832e-3 S, 1/(wC*50) = 3.1831 ohm
    # Q_eqC = 1 / (6.2832e-3 * (3.1831 + 2)) = 30.707
    assert capacitor_equivalent_q(F, 100e-15, 50.0, 2.0) == pytest.approx(30.707, abs=1e-3)


def test_zero_feed_keeps_own_q():
    assert inductor_equivalent_q(F, 0.6e-9, 15.0, 0.0) == pytest.approx(15.0)
    assert capacitor_equivalent_q(F, 100e-15, 50.0, 0.0) == pytest.approx(50.0)


def test_resonance():
    # L C = 0.6e-9 * 420e-15 = 2.52e-22, sqrt = 1.5875e-11 s
    # f0 = 1 / (2*pi*1.5875e-11) = 10.026 GHz
    assert resonance(0.6e-9, [300e-15, 120e-15]) == pytest.approx(10.026e9, rel=1e-4)


def test_weighted_and_printed_sums():
    # weighted: 1/Q = 1/20 + (300/400)/40 + (100/400)/10 = 0.09375, Q = 10.667
    # printed:  1/Q = 1/20 + 1/40 + 1/10 = 0.175, Q = 5.714
    assert tank_q(20.0, [300e-15, 100e-15], [40.0, 10.0]) == pytest.approx(10.667, abs=1e-3)
    assert tank_q_printed(20.0, [40.0, 10.0]) == pytest.approx(5.714, abs=1e-3)


def test_q_from_switch_and_series_resistance():
    # switch: Q_C = 1/(wC R) = 1/(6.2832e-3 * 5) = 31.831
    # spiral: Q_L = wL/R = 37.699/2 = 18.850
    tank = Tank(
        inductor=inductor(q=None, series_resistance=2.0),
        groups=(group(q=None, switch_resistance=5.0),),
    )
    result = tank.evaluate(frequency=F)
    assert result.q_groups["coarse"] == pytest.approx(31.831, abs=1e-3)
    assert result.q_inductor == pytest.approx(18.850, abs=1e-3)


# weighted sum against the printed equation (3)


def test_one_group_equals_printed():
    tank = Tank(inductor=inductor(feed={"TopMetal2": 0.3}), groups=(group(feed={"Metal5": 1.0}),))
    result = tank.evaluate()
    assert result.q_tank == pytest.approx(result.q_tank_printed, rel=1e-12)


def test_two_equal_groups_keep_their_q():
    assert capacitor_bank_q([100e-15, 100e-15], [50.0, 50.0]) == pytest.approx(50.0)
    assert capacitor_bank_q_printed([50.0, 50.0]) == pytest.approx(25.0)


def test_two_equal_groups_match_one_of_double_size():
    one = Tank(inductor=inductor(), groups=(group(capacitance=200e-15),))
    two = Tank(
        inductor=inductor(),
        groups=(group("a", capacitance=100e-15), group("b", capacitance=100e-15)),
    )
    assert two.evaluate().q_tank == pytest.approx(one.evaluate().q_tank, rel=1e-12)
    assert two.evaluate().q_tank_printed < one.evaluate().q_tank_printed


@pytest.mark.parametrize("share", [0.5, 0.75, 0.25])
def test_splitting_a_group_leaves_q(share):
    # Each part of a split group carries the same current density, so its
    # switch and feed resistances scale with 1/share.
    whole = group("whole", 200e-15, q=None, switch_resistance=4.0, feed={"Metal3": 1.5}, mim=True)
    parts = (
        group(
            "part_a",
            200e-15 * share,
            q=None,
            switch_resistance=4.0 / share,
            feed={"Metal3": 1.5 / share},
            mim=True,
        ),
        group(
            "part_b",
            200e-15 * (1 - share),
            q=None,
            switch_resistance=4.0 / (1 - share),
            feed={"Metal3": 1.5 / (1 - share)},
            mim=True,
        ),
    )
    fixed = group("fixed", 150e-15, q=30.0, feed={})
    before = Tank(inductor=inductor(), groups=(whole, fixed)).evaluate(
        cap_corner="wcs", temperature=125
    )
    after = Tank(inductor=inductor(), groups=(*parts, fixed)).evaluate(
        cap_corner="wcs", temperature=125
    )
    assert after.q_tank == pytest.approx(before.q_tank, rel=1e-12)
    assert after.resonance == pytest.approx(before.resonance, rel=1e-12)


def test_unequal_groups_in_both_orders():
    large = group("large", 300e-15, q=60.0, feed={"Metal5": 0.4})
    small = group("small", 40e-15, q=15.0, feed={"Metal2": 3.0})
    forward = Tank(inductor=inductor(), groups=(large, small)).evaluate()
    backward = Tank(inductor=inductor(), groups=(small, large)).evaluate()
    assert forward.q_tank == pytest.approx(backward.q_tank, rel=1e-12)
    assert forward.q_tank_printed == pytest.approx(backward.q_tank_printed, rel=1e-12)
    assert tank_q(20.0, [300e-15, 40e-15], [60.0, 15.0]) == pytest.approx(
        tank_q(20.0, [40e-15, 300e-15], [15.0, 60.0]), rel=1e-12
    )


# corners and temperature


def test_mim_factor_moves_capacitance_in_its_sense():
    tank = Tank(
        inductor=inductor(),
        groups=(group("coarse", 200e-15, mim=True), group("pair", 138e-15, q=40.0)),
    )
    typ = tank.evaluate(cap_corner="typ")
    wcs = tank.evaluate(cap_corner="wcs")
    bcs = tank.evaluate(cap_corner="bcs")
    assert wcs.capacitances["coarse"] == pytest.approx(220e-15)
    assert bcs.capacitances["coarse"] == pytest.approx(180e-15)
    assert wcs.capacitances["pair"] == typ.capacitances["pair"] == bcs.capacitances["pair"]
    assert wcs.resonance < typ.resonance < bcs.resonance


def test_feed_resistance_has_no_corner_spread():
    feed = {"Metal1": 2.0}
    for corner in ("typ", "wcs", "bcs"):
        tank = Tank(inductor=inductor(), groups=(group(feed=feed),))
        assert tank.evaluate(res_corner=corner).feed_resistances["coarse"] == pytest.approx(2.0)


def test_temperature_raises_feed_resistance():
    # Metal1 at 125 C: 1 + 3400e-6 * 98 = 1.3332
    # TopMetal2 at -40 C: 1 - 3800e-6 * 67 = 0.7454
    assert feed_resistance({"Metal1": 1.0}, 125.0) == pytest.approx(1.3332)
    assert feed_resistance({"TopMetal2": 1.0}, -40.0) == pytest.approx(0.7454)
    assert feed_resistance({"Via1": 1.0}, 125.0) == pytest.approx(1.0)
    assert feed_resistance({"Metal1": 1.0, "TopMetal2": 1.0}, 27.0) == pytest.approx(2.0)


def measured_calls():
    tank = Tank(inductor=inductor(feed={"TopMetal2": 0.2}), groups=(group(feed={"Metal1": 0.5}),))
    spiral, extraction = spiral_and_extraction()
    return {
        "feed_resistance": lambda t: feed_resistance({"TopMetal2": 1.0}, t),
        "Tank.evaluate": lambda t: tank.evaluate(temperature=t),
        "spiral_inductor": lambda t: spiral_inductor(spiral, extraction, F, t, feed={}),
    }


@pytest.mark.parametrize("temperature", [-40.0, 125.0])
def test_temperature_at_the_ends_of_the_measured_range(temperature):
    for name, call in measured_calls().items():
        assert call(temperature) is not None, name


@pytest.mark.parametrize("temperature", [-40.001, 125.001, -250.0])
def test_temperature_past_the_measured_range(temperature):
    # -250 C gave -0.0526 ohm for 1 ohm of TopMetal2 before the range was checked
    for name, call in measured_calls().items():
        with pytest.raises(ValueError, match=f"temperature {temperature:g} C is outside -40 to 125 C"):
            call(temperature)


def test_hot_tank_has_lower_q():
    tank = Tank(inductor=inductor(feed={"TopMetal2": 0.5}), groups=(group(feed={"Metal1": 2.0}),))
    assert tank.evaluate(temperature=125).q_tank < tank.evaluate(temperature=27).q_tank


def _sections(path: Path) -> dict[str, dict[str, float]]:
    text = path.read_text()
    sections = {}
    for name, body in re.findall(r"^\.LIB\s+(\S+)\s*$(.*?)^\.ENDL", text, re.M | re.S):
        values = {}
        for key, expression in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", body, re.M):
            values[key] = math.prod(float(term) for term in expression.split("*"))
        sections[name] = values
    return sections


def test_corner_factors_match_the_kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, the kit's corner files cannot be read"
    models = Path(root) / "ihp-sg13g2/libs.tech/ngspice/models"
    capacitors = _sections(Path(root) / CAP_CORNER_SOURCE)
    resistors = _sections(Path(root) / RES_CORNER_SOURCE)

    # the factors reach cap_cmim and the extracted resistances
    assert re.search(r"\.model cmim_core C \(.*CJ=cap_carea", (models / "capacitors_mod.lib").read_text())
    assert re.search(r"R=r\*res_rpara", (models / "resistors_mod.lib").read_text())

    for corner, factors in CORNER_FACTORS.items():
        cap, cap_typ = capacitors[f"cap_{corner}"], capacitors["cap_typ"]
        res, res_typ = resistors[f"res_{corner}"], resistors["res_typ"]
        assert factors.mim == pytest.approx(cap["cap_carea"] / cap_typ["cap_carea"])
        assert factors.parasitic_capacitance == pytest.approx(cap["cap_cpara"] / cap_typ["cap_cpara"])
        assert factors.feed == pytest.approx(res["res_rpara"] / res_typ["res_rpara"])
        assert factors.rsil == pytest.approx(res["rsh_rsil"] / res_typ["rsh_rsil"])
        assert factors.rppd == pytest.approx(res["rsh_rppd"] / res_typ["rsh_rppd"])
        assert factors.rhigh == pytest.approx(res["rsh_rhigh"] / res_typ["rsh_rhigh"])


# bad input


@pytest.mark.parametrize("value", [0, -1e-12, None, "0.6n", float("nan"), True])
def test_bad_inductance(value):
    with pytest.raises(ValueError, match="inductance"):
        inductor(inductance=value)


@pytest.mark.parametrize(
    "field, value",
    [
        ("q", 0),
        ("q", -5.0),
        ("q", "high"),
        ("series_resistance", 0.0),
        ("series_resistance", -1.0),
        ("series_resistance", [1.0]),
    ],
)
def test_bad_inductor_loss(field, value):
    values = {"q": None, "series_resistance": None, field: value}
    with pytest.raises(ValueError, match=f"inductor {field}"):
        inductor(**values)


def test_inductor_loss_missing_or_doubled():
    with pytest.raises(ValueError, match="inductor q is missing"):
        inductor(q=None)
    with pytest.raises(ValueError, match="not both"):
        inductor(series_resistance=1.0)


@pytest.mark.parametrize(
    "field, value",
    [
        ("capacitance", 0.0),
        ("capacitance", -100e-15),
        ("capacitance", None),
        ("capacitance", "100f"),
        ("q", 0),
        ("q", -1.0),
        ("q", "50"),
    ],
)
def test_bad_group_value(field, value):
    with pytest.raises(ValueError, match=f"group 'coarse' {field}"):
        group(**{field: value})


@pytest.mark.parametrize("value", [0.0, -3.0, "3"])
def test_bad_switch_resistance(value):
    with pytest.raises(ValueError, match="switch_resistance"):
        group(q=None, switch_resistance=value)


@pytest.mark.parametrize(
    "feed, message",
    [
        ({"Metal1": 0.0}, "feed Metal1 must be positive"),
        ({"Metal1": -0.1}, "feed Metal1 must be positive"),
        ({"Metal1": "1"}, "feed Metal1 must be a number"),
        ({"Poly": 1.0}, "feed layer 'Poly' is not a layer"),
        (1.0, "feed must map layer names"),
    ],
)
def test_bad_feed(feed, message):
    with pytest.raises(ValueError, match=f"group 'coarse' {message}"):
        group(feed=feed)
    with pytest.raises(ValueError, match=f"inductor {message}"):
        inductor(feed=feed)


def test_missing_feed_and_name():
    with pytest.raises(ValueError, match="group 'coarse' feed is missing"):
        CapacitorGroup(name="coarse", capacitance=100e-15, q=50.0)
    with pytest.raises(ValueError, match="inductor feed is missing"):
        Inductor(inductance=0.6e-9, q=20.0)
    with pytest.raises(ValueError, match="group name is missing"):
        CapacitorGroup(capacitance=100e-15, q=50.0, feed={})


def test_bad_tank():
    with pytest.raises(ValueError, match="inductor is missing"):
        Tank(groups=(group(),))
    with pytest.raises(ValueError, match="groups are missing"):
        Tank(inductor=inductor())
    with pytest.raises(ValueError, match="'coarse' appears twice"):
        Tank(inductor=inductor(), groups=(group(), group()))


@pytest.mark.parametrize(
    "arguments, message",
    [
        ({"frequency": 0.0}, "frequency must be positive"),
        ({"frequency": -10e9}, "frequency must be positive"),
        ({"frequency": "10G"}, "frequency must be a number"),
        ({"temperature": "hot"}, "temperature must be a number"),
        ({"temperature": None}, "temperature is missing"),
        ({"temperature": -273.15}, "temperature -273.15 C is outside -40 to 125 C"),
        ({"cap_corner": "worst"}, "cap_corner 'worst'"),
        ({"res_corner": None}, "res_corner is missing"),
    ],
)
def test_bad_evaluation(arguments, message):
    tank = Tank(inductor=inductor(), groups=(group(feed={"Metal1": 1.0}),))
    with pytest.raises(ValueError, match=message):
        tank.evaluate(**arguments)


@pytest.mark.parametrize(
    "call, message",
    [
        (lambda: inductor_equivalent_q(0.0, 0.6e-9, 15.0, 0.5), "frequency"),
        (lambda: inductor_equivalent_q(F, 0.6e-9, 15.0, -0.5), "inductor feed resistance"),
        (lambda: capacitor_equivalent_q(F, None, 50.0, 1.0), "capacitance is missing"),
        (lambda: capacitor_equivalent_q(F, 100e-15, 50.0, -1e-9), "capacitor feed resistance"),
        (lambda: capacitor_bank_q([100e-15], [50.0, 40.0]), "1 capacitances against 2"),
        (lambda: capacitor_bank_q([], []), "capacitances are missing"),
        (lambda: capacitor_bank_q_printed([50.0, 0.0]), "capacitor q 1"),
        (lambda: tank_q(0.0, [100e-15], [50.0]), "inductor q"),
        (lambda: resonance(0.6e-9, [100e-15, "x"]), "capacitance 1"),
    ],
)
def test_bad_function_input(call, message):
    with pytest.raises(ValueError, match=message):
        call()


# inductor from a spiral and its extraction


def spiral_and_extraction():
    # 2 turns, w 10, s 3, d_out 120 um: L = 5.94340e-10 H (tests/test_spiral.py)
    # 0.5 ohm of TopMetal2 at DC and 27 C
    spiral = Spiral(turns=2, width=10.0, spacing=3.0, outer_diameter=120.0)
    extraction = Extraction(
        resistance=0.5, shares={"TopMetal2": 0.5}, frequency=None, temperature=27.0, grid=0.25
    )
    return spiral, extraction


def test_spiral_inductor():
    # wL = 2 pi 10e9 5.94340e-10 = 37.3435 ohm
    # skin factor of TopMetal2 at 10 GHz and 27 C: 2.43890 (tests/test_resistance.py)
    # R = 0.5 * 2.43890 = 1.21945 ohm, Q_L = 37.3435 / 1.21945 = 30.623
    spiral, extraction = spiral_and_extraction()
    made = spiral_inductor(spiral, extraction, F, feed={})
    assert made.inductance == pytest.approx(5.94340e-10, rel=1e-5)
    assert made.q == pytest.approx(30.623, abs=1e-3)
    result = Tank(inductor=made, groups=(group(),)).evaluate(frequency=F)
    assert result.q_inductor == pytest.approx(30.623, abs=1e-3)


def test_hot_spiral_inductor():
    # at 125 C: R_sheet = 11e-3 * (1 + 3.8e-3 * 98) = 15.0964e-3 ohm
    # delta = sqrt(15.0964e-3 * 3e-6 / (pi 10e9 4 pi 1e-7)) = 1.07107 um
    # t/(2 delta) = 1.40047, exp(-1.40047) = 0.246481, F = 1.40047 / 0.753519 = 1.85857
    # factor = 1 + 1.39 * 0.85857 = 2.19342, R = 0.5 * 1.3724 * 2.19342 = 1.50512 ohm
    # Q_L = 37.3435 / 1.50512 = 24.811
    spiral, extraction = spiral_and_extraction()
    hot = spiral_inductor(spiral, extraction, F, 125.0, feed={"TopMetal2": 0.1})
    cold = spiral_inductor(spiral, extraction, F, 27.0, feed={"TopMetal2": 0.1})
    assert hot.q == pytest.approx(24.811, abs=1e-3)
    assert hot.q < cold.q
    assert hot.feed == {"TopMetal2": 0.1}


@pytest.mark.parametrize(
    "arguments, message",
    [
        ({"spiral": object()}, "spiral must give an inductance"),
        ({"extraction": 0.5}, "extraction must give resistance_at"),
        ({"frequency": 0.0}, "frequency must be positive"),
        ({"frequency": None}, "frequency is missing"),
        ({"temperature": "hot"}, "temperature must be a number"),
        ({"feed": None}, "inductor feed is missing"),
    ],
)
def test_bad_spiral_inductor(arguments, message):
    spiral, extraction = spiral_and_extraction()
    values = {"spiral": spiral, "extraction": extraction, "frequency": F, "feed": {}}
    values.update(arguments)
    with pytest.raises(ValueError, match=message):
        spiral_inductor(**values)


def test_spiral_inductor_needs_feed():
    spiral, extraction = spiral_and_extraction()
    with pytest.raises(TypeError, match="feed"):
        spiral_inductor(spiral, extraction, F)
