import importlib.util
import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ovaltank import characterise, schematic
from ovaltank.kit import CORNER_FACTORS, SHEET_RESISTANCE, VIA_RESISTANCE
from ovaltank.layout import cells, coarse, sizes, straps
from tests.test_coarse_unit import cmim_constants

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
    slots = coarse.placement()
    assert [bit for bit, _, _ in slots] == [3] * 8 + [2] * 4 + [1] * 2 + [0]
    assert len({(row, column) for _, row, column in slots}) == 15
    # no unit of a bit lies further from the feed than a unit of a smaller bit
    for larger, smaller in zip(coarse.BITS, coarse.BITS[1:]):
        assert max(column for bit, _, column in slots if bit == larger) <= min(
            column for bit, _, column in slots if bit == smaller)


def test_ports_of_the_drawn_bank(drawn):
    found = labels(drawn)
    assert sorted(found) == sorted(["P", "N", "VDD", "VSS", "COARSE3", "COARSE2", "COARSE1", "COARSE0"])
    assert all(len(spots) == 1 for spots in found.values())
    # P and N enter at the left end of the channel between the two rows
    box = drawn.top_cell().bbox()
    plan = coarse.floorplan(coarse.coarse_unit(sizes.load(DESIGN)["coarse_unit"]))
    for name in ("P", "N"):
        spot = found[name][0]
        assert spot.x < 0.05 * box.width()
        assert plan.height < spot.y < plan.channel_top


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


@pytest.fixture(scope="module")
def feeds():
    """The feed rows of each bank, drawn in memory."""
    design = sizes.load(DESIGN)
    found = {}
    for name, section in coarse.BANKS.items():
        layout = cells.build(name, design)
        found[name] = coarse.feed_resistances(layout.top_cell(), design[section])
    return found


@pytest.mark.parametrize("name", sorted(coarse.BANKS))
def test_feed_resistance_rises_away_from_the_feed(feeds, name):
    rows = feeds[name]
    print()
    print(coarse.feed_table({name: rows}, "the bank drawn in memory"), end="")
    assert [bit for bit, *_ in rows] == [3, 2, 1, 0]
    totals = [p + n for _, _, p, n in rows]
    assert totals == sorted(totals)
    assert totals[0] < totals[-1]


@pytest.mark.parametrize("name", sorted(coarse.BANKS))
def test_each_bit_has_the_feed_of_the_committed_table(feeds, name):
    """doc/coarse_feeds.txt, which make coarse-feeds writes, holds each bit's feed of the banks as drawn."""
    committed = coarse.read_feed_table(ROOT / "doc" / "coarse_feeds.txt")[name]
    assert [(bit, units) for bit, units, _, _ in committed] == [(bit, units) for bit, units, _, _ in feeds[name]]
    for (bit, _, p, n), (_, _, drawn_p, drawn_n) in zip(committed, feeds[name]):
        assert drawn_p == pytest.approx(p, abs=1e-4), f"COARSE{bit} P"
        assert drawn_n == pytest.approx(n, abs=1e-4), f"COARSE{bit} N"


def test_lsb_feed_against_a_hand_count(feeds, unit_sizes):
    """The P bar from the pin's end to the LSB's via landing, its TopVia2 cuts and the short riser."""
    solved = feeds["vco10g_coarse"][-1][2]
    unit = coarse.coarse_unit(unit_sizes)
    plan = coarse.floorplan(unit)
    (bit, row, column), = [slot for slot in coarse.placement() if slot[0] == 0]
    assert row == 0
    feed = coarse.unit_pins(unit)["P"][1].transformed(plan.trans(row, column))
    bar = coarse.BAR_WIDTH / 1000
    squares = ((feed.left + feed.right) / 2000 - coarse.PIN_LENGTH / 1000) / bar
    # the landing is as tall as the bar and 2 um wider than the feed, and holds two rows of two cuts
    cuts = 4
    riser = coarse.BAR_CLEARANCE / 1000 / (feed.width() / 1000)
    hand = squares * SHEET_RESISTANCE["TopMetal2"] + VIA_RESISTANCE["TopVia2"] / cuts \
        + riser * SHEET_RESISTANCE["TopMetal1"]
    assert hand == pytest.approx(0.64, abs=0.01)
    assert solved == pytest.approx(hand, rel=0.03)


@pytest.mark.parametrize("case, message", [
    ("coarse_feeds_garbled.txt", "not a row of cell, bit, units and three resistances"),
    ("coarse_feeds_sum.txt", "R_diff 1.0000 is not R_P \\+ R_N"),
    ("coarse_feeds_no_header.txt", "no rows under a cell, bit header"),
])
def test_bad_feed_table_fails(case, message):
    with pytest.raises(ValueError, match=message):
        coarse.read_feed_table(CASES / case)


def unit_current(unit_sizes):
    """RMS tank current in mA that each unit is drawn for.

    It is the current of an on unit at the span's highest frequency in the unit-cell table, 11.7 GHz, with the
    sizing's largest differential peak of 1.52 V across it (design/sizing.toml, [voltage] max_v). The on
    capacitance is half of one MIM at cap_wcs, the largest, with 10 % for the unit's wiring, against 2.5 % in the
    extracted unit at slow_hot. Every unit on at the highest frequency is no band's state, so this bounds the
    current of each.
    """
    area, perimeter = cmim_constants()
    width, length = unit_sizes["mim_width"] / 1000, unit_sizes["mim_length"] / 1000
    mim = CORNER_FACTORS["wcs"].mim * area * width * length + perimeter * 2 * (width + length)
    on = 1.1 * mim / 2
    return 2 * math.pi * 11.7e9 * on * 1.52 / math.sqrt(2) * 1e3


@pytest.mark.parametrize("name", sorted(coarse.BANKS))
def test_bars_and_feeds_carry_the_tank_current(tmp_path, name):
    """Every unit on: the bars carry the whole bank's current, and each feed and its cuts that of its units."""
    design = sizes.load(DESIGN)
    unit_sizes = design[coarse.BANKS[name]]
    gds = tmp_path / f"{name}.gds"
    cells.build(name, design).write(str(gds))
    layout = db.Layout()
    layout.read(str(gds))
    unit = coarse.coarse_unit(unit_sizes)
    plan = coarse.floorplan(unit)
    pins = coarse.unit_pins(unit)
    current = unit_current(unit_sizes)
    sinks = [("TopMetal1", pins[side][1].transformed(plan.trans(row, column)), current)
             for _, row, column in coarse.placement() for side in ("P", "N")]
    total = 15 * current
    found = straps.check(layout.top_cell(), {"P": total, "N": total}, current, sinks)
    bars = [row for row in found if row.layer == "TopMetal2"]
    assert sorted(row.net for row in bars) == ["N", "P"]
    assert all(row.current == pytest.approx(total) and row.size == coarse.BAR_WIDTH / 1000 for row in bars)
    assert {row.layer for row in found} == {"TopMetal2", "TopVia2", "TopMetal1"}
    assert sum(row.current for row in found if row.layer == "TopMetal1") == pytest.approx(2 * total)
    print(f"\n{name}: {current:.3f} mA a unit, least margin {straps.worst(found)}")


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
