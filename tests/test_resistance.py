import math
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from ovaltank import resistance
from ovaltank.kit import METAL_THICKNESS, SHEET_RESISTANCE, VIA_RESISTANCE
from ovaltank.resistance import (
    LAYERS,
    Extraction,
    Terminal,
    extract_resistance,
    inductor_q,
    sheet_resistance,
    skin_depth,
    skin_factor,
)

CASES = Path(__file__).parent / "cases"
F = 10e9


# case files


def load_case(path: Path) -> dict:
    if not path.is_file():
        raise ValueError(f"case file {path} is missing")
    try:
        case = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"case file {path.name} is not TOML: {error}") from error
    for key in ("layers", "shapes", "terminals", "hand"):
        if key not in case:
            raise ValueError(f"case file {path.name} has no {key}")
    if not isinstance(case["shapes"], list) or not case["shapes"]:
        raise ValueError(f"case file {path.name} shapes must be a non-empty list")
    for shape in case["shapes"]:
        if not isinstance(shape, dict) or "layer" not in shape:
            raise ValueError(f"case file {path.name} has a shape without a layer")
        if not any(k in shape for k in ("box", "boxes", "polygon")):
            raise ValueError(f"case file {path.name} has a {shape['layer']} shape without geometry")
    if set(case["terminals"]) != {"a", "b"}:
        raise ValueError(f"case file {path.name} terminals must be a and b")
    if "squares" not in case["hand"]:
        raise ValueError(f"case file {path.name} hand has no squares")
    return case


def build(case: dict) -> tuple[kdb.Layout, kdb.Cell]:
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for shape in case["shapes"]:
        shapes = cell.shapes(layout.layer(*LAYERS[shape["layer"]]))
        for box in [shape["box"]] if "box" in shape else shape.get("boxes", []):
            shapes.insert(kdb.DBox(*box))
        if "polygon" in shape:
            shapes.insert(kdb.DPolygon([kdb.DPoint(x, y) for x, y in shape["polygon"]]))
    return layout, cell


def terminals(case: dict) -> list[Terminal]:
    made = []
    for name in ("a", "b"):
        given = dict(case["terminals"][name])
        if "box" in given:
            given["box"] = tuple(given["box"])
        if "polygon" in given:
            given["polygon"] = tuple(tuple(p) for p in given["polygon"])
        made.append(Terminal(**given))
    return made


def hand_resistance(case: dict) -> float:
    metal = sum(SHEET_RESISTANCE[layer] * n for layer, n in case["hand"]["squares"].items())
    vias = sum(VIA_RESISTANCE[layer] / n for layer, n in case["hand"].get("cuts", {}).items())
    return metal + vias


def bar(width=10.0, length=100.0, layer="TopMetal2"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bar")
    cell.shapes(layout.layer(*LAYERS[layer])).insert(kdb.DBox(0, 0, length, width))
    ends = [
        Terminal(layer=layer, box=(0.0, 0.0, 1.0, width)),
        Terminal(layer=layer, box=(length - 1.0, 0.0, length, width)),
    ]
    return layout, cell, ends


def bend(inner=10.0):
    """A 10 um TopMetal2 L of two 100 um arms; inner is the x of the upward arm's inside edge."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bend")
    corners = [(0, 0), (100, 0), (100, 10), (inner, 10), (inner, 100), (0, 100)]
    cell.shapes(layout.layer(*LAYERS["TopMetal2"])).insert(kdb.DPolygon([kdb.DPoint(x, y) for x, y in corners]))
    ends = [
        Terminal(layer="TopMetal2", box=(0.0, 99.0, inner, 100.0)),
        Terminal(layer="TopMetal2", box=(99.0, 0.0, 100.0, 10.0)),
    ]
    return layout, cell, ends


# extraction against hand counts


# The bends' own correction is left out of the hand counts of bend45 and
# octagon, and the solve reads about 0.08 squares less for each 45-degree bend.
@pytest.mark.parametrize("name", ["straight", "bent", "bend45", "octagon", "via"])
def test_case_against_hand_count(name):
    case = load_case(CASES / f"resistance_{name}.toml")
    layout, cell = build(case)
    result = extract_resistance(cell, case["layers"], terminals(case))
    assert result.resistance == pytest.approx(hand_resistance(case), rel=0.02)
    assert sum(result.shares.values()) == pytest.approx(result.resistance, rel=1e-9)


@pytest.mark.parametrize("name", ["diagonal_2um", "diagonal_5um"])
def test_diagonal_bar_against_hand_count(name):
    case = load_case(CASES / f"resistance_{name}.toml")
    layout, cell = build(case)
    result = extract_resistance(cell, case["layers"], terminals(case))
    assert result.resistance == pytest.approx(hand_resistance(case), rel=0.01)


@pytest.mark.parametrize("name, grid", [("diagonal_2um", 0.2), ("diagonal_5um", 0.25)])
def test_grid_refined_for_narrow_slanted_track(name, grid):
    # 10 cells across: 2 um needs 0.2 um, 5 um keeps the default 0.25 um
    case = load_case(CASES / f"resistance_{name}.toml")
    layout, cell = build(case)
    assert extract_resistance(cell, case["layers"], terminals(case)).grid == pytest.approx(grid)


def test_orthogonal_track_keeps_its_grid():
    layout, cell, ends = bar(width=2.0)
    assert extract_resistance(cell, ["TopMetal2"], ends).grid == pytest.approx(0.25)


def test_cells_of_a_sliver_carry_no_node():
    # On a 1.25 um grid, an inside edge 1 nm past a grid line covers a column
    # of cells by 8e-4 each. As nodes, the one in the inside corner would join
    # the two arms and read the bend 0.2 % low, though 1 nm is 0.01 % of the
    # arm's width.
    on_grid, past = (bend(inner) for inner in (10.0, 10.001))
    first, second = (extract_resistance(c, ["TopMetal2"], e, grid=1.25) for _, c, e in (on_grid, past))
    assert second.nodes == first.nodes
    assert second.resistance == pytest.approx(first.resistance, rel=1e-4)


def test_slanted_track_too_narrow_for_the_database_unit():
    # 45-degree bar 0.007 um across; 10 cells would need 0.7 nm against 1 nm
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sliver")
    cell.shapes(layout.layer(134, 0)).insert(
        kdb.DPolygon([kdb.DPoint(0, 0), kdb.DPoint(10, 10), kdb.DPoint(9.995, 10.005), kdb.DPoint(-0.005, 0.005)])
    )
    ends = [
        Terminal("TopMetal2", box=(0.0, 0.0, 1.0, 1.0)),
        Terminal("TopMetal2", box=(9.0, 9.0, 10.0, 10.0)),
    ]
    with pytest.raises(ValueError, match="TopMetal2 is 0.007 um wide across a slanted edge, which needs a grid finer"):
        extract_resistance(cell, ["TopMetal2"], ends)


@pytest.mark.parametrize(
    "name, via", [("via1", "Via1"), ("via2", "Via2"), ("via3", "Via3"), ("via4", "Via4"), ("topvia1", "TopVia1")]
)
def test_via_array_against_hand_count(name, via):
    # the cut share is the kit's resistance per cut over the hand-counted cuts
    case = load_case(CASES / f"resistance_{name}.toml")
    layout, cell = build(case)
    result = extract_resistance(cell, case["layers"], terminals(case))
    assert result.shares[via] == pytest.approx(VIA_RESISTANCE[via] / case["hand"]["cuts"][via], rel=0.005)
    assert result.resistance == pytest.approx(hand_resistance(case), rel=0.01)


def test_straight_bar_squares():
    # 98 um / 10 um = 9.8 squares of 11 mOhm = 0.1078 ohm
    layout, cell, ends = bar()
    result = extract_resistance(cell, ["TopMetal2"], ends, grid=0.125)
    assert result.resistance == pytest.approx(0.1078, rel=0.005)


def test_via_share():
    # 16 cuts of 1.1 ohm in parallel: 1.1 / 16 = 0.06875 ohm
    case = load_case(CASES / "resistance_via.toml")
    layout, cell = build(case)
    result = extract_resistance(cell, case["layers"], terminals(case))
    assert result.shares["TopVia2"] == pytest.approx(0.06875, rel=0.02)
    assert set(result.shares) == {"TopMetal1", "TopVia2", "TopMetal2"}


def test_layers_as_gds_numbers():
    layout, cell, ends = bar()
    by_name = extract_resistance(cell, ["TopMetal2"], ends)
    by_number = extract_resistance(cell, [(134, 0)], ends)
    assert by_number.resistance == pytest.approx(by_name.resistance, rel=1e-12)


def test_terminals_in_either_order():
    case = load_case(CASES / "resistance_via.toml")
    layout, cell = build(case)
    forward = extract_resistance(cell, case["layers"], terminals(case))
    backward = extract_resistance(cell, case["layers"], terminals(case)[::-1])
    assert backward.resistance == pytest.approx(forward.resistance, rel=1e-9)


def test_pin_label_terminals():
    layout, cell, ends = bar()
    pin = layout.layer(134, 2)
    text = layout.layer(134, 25)
    cell.shapes(pin).insert(kdb.DBox(0, 0, 1, 10))
    cell.shapes(pin).insert(kdb.DBox(99, 0, 100, 10))
    cell.shapes(text).insert(kdb.DText("LA", 0.5, 5.0))
    cell.shapes(text).insert(kdb.DText("LB", 99.5, 5.0))
    labelled = [Terminal(layer="TopMetal2", label="LA"), Terminal(layer="TopMetal2", label="LB")]
    by_label = extract_resistance(cell, ["TopMetal2"], labelled)
    by_box = extract_resistance(cell, ["TopMetal2"], ends)
    assert by_label.resistance == pytest.approx(by_box.resistance, rel=1e-12)


def test_other_nets_are_ignored():
    layout, cell, ends = bar()
    cell.shapes(layout.layer(134, 0)).insert(kdb.DBox(0, 20, 100, 30))
    single = bar()
    alone = extract_resistance(single[1], ["TopMetal2"], single[2])
    assert extract_resistance(cell, ["TopMetal2"], ends).resistance == pytest.approx(
        alone.resistance, rel=1e-9
    )


# sense


@pytest.mark.parametrize("narrow, wide", [(10.0, 12.0), (5.0, 15.0)])
def test_wider_trace_has_less_resistance(narrow, wide):
    layouts = [bar(width=w) for w in (narrow, wide)]
    r_narrow, r_wide = (extract_resistance(c, ["TopMetal2"], e).resistance for _, c, e in layouts)
    assert r_wide < r_narrow
    assert r_narrow / r_wide == pytest.approx(wide / narrow, rel=0.01)


def test_longer_trace_has_more_resistance():
    short, long = (bar(length=n) for n in (100.0, 150.0))
    assert extract_resistance(long[1], ["TopMetal2"], long[2]).resistance > extract_resistance(
        short[1], ["TopMetal2"], short[2]
    ).resistance


def test_topmetal1_is_more_resistive_than_topmetal2():
    top2 = bar(layer="TopMetal2")
    top1 = bar(layer="TopMetal1")
    r2 = extract_resistance(top2[1], ["TopMetal2"], top2[2]).resistance
    r1 = extract_resistance(top1[1], ["TopMetal1"], top1[2]).resistance
    # 18 / 11 mOhm per square
    assert r1 / r2 == pytest.approx(18.0 / 11.0, rel=1e-9)


# temperature and frequency


def test_hot_bar():
    # 1 + 3.8e-3 * (125 - 27) = 1.3724
    layout, cell, ends = bar()
    cold = extract_resistance(cell, ["TopMetal2"], ends)
    hot = extract_resistance(cell, ["TopMetal2"], ends, temperature=125.0)
    assert hot.resistance / cold.resistance == pytest.approx(1.3724, rel=1e-9)


def test_skin_factor_at_10ghz():
    # rho = 11e-3 ohm * 3e-6 m = 3.3e-8 ohm m
    # pi f mu0 = pi * 10e9 * 4 pi 1e-7 = 39478.4
    # delta = sqrt(3.3e-8 / 39478.4) = 9.1428e-7 m = 0.91428 um
    # two faces, t/(2 delta) = 1.64065, exp(-1.64065) = 0.193854, F = 1.64065 / (1 - 0.193854) = 2.0352
    # with the crowding of 1.39: 1 + 1.39 x 1.0352 = 2.4389
    assert skin_depth("TopMetal2", F) == pytest.approx(0.91428, rel=1e-4)
    assert skin_factor("TopMetal2", F) == pytest.approx(2.4389, rel=1e-4)


def test_thin_metal_takes_no_crowding():
    # Metal1, t 0.42 um, rho = 0.11 * 0.42e-6 = 4.62e-8 ohm m, delta = 1.08179 um
    # t/(2 delta) = 0.194121, exp(-0.194121) = 0.823559, F = 0.194121 / 0.176441 = 1.10020
    assert skin_factor("Metal1", F) == pytest.approx(1.10020, rel=1e-4)


def test_skin_factor_sense():
    assert skin_factor("TopMetal2", None) == 1.0
    assert skin_factor("TopMetal2", 1e3) == pytest.approx(1.0, abs=1e-3)
    assert skin_factor("TopMetal2", 5e9) < skin_factor("TopMetal2", 10e9)
    assert skin_factor("Metal1", F) < skin_factor("TopMetal2", F)
    # a hotter metal has a deeper skin
    assert skin_factor("TopMetal2", F, 125.0) < skin_factor("TopMetal2", F, 27.0)


def test_extraction_at_frequency():
    layout, cell, ends = bar()
    dc = extract_resistance(cell, ["TopMetal2"], ends)
    ac = extract_resistance(cell, ["TopMetal2"], ends, frequency=F)
    assert ac.resistance / dc.resistance == pytest.approx(skin_factor("TopMetal2", F), rel=1e-9)
    assert dc.resistance_at(F) == pytest.approx(ac.resistance, rel=1e-9)
    assert ac.resistance_at(None) == pytest.approx(dc.resistance, rel=1e-9)


def test_series_rescale_matches_extraction():
    case = load_case(CASES / "resistance_via.toml")
    layout, cell = build(case)
    dc = extract_resistance(cell, case["layers"], terminals(case))
    hot_ac = extract_resistance(cell, case["layers"], terminals(case), frequency=F, temperature=125.0)
    assert dc.resistance_at(F, 125.0) == pytest.approx(hot_ac.resistance, rel=0.01)


def test_skin_factor_lies_between_the_two_face_and_the_one_sided_forms():
    # two faces: 2.0352 (above); one face, t/delta = 3.2813: 3.2813 / (1 - exp(-3.2813)) = 3.4094
    half = METAL_THICKNESS["TopMetal2"] / (2.0 * skin_depth("TopMetal2", F))
    two_face = half / -math.expm1(-half)
    one_sided = 2.0 * half / -math.expm1(-2.0 * half)
    assert two_face == pytest.approx(2.0352, rel=1e-4)
    assert one_sided == pytest.approx(3.4094, rel=1e-4)
    assert two_face < skin_factor("TopMetal2", F) < one_sided


def test_inductor_q():
    # wL = 2 pi 10e9 0.6e-9 = 37.699 ohm, 37.699 / 2 = 18.850
    assert inductor_q(0.6e-9, 2.0, F) == pytest.approx(18.850, abs=1e-3)


# refused input


def test_missing_and_garbled_case_file(tmp_path):
    with pytest.raises(ValueError, match="is missing"):
        load_case(tmp_path / "resistance_none.toml")
    garbled = tmp_path / "resistance_garbled.toml"
    garbled.write_text('layers = ["TopMetal2"\n[[shapes]\nbox = 0, 0')
    with pytest.raises(ValueError, match="is not TOML"):
        load_case(garbled)
    bare = tmp_path / "resistance_bare.toml"
    bare.write_text('layers = ["TopMetal2"]\n[[shapes]]\nlayer = "TopMetal2"\n')
    with pytest.raises(ValueError, match="has no terminals"):
        load_case(bare)
    shapeless = tmp_path / "resistance_shapeless.toml"
    shapeless.write_text(
        'layers = ["TopMetal2"]\nhand = { squares = { TopMetal2 = 1.0 } }\n'
        '[[shapes]]\nlayer = "TopMetal2"\n[terminals.a]\n[terminals.b]\n'
    )
    with pytest.raises(ValueError, match="TopMetal2 shape without geometry"):
        load_case(shapeless)


def test_missing_terminals():
    layout, cell, ends = bar()
    with pytest.raises(ValueError, match="terminals are missing"):
        extract_resistance(cell, ["TopMetal2"], None)
    with pytest.raises(ValueError, match="two terminals are needed, got 1"):
        extract_resistance(cell, ["TopMetal2"], ends[:1])
    with pytest.raises(ValueError, match="terminal b is missing"):
        extract_resistance(cell, ["TopMetal2"], [ends[0], None])


def test_terminal_off_the_conductor():
    layout, cell, ends = bar()
    away = Terminal(layer="TopMetal2", box=(200.0, 0.0, 201.0, 10.0))
    with pytest.raises(ValueError, match="terminal b is not on the TopMetal2 conductor"):
        extract_resistance(cell, ["TopMetal2"], [ends[0], away])


def test_terminal_on_another_layer():
    layout, cell, ends = bar()
    lower = Terminal(layer="TopMetal1", box=(99.0, 0.0, 100.0, 10.0))
    with pytest.raises(ValueError, match="terminal b is on TopMetal1, which is not among the layers"):
        extract_resistance(cell, ["TopMetal2"], [ends[0], lower])


def test_overlapping_terminals():
    layout, cell, ends = bar()
    near = Terminal(layer="TopMetal2", box=(0.5, 0.0, 2.0, 10.0))
    with pytest.raises(ValueError, match="overlap"):
        extract_resistance(cell, ["TopMetal2"], [ends[0], near])


def test_terminals_not_connected():
    layout, cell, ends = bar(length=100.0)
    cell.shapes(layout.layer(134, 0)).insert(kdb.DBox(150, 0, 250, 10))
    far = Terminal(layer="TopMetal2", box=(249.0, 0.0, 250.0, 10.0))
    with pytest.raises(ValueError, match="not connected"):
        extract_resistance(cell, ["TopMetal2"], [ends[0], far])


def test_layer_absent():
    layout, cell, ends = bar()
    with pytest.raises(ValueError, match=r"TopMetal1 \(126/0\) is absent from the layout"):
        extract_resistance(cell, ["TopMetal1", "TopVia2", "TopMetal2"], ends)
    layout.layer(126, 0)
    with pytest.raises(ValueError, match=r"TopMetal1 \(126/0\) has no shapes in cell bar"):
        extract_resistance(cell, ["TopMetal1", "TopVia2", "TopMetal2"], ends)


def test_via_without_its_metals():
    case = load_case(CASES / "resistance_via.toml")
    layout, cell = build(case)
    with pytest.raises(ValueError, match="TopVia2 joins TopMetal1 and TopMetal2; TopMetal1 is not"):
        extract_resistance(cell, ["TopVia2", "TopMetal2"], terminals(case))


def test_via_left_out_opens_the_path():
    case = load_case(CASES / "resistance_via.toml")
    layout, cell = build(case)
    with pytest.raises(ValueError, match="not connected"):
        extract_resistance(cell, ["TopMetal1", "TopMetal2"], terminals(case))


@pytest.mark.parametrize(
    "layers, message",
    [
        ([], "layers are missing"),
        (["Poly"], "'Poly' is not a conductor layer"),
        ([(134, 1)], "134/1 is not a conductor layer"),
        ([134], "must be a kit layer name"),
        (["TopMetal2", "TopMetal2"], "TopMetal2 is given twice"),
        (["TopVia2"], "layers name no metal"),
    ],
)
def test_bad_layers(layers, message):
    layout, cell, ends = bar()
    with pytest.raises(ValueError, match=message):
        extract_resistance(cell, layers, ends)


@pytest.mark.parametrize(
    "terminal, message",
    [
        (Terminal(box=(99, 0, 100, 10)), "terminal b layer is missing"),
        (Terminal(layer="TopVia2", box=(99, 0, 100, 10)), "is a via"),
        (Terminal(layer="TopMetal2"), "takes one of box, boxes, polygon or label"),
        (Terminal(layer="TopMetal2", box=(99, 0, 100, 10), label="LB"), "takes one of"),
        (Terminal(layer="TopMetal2", box=(100, 0, 99, 10)), "has no area"),
        (Terminal(layer="TopMetal2", box=(99, 0, 100)), "must be"),
        (Terminal(layer="TopMetal2", box=(99, 0, "x", 10)), "must be a number"),
        (Terminal(layer="TopMetal2", boxes=()), "boxes must be a list"),
        (Terminal(layer="TopMetal2", boxes=((99, 0, 100, 10), (98, 0, 97, 10))), "has no area"),
        (Terminal(layer="TopMetal2", boxes=((99, 0, 100, 10),), box=(99, 0, 100, 10)), "takes one of"),
        (Terminal(layer="TopMetal2", polygon=((99, 0), (100, 0))), "at least 3 points"),
        (Terminal(layer="TopMetal2", polygon=((99, 0), (100, 0), (101, 0))), "has no area"),
        (Terminal(layer="TopMetal2", label="LB"), "label 'LB' is not on TopMetal2"),
        (Terminal(layer="TopMetal2", label=""), "non-empty string"),
        ("LB", "must be a Terminal"),
    ],
)
def test_bad_terminal(terminal, message):
    layout, cell, ends = bar()
    with pytest.raises(ValueError, match=message):
        extract_resistance(cell, ["TopMetal2"], [ends[0], terminal])


def test_boxes_are_one_terminal():
    """Both ends of a bar held together, solved from its middle, give the two halves in parallel."""
    layout, cell, ends = bar()
    middle = Terminal(layer="TopMetal2", box=(49.5, 0.0, 50.5, 10.0))
    half = extract_resistance(cell, ["TopMetal2"], [middle, ends[1]]).resistance
    both = Terminal(layer="TopMetal2", boxes=(ends[0].box, ends[1].box))
    assert extract_resistance(cell, ["TopMetal2"], [middle, both]).resistance == pytest.approx(half / 2, rel=1e-3)


def test_label_without_pin_shape():
    layout, cell, ends = bar()
    cell.shapes(layout.layer(134, 25)).insert(kdb.DText("LB", 99.5, 5.0))
    with pytest.raises(ValueError, match=r"label 'LB' has no pin shape \(134/2\)"):
        extract_resistance(cell, ["TopMetal2"], [ends[0], Terminal(layer="TopMetal2", label="LB")])


def test_label_twice():
    layout, cell, ends = bar()
    text = layout.layer(134, 25)
    cell.shapes(text).insert(kdb.DText("LB", 99.5, 5.0))
    cell.shapes(text).insert(kdb.DText("LB", 50.0, 5.0))
    with pytest.raises(ValueError, match="appears 2 times"):
        extract_resistance(cell, ["TopMetal2"], [ends[0], Terminal(layer="TopMetal2", label="LB")])


def test_terminal_finer_than_grid():
    layout, cell, ends = bar()
    thin = Terminal(layer="TopMetal2", box=(99.9, 0.0, 100.0, 10.0))
    with pytest.raises(ValueError, match="covers no grid cell"):
        extract_resistance(cell, ["TopMetal2"], [ends[0], thin], grid=0.5)


@pytest.mark.parametrize(
    "arguments, message",
    [
        ({"frequency": 0.0}, "frequency must be positive"),
        ({"frequency": "10G"}, "frequency must be a number"),
        ({"temperature": -300.0}, "temperature -300 C is outside -40 to 125 C"),
        ({"temperature": None}, "temperature is missing"),
        ({"grid": 0.0}, "grid must be positive"),
        ({"grid": float("nan")}, "grid must be finite"),
    ],
)
def test_bad_extraction_arguments(arguments, message):
    layout, cell, ends = bar()
    with pytest.raises(ValueError, match=message):
        extract_resistance(cell, ["TopMetal2"], ends, **arguments)


def small_bar():
    # 0.4 um x 0.2 um, terminals 0.05 um deep
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("small")
    cell.shapes(layout.layer(134, 0)).insert(kdb.DBox(0, 0, 0.4, 0.2))
    ends = [Terminal("TopMetal2", box=(0.0, 0.0, 0.05, 0.2)), Terminal("TopMetal2", box=(0.35, 0.0, 0.4, 0.2))]
    return layout, cell, ends


def test_grid_of_one_database_unit():
    # 0.3 um / 0.2 um = 1.5 squares of 11 mOhm = 0.0165 ohm
    layout, cell, ends = small_bar()
    result = extract_resistance(cell, ["TopMetal2"], ends, grid=0.001)
    assert result.grid == pytest.approx(0.001)
    assert result.resistance == pytest.approx(0.0165, rel=1e-3)


@pytest.mark.parametrize("grid", [0.0009, 0.0004, 1e-9])
def test_grid_below_one_database_unit(grid):
    layout, cell, ends = small_bar()
    with pytest.raises(ValueError, match=f"grid {grid:g} um is finer than the layout's database unit of 0.001 um"):
        extract_resistance(cell, ["TopMetal2"], ends, grid=grid)


def test_cell_count_limit(monkeypatch):
    # 100 um x 10 um at 0.25 um, one empty cell on every side and one more above and right:
    # (10 / 0.25 + 1 + 2) rows x (100 / 0.25 + 1 + 2) columns = 43 x 403 = 17329 cells
    layout, cell, ends = bar()
    monkeypatch.setattr(resistance, "MAX_CELLS", 17329)
    assert extract_resistance(cell, ["TopMetal2"], ends).resistance > 0.0
    monkeypatch.setattr(resistance, "MAX_CELLS", 17328)
    with pytest.raises(ValueError, match="lays 43 x 403 cells over the conductor, more than the 17328"):
        extract_resistance(cell, ["TopMetal2"], ends)


def test_node_count_limit(monkeypatch):
    # the bar covers 10 / 0.25 = 40 rows of 100 / 0.25 = 400 cells, 16000 nodes
    layout, cell, ends = bar()
    monkeypatch.setattr(resistance, "MAX_NODES", 16000)
    assert extract_resistance(cell, ["TopMetal2"], ends).nodes == 16000
    monkeypatch.setattr(resistance, "MAX_NODES", 15999)
    with pytest.raises(ValueError, match="puts 16000 nodes on the conductor, more than the 15999"):
        extract_resistance(cell, ["TopMetal2"], ends)


def test_fine_grid_over_a_large_conductor_is_refused():
    # 1 nm over a 100 um bar would be 1e10 cells
    layout, cell, ends = bar()
    with pytest.raises(ValueError, match="more than the 4000000 the solve takes"):
        extract_resistance(cell, ["TopMetal2"], ends, grid=0.001)


def measured_calls():
    layout, cell, ends = bar()
    extraction = extract_resistance(cell, ["TopMetal2"], ends)
    return {
        "sheet_resistance": lambda t: sheet_resistance("TopMetal2", t),
        "skin_depth": lambda t: skin_depth("TopMetal2", F, t),
        "skin_factor": lambda t: skin_factor("TopMetal2", F, t),
        "skin_factor at DC": lambda t: skin_factor("TopMetal2", None, t),
        "resistance_at": lambda t: extraction.resistance_at(F, t),
        # the lambda holds the layout, without which the cell is gone
        "extract_resistance": lambda t, kept=layout: extract_resistance(cell, ["TopMetal2"], ends, temperature=t),
    }


@pytest.mark.parametrize("temperature", [-40.0, 125.0])
def test_temperature_at_the_ends_of_the_measured_range(temperature):
    for name, call in measured_calls().items():
        assert call(temperature) is not None, name


@pytest.mark.parametrize("temperature", [-40.001, 125.001, -250.0])
def test_temperature_past_the_measured_range(temperature):
    for name, call in measured_calls().items():
        with pytest.raises(ValueError, match=f"temperature {temperature:g} C is outside -40 to 125 C"):
            call(temperature)


def test_extraction_made_outside_the_range():
    # an Extraction built by hand at -250 C cannot be rescaled
    made = Extraction(0.1, {"TopMetal2": 0.1}, None, -250.0, 0.25)
    with pytest.raises(ValueError, match="temperature -250 C is outside"):
        made.resistance_at(F, 27.0)


def test_not_a_cell():
    with pytest.raises(ValueError, match="cell must be a klayout.db.Cell"):
        extract_resistance("bar", ["TopMetal2"], bar()[2])


@pytest.mark.parametrize(
    "call, message",
    [
        (lambda: skin_factor("Poly", F), "'Poly' is not a metal"),
        (lambda: skin_factor("TopMetal2", -1.0), "frequency must be positive"),
        (lambda: skin_depth("TopVia2", F), "'TopVia2' is not a metal"),
        (lambda: sheet_resistance("TopMetal2", "hot"), "temperature must be a number"),
        (lambda: inductor_q(0.6e-9, 0.0, F), "resistance must be positive"),
        (lambda: inductor_q(None, 1.0, F), "inductance is missing"),
        (lambda: inductor_q(0.6e-9, 1.0, math.inf), "frequency must be finite"),
        (lambda: Extraction(1.0, {}, None, 27.0, 0.25).resistance_at(-1.0), "frequency"),
    ],
)
def test_bad_function_input(call, message):
    with pytest.raises(ValueError, match=message):
        call()


def test_shapes_in_a_child_cell():
    layout, child, ends = bar()
    top = layout.create_cell("top")
    top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(kdb.DVector(500.0, 200.0))))
    moved = [
        Terminal(layer="TopMetal2", box=(500.0, 200.0, 501.0, 210.0)),
        Terminal(layer="TopMetal2", box=(599.0, 200.0, 600.0, 210.0)),
    ]
    flat = extract_resistance(child, ["TopMetal2"], ends)
    assert extract_resistance(top, ["TopMetal2"], moved).resistance == pytest.approx(
        flat.resistance, rel=1e-9
    )


def test_layers_missing():
    layout, cell, ends = bar()
    with pytest.raises(ValueError, match="layers are missing"):
        extract_resistance(cell, None, ends)
