import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ovaltank import characterise, schematic
from ovaltank.kit import SHEET_RESISTANCE, VIA_RESISTANCE
from ovaltank.layout import cells, coarse, sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "drawn.toml"


def bench():
    spec = importlib.util.spec_from_file_location("coarse_bench", ROOT / "benches" / "coarse" / "run.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


run = bench()


@pytest.fixture(scope="module")
def unit_sizes():
    return sizes.load(DESIGN)["coarse_unit"]


@pytest.fixture(scope="module")
def drawn(unit_sizes):
    return cells.build("vco10g_coarse", sizes.load(DESIGN))


def labels(layout):
    found = {}
    cell = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(shape.text.trans.disp)
    return found


def test_bits_are_placed_largest_first():
    assert coarse.placement() == [3] * 8 + [2] * 4 + [1] * 2 + [0]


def test_ports_of_the_drawn_bank(drawn):
    found = labels(drawn)
    assert sorted(found) == sorted(["P", "N", "VDD", "VSS", "COARSE3", "COARSE2", "COARSE1", "COARSE0"])
    assert all(len(spots) == 1 for spots in found.values())
    # the COARSE lines run from the pair's side outward, largest bit first
    xs = [found[f"COARSE{bit}"][0].x for bit in (3, 2, 1, 0)]
    assert xs == sorted(xs)
    width = drawn.top_cell().bbox().right
    assert found["P"][0].x < 0.05 * width and found["N"][0].x < 0.05 * width


def test_one_cell_with_fifteen_units_drawn_flat(drawn):
    assert [cell.name for cell in drawn.each_cell()] == ["vco10g_coarse"]
    mim = db.Region(drawn.top_cell().begin_shapes_rec(drawn.layer(36, 0))).merged()
    assert mim.count() == 30


def test_netlist_repeats_the_unit_and_holds_its_subcircuit():
    text = schematic.views(str(DESIGN), ["vco10g_coarse"])["vco10g_coarse"][1]
    lines = text.splitlines()
    assert lines[1].split() == [".subckt", "vco10g_coarse", "P", "N", "COARSE3", "COARSE2", "COARSE1", "COARSE0",
                                "VDD", "VSS"]
    units = [line.split() for line in lines if line.startswith("XB")]
    for bit in range(4):
        mine = [words for words in units if words[3] == f"COARSE{bit}"]
        assert len(mine) == 2 ** bit
        assert all(words[1:3] == ["P", "N"] and words[4:] == ["VDD", "VSS", "vco10g_coarse_unit"] for words in mine)
    assert not any("m=" in " ".join(words) for words in units)
    assert ".subckt vco10g_coarse_unit P N B VDD VSS" in lines
    assert not any("sym_path" in line or "IS MISSING" in line for line in lines)


def test_feed_resistance_rises_away_from_the_pair(drawn, unit_sizes):
    rows = coarse.feed_resistances(drawn.top_cell(), unit_sizes)
    print()
    print(coarse.feed_table(rows, "the bank drawn in memory"), end="")
    assert [bit for bit, *_ in rows] == [3, 2, 1, 0]
    totals = [p + n for _, _, p, n in rows]
    assert totals == sorted(totals)


def test_lsb_feed_against_a_hand_count(drawn, unit_sizes):
    """The P bar from the pin's end to the LSB's via landing, its two TopVia2 cuts and the short riser."""
    rows = coarse.feed_resistances(drawn.top_cell(), unit_sizes)
    solved = rows[-1][2]
    unit = coarse.coarse_unit(unit_sizes)
    width = unit.top_cell().bbox().width() / 1000
    feed = coarse.unit_pins(unit)["P"][1]
    centre = 14 * width + (feed.left + feed.right) / 2000
    bar = coarse.BAR_WIDTH / 1000
    squares = (centre - coarse.PIN_LENGTH / 1000) / bar
    riser = coarse.BAR_CLEARANCE / 1000 / (feed.width() / 1000)
    hand = squares * SHEET_RESISTANCE["TopMetal2"] + VIA_RESISTANCE["TopVia2"] / 2 + riser * SHEET_RESISTANCE["TopMetal1"]
    assert hand == pytest.approx(1.43, abs=0.01)
    assert solved == pytest.approx(hand, rel=0.03)


def test_each_coarse_bit_doubles_the_one_below():
    """Extracted bank at tt, from the committed table that make coarse-ac writes."""
    table = run.read_table(run.TABLE)
    added = run.steps(table["extracted"])
    ratios, missed = run.doubling(added)
    print()
    for bit, value in enumerate(added):
        print(f"COARSE{bit} adds {value:.3f} fF" + (f", {ratios[bit - 1]:.3f} times COARSE{bit - 1}" if bit else ""))
    assert missed == []
    assert all(abs(ratio / 2 - 1) <= 0.10 for ratio in ratios)


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_bank_steps_match_the_unit_table(view):
    """Each bit adds 2**bit times the unit's on less off capacitance of design/unit_cells.csv."""
    rows = characterise.read_table(ROOT / "design" / "unit_cells.csv")
    on = characterise.lookup(rows, "vco10g_coarse_unit", view, "tt", "on", 8.5)["c_diff_ff"]
    off = characterise.lookup(rows, "vco10g_coarse_unit", view, "tt", "off", 8.5)["c_diff_ff"]
    added = run.steps(run.read_table(run.TABLE)[view])
    for bit, value in enumerate(added):
        assert value == pytest.approx(2 ** bit * (on - off), rel=0.05)


@pytest.mark.parametrize("case, missed", [
    ("good", []),
    ("high_top_inside", []),
    ("high_top", [3]),
    ("low_top", [3]),
    ("low_bottom_inside", []),
    ("low_bottom", [1]),
    ("high_bottom", [1]),
])
def test_doubling_limit(case, missed):
    table = run.read_table(CASES / f"coarse_ac_{case}.txt")
    assert run.doubling(run.steps(table["extracted"]))[1] == missed


@pytest.mark.parametrize("case, message", [
    ("garbled", "'1b4.000' is not a number"),
    ("missing_code", "no figure for b2"),
    ("second_row", "a second row for extracted b0"),
    ("negative", "COARSE0 adds -1 fF, not a positive capacitance"),
    ("no_header", "no rows under a view, code header"),
    ("short_row", "expected view, code, C and Q"),
])
def test_bad_table_fails(case, message):
    with pytest.raises(run.BenchError, match=message):
        run.doubling(run.steps(run.read_table(CASES / f"coarse_ac_{case}.txt")["extracted"]))


def test_missing_table_fails(tmp_path):
    with pytest.raises(run.BenchError, match="no table at"):
        run.read_table(tmp_path / "none.txt")


def test_missing_figure_fails():
    with pytest.raises(run.BenchError, match="printed no q_clear"):
        run.figures("c_clear_ff = 100\n")
    with pytest.raises(run.BenchError, match="not a finite number"):
        run.figures("c_clear_ff = nan\n")
