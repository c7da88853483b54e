import math

import pytest

from ovaltank.spiral import (
    MAX_FILL_RATIO,
    MAX_SPACING_RATIO,
    MIN_FILL_RATIO,
    Spiral,
    current_sheet_inductance,
    wheeler_inductance,
)

# sizes the sizing may choose
TURNS = (1, 2, 3)
WIDTHS = (5.0, 7.5, 10.0, 12.5, 15.0)
SPACINGS = (2.0, 3.0, 4.0, 5.0)
OUTER_DIAMETERS = tuple(float(d) for d in range(80, 251, 10))
L_RANGE = (0.4e-9, 0.9e-9)


def geometry(turns, width, spacing, outer) -> tuple[float, float] | None:
    """Average diameter and fill ratio, or None where Spiral refuses the sizes whatever the fill ratio."""
    inner = outer - 2 * turns * width - 2 * (turns - 1) * spacing
    if spacing > MAX_SPACING_RATIO * width or inner <= 0.0:
        return None
    return (outer + inner) / 2.0, (outer - inner) / (outer + inner)


def expressions(turns, width, spacing, outer) -> tuple[float, float]:
    """Current-sheet and modified Wheeler L in H, without the fill ratio bound of Spiral."""
    average, fill = geometry(turns, width, spacing, outer)
    return current_sheet_inductance(turns, average, fill), wheeler_inductance(turns, average, fill)


def sweep() -> list[tuple[int, float, float, float]]:
    # One turn has no spacing in its geometry, so it is swept at one spacing.
    points = []
    for turns in TURNS:
        for width in WIDTHS:
            for spacing in SPACINGS if turns > 1 else SPACINGS[:1]:
                for outer in OUTER_DIAMETERS:
                    point = (turns, width, spacing, outer)
                    if geometry(*point) is None:
                        continue
                    if L_RANGE[0] <= expressions(*point)[0] <= L_RANGE[1]:
                        points.append(point)
    return points


# Points of the sweep where the modified Wheeler expression parts from the
# current-sheet one by more than 5 %. They are the single turns, whose fill
# ratio is below 0.06, and the nearly full three-turn spirals, above 0.64.
MISSES = {
    (1, 5, 2, 150): "current sheet 409.0 pH, Wheeler 365.3 pH, -10.70 %, fill ratio 0.034",
    (1, 5, 2, 160): "current sheet 444.2 pH, Wheeler 393.2 pH, -11.48 %, fill ratio 0.032",
    (1, 5, 2, 170): "current sheet 479.8 pH, Wheeler 421.2 pH, -12.21 %, fill ratio 0.030",
    (1, 5, 2, 180): "current sheet 515.8 pH, Wheeler 449.2 pH, -12.90 %, fill ratio 0.029",
    (1, 5, 2, 190): "current sheet 552.2 pH, Wheeler 477.3 pH, -13.56 %, fill ratio 0.027",
    (1, 5, 2, 200): "current sheet 588.9 pH, Wheeler 505.3 pH, -14.19 %, fill ratio 0.026",
    (1, 5, 2, 210): "current sheet 626.0 pH, Wheeler 533.4 pH, -14.79 %, fill ratio 0.024",
    (1, 5, 2, 220): "current sheet 663.4 pH, Wheeler 561.5 pH, -15.36 %, fill ratio 0.023",
    (1, 5, 2, 230): "current sheet 701.2 pH, Wheeler 589.7 pH, -15.90 %, fill ratio 0.022",
    (1, 5, 2, 240): "current sheet 739.2 pH, Wheeler 617.8 pH, -16.43 %, fill ratio 0.021",
    (1, 5, 2, 250): "current sheet 777.5 pH, Wheeler 645.9 pH, -16.93 %, fill ratio 0.020",
    (1, 7.5, 2, 170): "current sheet 426.6 pH, Wheeler 394.8 pH, -7.46 %, fill ratio 0.046",
    (1, 7.5, 2, 180): "current sheet 459.8 pH, Wheeler 422.5 pH, -8.10 %, fill ratio 0.043",
    (1, 7.5, 2, 190): "current sheet 493.3 pH, Wheeler 450.3 pH, -8.72 %, fill ratio 0.041",
    (1, 7.5, 2, 200): "current sheet 527.3 pH, Wheeler 478.1 pH, -9.31 %, fill ratio 0.039",
    (1, 7.5, 2, 210): "current sheet 561.5 pH, Wheeler 506.0 pH, -9.89 %, fill ratio 0.037",
    (1, 7.5, 2, 220): "current sheet 596.1 pH, Wheeler 533.9 pH, -10.44 %, fill ratio 0.035",
    (1, 7.5, 2, 230): "current sheet 631.1 pH, Wheeler 561.9 pH, -10.97 %, fill ratio 0.034",
    (1, 7.5, 2, 240): "current sheet 666.3 pH, Wheeler 589.8 pH, -11.48 %, fill ratio 0.032",
    (1, 7.5, 2, 250): "current sheet 701.8 pH, Wheeler 617.8 pH, -11.97 %, fill ratio 0.031",
    (1, 10, 2, 180): "current sheet 418.6 pH, Wheeler 397.6 pH, -5.01 %, fill ratio 0.059",
    (1, 10, 2, 190): "current sheet 450.1 pH, Wheeler 425.1 pH, -5.56 %, fill ratio 0.056",
    (1, 10, 2, 200): "current sheet 482.0 pH, Wheeler 452.6 pH, -6.09 %, fill ratio 0.053",
    (1, 10, 2, 210): "current sheet 514.3 pH, Wheeler 480.2 pH, -6.62 %, fill ratio 0.050",
    (1, 10, 2, 220): "current sheet 546.9 pH, Wheeler 507.9 pH, -7.13 %, fill ratio 0.048",
    (1, 10, 2, 230): "current sheet 579.8 pH, Wheeler 535.6 pH, -7.62 %, fill ratio 0.045",
    (1, 10, 2, 240): "current sheet 613.0 pH, Wheeler 563.4 pH, -8.10 %, fill ratio 0.043",
    (1, 10, 2, 250): "current sheet 646.5 pH, Wheeler 591.1 pH, -8.57 %, fill ratio 0.042",
    (1, 12.5, 2, 230): "current sheet 538.9 pH, Wheeler 510.8 pH, -5.23 %, fill ratio 0.057",
    (1, 12.5, 2, 240): "current sheet 570.6 pH, Wheeler 538.3 pH, -5.67 %, fill ratio 0.055",
    (1, 12.5, 2, 250): "current sheet 602.5 pH, Wheeler 565.8 pH, -6.09 %, fill ratio 0.053",
    (3, 10, 3, 90): "current sheet 430.8 pH, Wheeler 408.2 pH, -5.25 %, fill ratio 0.667",
    (3, 10, 5, 100): "current sheet 478.7 pH, Wheeler 453.5 pH, -5.25 %, fill ratio 0.667",
    (3, 12.5, 2, 100): "current sheet 448.7 pH, Wheeler 423.1 pH, -5.69 %, fill ratio 0.709",
    (3, 12.5, 3, 100): "current sheet 411.1 pH, Wheeler 385.1 pH, -6.33 %, fill ratio 0.770",
    (3, 12.5, 3, 110): "current sheet 536.9 pH, Wheeler 509.4 pH, -5.12 %, fill ratio 0.654",
    (3, 12.5, 4, 110): "current sheet 496.4 pH, Wheeler 468.4 pH, -5.65 %, fill ratio 0.705",
    (3, 12.5, 5, 110): "current sheet 458.6 pH, Wheeler 430.1 pH, -6.22 %, fill ratio 0.760",
    (3, 12.5, 5, 120): "current sheet 584.7 pH, Wheeler 554.7 pH, -5.14 %, fill ratio 0.655",
    (3, 15, 2, 110): "current sheet 431.9 pH, Wheeler 403.0 pH, -6.69 %, fill ratio 0.803",
    (3, 15, 2, 120): "current sheet 554.1 pH, Wheeler 523.7 pH, -5.50 %, fill ratio 0.690",
    (3, 15, 3, 120): "current sheet 515.5 pH, Wheeler 484.5 pH, -6.00 %, fill ratio 0.739",
    (3, 15, 3, 130): "current sheet 643.1 pH, Wheeler 610.7 pH, -5.04 %, fill ratio 0.646",
    (3, 15, 4, 120): "current sheet 479.1 pH, Wheeler 447.7 pH, -6.56 %, fill ratio 0.791",
    (3, 15, 4, 130): "current sheet 602.0 pH, Wheeler 569.0 pH, -5.48 %, fill ratio 0.688",
    (3, 15, 5, 120): "current sheet 445.1 pH, Wheeler 413.1 pH, -7.18 %, fill ratio 0.846",
    (3, 15, 5, 130): "current sheet 563.1 pH, Wheeler 529.7 pH, -5.94 %, fill ratio 0.733",
    (3, 15, 5, 140): "current sheet 690.9 pH, Wheeler 656.0 pH, -5.05 %, fill ratio 0.647",
}


def _marked(point):
    if point in MISSES:
        return pytest.param(*point, marks=pytest.mark.xfail(strict=True, reason=MISSES[point]))
    return pytest.param(*point)


# hand calculation


def test_hand_calculation():
    # n = 2, w = 10, s = 3, d_out = 120 um
    # d_in = 120 - 2*2*10 - 2*1*3 = 74 um
    # d_avg = (120 + 74) / 2 = 97 um, rho = (120 - 74) / (120 + 74) = 46/194 = 0.2371134
    # mu0 n^2 d_avg = 1.256637e-6 * 4 * 97e-6 = 4.875752e-10 H
    # current sheet: 4.875752e-10 * 1.07/2 = 2.608527e-10
    #   ln(2.29 / 0.2371134) = 2.267769, 0.19 * 0.2371134^2 = 0.010682
    #   L = 2.608527e-10 * (2.267769 + 0.010682) = 5.94340e-10 H
    # modified Wheeler: 2.25 * 4.875752e-10 = 1.097044e-9
    #   1 + 3.55 * 0.2371134 = 1.841753
    #   L = 1.097044e-9 / 1.841753 = 5.95652e-10 H
    # track: centrelines across flats 120 - 10 = 110 and 110 - 2*13 = 84 um
    #   8 tan(22.5 deg) = 3.313708, length = 3.313708 * 194 = 642.859 um
    #   area = 642.859 * 10 = 6428.59 um^2
    spiral = Spiral(turns=2, width=10.0, spacing=3.0, outer_diameter=120.0)
    assert spiral.inner_diameter == pytest.approx(74.0)
    assert spiral.average_diameter == pytest.approx(97.0)
    assert spiral.fill_ratio == pytest.approx(0.2371134, rel=1e-6)
    assert spiral.inductance == pytest.approx(5.94340e-10, rel=1e-5)
    assert spiral.inductance_wheeler == pytest.approx(5.95652e-10, rel=1e-5)
    assert spiral.track_length == pytest.approx(642.859, rel=1e-6)
    assert spiral.metal_area == pytest.approx(6428.59, rel=1e-6)


def test_one_turn_track():
    # one turn, w = 10, d_out = 150: centreline 140 um across flats
    # length = 3.313708 * 140 = 463.919 um
    spiral = Spiral(turns=1, width=10.0, spacing=2.0, outer_diameter=150.0)
    assert spiral.track_length == pytest.approx(463.919, rel=1e-6)
    assert spiral.inner_diameter == pytest.approx(130.0)


# the two expressions over the sizing range


@pytest.mark.parametrize("turns, width, spacing, outer", [_marked(p) for p in sweep()])
def test_expressions_agree(turns, width, spacing, outer):
    current_sheet, wheeler = expressions(turns, width, spacing, outer)
    assert wheeler == pytest.approx(current_sheet, rel=0.05)


def test_misses_are_in_the_sweep():
    assert set(MISSES) <= set(sweep())


@pytest.mark.parametrize("turns, width, spacing, outer", list(MISSES))
def test_spiral_refuses_each_miss(turns, width, spacing, outer):
    with pytest.raises(ValueError, match="spiral fill ratio .* is outside 0.06 to 0.64"):
        Spiral(turns, width, spacing, outer)


def test_spiral_takes_every_other_point_of_the_sweep():
    taken = set()
    for point in sweep():
        try:
            spiral = Spiral(*point)
        except ValueError:
            continue
        assert spiral.inductance == pytest.approx(expressions(*point)[0], rel=1e-12)
        taken.add(point)
    assert taken == set(sweep()) - set(MISSES)


def test_sweep_reaches_both_ends_of_the_range():
    values = [Spiral(*p).inductance for p in sweep() if p not in MISSES]
    assert min(values) < 0.45e-9 and max(values) > 0.85e-9


# sense


@pytest.mark.parametrize("less, more", [(1, 2), (2, 3)])
def test_more_turns_more_inductance(less, more):
    a, b = (Spiral(n, 10.0, 3.0, 150.0) for n in (less, more))
    assert b.inductance > a.inductance
    assert b.inductance_wheeler > a.inductance_wheeler


@pytest.mark.parametrize("smaller, larger", [(100.0, 120.0), (150.0, 250.0)])
def test_larger_diameter_more_inductance(smaller, larger):
    a, b = (Spiral(2, 10.0, 3.0, d) for d in (smaller, larger))
    assert b.inductance > a.inductance
    assert b.inductance_wheeler > a.inductance_wheeler
    assert b.track_length > a.track_length


@pytest.mark.parametrize("narrow, wide", [(5.0, 10.0), (10.0, 15.0)])
def test_wider_track_less_inductance(narrow, wide):
    a, b = (Spiral(2, w, 3.0, 150.0) for w in (narrow, wide))
    assert b.inductance < a.inductance
    assert b.metal_area > a.metal_area


def test_functions_take_the_same_units():
    # d_avg = 100 um, rho = 0.2, n = 1
    # mu0 n^2 d_avg = 1.256637e-10 H
    # current sheet: 1.256637e-10 * 0.535 = 6.72301e-11
    #   ln(2.29 / 0.2) = ln(11.45) = 2.43799, 0.19 * 0.2^2 = 0.0076
    #   L = 6.72301e-11 * 2.44559 = 1.6442e-10 H
    # Wheeler: 2.25 * 1.256637e-10 / (1 + 3.55 * 0.2) = 2.827433e-10 / 1.71 = 1.6535e-10 H
    assert current_sheet_inductance(1, 100.0, 0.2) == pytest.approx(1.6442e-10, rel=1e-4)
    assert wheeler_inductance(1, 100.0, 0.2) == pytest.approx(1.6535e-10, rel=1e-4)


# range and bad input


def test_fill_ratio_bound_is_where_the_expressions_part_by_5_percent():
    # the ratio of the two expressions depends on the fill ratio alone
    #   at rho 0.06: ln(2.29/0.06) = 3.64206, 0.19 * 0.06^2 = 0.000684
    #     current sheet 0.535 * 3.64275 = 1.94887, Wheeler 2.25 / (1 + 3.55 * 0.06) = 1.85491, -4.82 %
    #   at rho 0.64: ln(2.29/0.64) = 1.27486, 0.19 * 0.64^2 = 0.077824
    #     current sheet 0.535 * 1.35268 = 0.723686, Wheeler 2.25 / (1 + 3.55 * 0.64) = 0.687653, -4.98 %
    for fill, part in ((MIN_FILL_RATIO, -0.0482), (MAX_FILL_RATIO, -0.0498)):
        current_sheet, wheeler = current_sheet_inductance(1, 100.0, fill), wheeler_inductance(1, 100.0, fill)
        assert wheeler / current_sheet - 1.0 == pytest.approx(part, abs=2e-4)
    # just past each bound they part by more than 5 %
    for fill in (0.0585, 0.6425):
        assert wheeler_inductance(1, 100.0, fill) / current_sheet_inductance(1, 100.0, fill) < 0.95


def test_fill_ratio_at_the_lower_bound():
    # one turn: rho = 2w / (2 d_out - 2w) = 6 / (106 - 6) = 0.06
    assert Spiral(1, 6.0, 2.0, 106.0).fill_ratio == pytest.approx(0.06)
    with pytest.raises(ValueError, match="spiral fill ratio 0.05999 of 1 turns .* is outside 0.06 to 0.64"):
        Spiral(1, 6.0, 2.0, 106.01)


def test_fill_ratio_at_the_upper_bound():
    # two turns of 10 um at 2 um: 4w + 2s = 44 um, rho = 44 / (2 d_out - 44) = 44 / 68.75 = 0.64 at 56.375 um
    # and 44 / 68.72 = 0.6403 at 56.36 um
    assert Spiral(2, 10.0, 2.0, 56.375).fill_ratio == pytest.approx(0.64)
    with pytest.raises(ValueError, match="spiral fill ratio 0.6403 of 2 turns .* is outside 0.06 to 0.64"):
        Spiral(2, 10.0, 2.0, 56.36)


def test_review_case_is_refused():
    # one turn, w 5, s 2, d_out 200 um: rho = 5 / 195 = 0.0256, 588.9 pH against 505.3 pH
    current_sheet, wheeler = expressions(1, 5.0, 2.0, 200.0)
    assert (current_sheet, wheeler) == (pytest.approx(588.9e-12, abs=0.1e-12), pytest.approx(505.3e-12, abs=0.1e-12))
    with pytest.raises(ValueError, match="spiral fill ratio 0.02564 of 1 turns of 5 um"):
        Spiral(1, 5.0, 2.0, 200.0)


@pytest.mark.parametrize(
    "sizes, fill",
    [((2, 8.0, 3.0, 110.0), 0.2088), ((2, 6.0, 2.5, 90.0), 0.1921)],
)
def test_design_and_layout_case_spirals_are_inside(sizes, fill):
    # design/drawn.toml and tests/cases/layout_small.toml
    assert Spiral(*sizes).fill_ratio == pytest.approx(fill, abs=1e-4)


def test_spacing_at_three_widths_is_accepted():
    assert Spiral(2, 5.0, 15.0, 200.0).spacing == 15.0


def test_spacing_just_past_three_widths_fails():
    with pytest.raises(ValueError, match="spacing 15.01 um is more than 3 times the width 5 um"):
        Spiral(2, 5.0, 15.01, 200.0)


def test_no_inner_diameter_fails():
    # 3 turns of 15 um at 5 um: 2*3*15 + 2*2*5 = 110 um of track and gaps. A
    # spiral with a small inner diameter has a fill ratio near 1, so 110.01 um
    # now fails on the fill ratio and the inner diameter's own limit is never
    # reached by a spiral that is taken.
    with pytest.raises(ValueError, match="fill ratio 0.9998 of 3 turns"):
        Spiral(3, 15.0, 5.0, 110.01)
    with pytest.raises(ValueError, match="outer diameter 110 um leaves no inner diameter"):
        Spiral(3, 15.0, 5.0, 110.0)
    with pytest.raises(ValueError, match="leaves no inner diameter"):
        Spiral(3, 15.0, 5.0, 80.0)


@pytest.mark.parametrize(
    "field, value, message",
    [
        ("turns", 0, "turns must be at least 1"),
        ("turns", -2, "turns must be at least 1"),
        ("turns", 2.5, "turns must be a whole number"),
        ("turns", "2", "turns must be a whole number"),
        ("turns", True, "turns must be a whole number"),
        ("turns", None, "turns is missing"),
        ("width", -10.0, "width must be positive"),
        ("width", 0.0, "width must be positive"),
        ("width", "10", "width must be a number"),
        ("width", math.nan, "width must be finite"),
        ("width", None, "width is missing"),
        ("spacing", -3.0, "spacing must be positive"),
        ("spacing", 0.0, "spacing must be positive"),
        ("spacing", [3.0], "spacing must be a number"),
        ("outer_diameter", -120.0, "outer diameter must be positive"),
        ("outer_diameter", math.inf, "outer diameter must be finite"),
        ("outer_diameter", "120um", "outer diameter must be a number"),
        ("outer_diameter", None, "outer diameter is missing"),
    ],
)
def test_bad_geometry(field, value, message):
    values = {"turns": 2, "width": 10.0, "spacing": 3.0, "outer_diameter": 120.0}
    values[field] = value
    with pytest.raises(ValueError, match=f"spiral {message}"):
        Spiral(**values)
