import importlib.util
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ovaltank import kit
from ovaltank.layout import cells, sizes
from ovaltank.layout.primitives import Canvas, rppd
from ovaltank.layout.straps import StrapError, check, resistor_limit, rows, worst
from ovaltank.layout.tail import LEGS, columns
from ovaltank.layout.tech import LAYERS, um
from test_kit import kit_root, specification  # noqa: F401
from test_layout import gates_by_net

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "design" / "drawn.toml"
TABLE = ROOT / "design" / "tail_currents.txt"

# the straps are drawn for 6.5 mA in all and 0.5 mA a unit (ovaltank.layout.tail)
TOTAL_MA = 6.5
UNIT_MA = 0.5


def bench():
    spec = importlib.util.spec_from_file_location("tail_bench", ROOT / "benches" / "tail" / "run.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


run = bench()


@pytest.fixture(scope="module")
def design():
    return sizes.load(DESIGN)


@pytest.fixture(scope="module")
def drawn(design, tmp_path_factory):
    """The drawn tail, read back from its GDS."""
    gds = tmp_path_factory.mktemp("tail") / "vco10g_tail.gds"
    cells.build("vco10g_tail", design).write(str(gds))
    layout = db.Layout()
    layout.read(str(gds))
    yield layout
    del layout


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def unit_currents(total, unit, fingers):
    return {"TAIL": total, "VSS": total}, unit / fingers


# straps


def test_straps_carry_the_tail(drawn, design):
    currents, gate = unit_currents(TOTAL_MA, UNIT_MA, design["tail"]["switch_fingers"])
    found = check(drawn.top_cell(), currents, gate)
    whole = {(row.net, row.layer): row for row in found if row.current == TOTAL_MA}
    assert set(whole) == {("TAIL", "Metal4"), ("VSS", "Metal2")}
    assert whole["TAIL", "Metal4"].size >= 3.25 and whole["VSS", "Metal2"].size >= 3.25
    resistors = [row for row in found if row.layer == "rppd"]
    assert len(resistors) == sum(LEGS)
    assert all(row.size == pytest.approx(2.0) and row.current == UNIT_MA for row in resistors)
    least = worst(found)
    assert (least.net, least.layer, least.current, least.allowed) == ("TAIL", "Metal2", UNIT_MA, 0.6)


def test_straps_fail_just_past_a_unit(drawn, design):
    fingers = design["tail"]["switch_fingers"]
    check(drawn.top_cell(), *unit_currents(TOTAL_MA, 0.6, fingers))
    with pytest.raises(StrapError, match="TAIL Metal2 .* 0.605 mA of 0.600 mA"):
        check(drawn.top_cell(), *unit_currents(TOTAL_MA, 0.605, fingers))


def test_straps_fail_just_past_the_whole_tail(drawn, design):
    fingers = design["tail"]["switch_fingers"]
    check(drawn.top_cell(), *unit_currents(7.0, UNIT_MA, fingers))
    with pytest.raises(StrapError) as failed:
        check(drawn.top_cell(), *unit_currents(7.05, UNIT_MA, fingers))
    assert "TAIL Metal4" in str(failed.value) and "VSS Metal2" in str(failed.value)


def test_resistors_fail_just_past_their_limit(drawn, design):
    fingers = design["tail"]["switch_fingers"]
    with pytest.raises(StrapError) as failed:
        check(drawn.top_cell(), *unit_currents(40.0, 2.39, fingers))
    assert "rppd" not in str(failed.value)
    with pytest.raises(StrapError, match=r"TAIL rppd at .*: 2\.000 um, 2\.410 mA of 2\.400 mA"):
        check(drawn.top_cell(), *unit_currents(40.0, 2.41, fingers))


def test_resistor_limit_from_the_specification(specification):  # noqa: F811
    found = re.search(r"\bIMRPPD\s+mA/\S+\s+([\d.]+)\s+11 years", specification)
    assert found and float(found.group(1)) == kit.RESISTOR_CURRENT["rppd"]
    assert resistor_limit("rppd", 0.5) == pytest.approx(0.6)
    with pytest.raises(StrapError, match="no current for a rhigh"):
        resistor_limit("rhigh", 1.0)


def test_a_resistor_other_than_rppd_fails(drawn, design):
    layout = db.Layout()
    layout.assign(drawn)
    cell = layout.top_cell()
    cell.shapes(layout.layer(*LAYERS["PolyRes"])).insert(db.Box(0, -um(5.0), um(1.0), -um(4.0)))
    with pytest.raises(StrapError, match="is no rppd"):
        rows(cell, *unit_currents(TOTAL_MA, UNIT_MA, design["tail"]["switch_fingers"]))


# drawn devices


def test_resistors_are_drawn_as_the_schematic_says(drawn, design):
    # signoff's LVS does not compare resistor bodies, so the drawn w and l are read here
    bodies = list((region(drawn, "PolyRes") & region(drawn, "SalBlock") & region(drawn, "pSD")).each())
    assert len(bodies) == sum(LEGS)
    width, length = design["tail"]["resistor_width"], design["tail"]["resistor_length"]
    assert all((body.bbox().width(), body.bbox().height()) == (width, length) for body in bodies)
    netlist = (ROOT / "netlist" / "vco10g_tail.spice").read_text()
    found = re.findall(r"(?m)^XR\S+ \S+ \S+ VSS rppd w=(\S+)u l=(\S+)u m=1 b=0$", netlist)
    assert len(found) == sum(LEGS)
    assert {(um(float(w)), um(float(l))) for w, l in found} == {(width, length)}


def test_extblock_covers_each_resistor_and_its_heads(drawn):
    # Magic writes rppd without EXTBlock; the kit's decks need it over the body and the heads
    resistors = (region(drawn, "GatPoly") - region(drawn, "Activ") + region(drawn, "PolyRes")).merged() \
        .interacting(region(drawn, "PolyRes"))
    assert resistors.count() == sum(LEGS)
    assert (resistors - region(drawn, "EXTBlock")).is_empty()
    assert (resistors.sized(um(0.18)) - region(drawn, "pSD")).is_empty()


def test_each_leg_has_its_units(drawn, design):
    gates = gates_by_net(drawn)
    fingers = design["tail"]["switch_fingers"]
    for bit, units in enumerate(LEGS):
        assert len(gates[f"TAIL{bit}"]) == units * fingers
    assert sorted(gates) == [f"TAIL{bit}" for bit in range(len(LEGS))]
    assert columns().count(3) == 8 and columns()[0] == 3 and columns()[-1] == 0


def test_rppd_refuses_sizes_under_the_rules():
    layout = db.Layout()
    canvas = Canvas(layout, layout.create_cell("r"))
    with pytest.raises(ValueError, match="Rppd.a"):
        rppd(canvas, um(0.45), um(5.0))
    with pytest.raises(ValueError, match="Rppd.e"):
        rppd(canvas, um(1.0), um(0.45))


def test_an_odd_switch_fails(design):
    odd = {key: dict(values) for key, values in design.items()}
    odd["tail"]["switch_fingers"] = 3
    with pytest.raises(ValueError, match="even number of fingers"):
        cells.build("vco10g_tail", odd)


# currents at every code


def test_table_rises_with_every_code_and_stops_at_0000():
    table = run.read_table(TABLE)
    assert set(table) == {(view, corner + trim) for view in ("schematic", "extracted")
                          for corner in ("tt", "slow_hot", "fast_cold") for trim in ("", "_trim")}
    for key, codes in table.items():
        assert run.monotonic(codes) == [], key


def test_nominal_code_against_the_plan():
    table = run.read_table(TABLE)
    for view in ("schematic", "extracted"):
        # 1010 static, under the 4.5 mA running at fast_cold less the rectified share of about a sixth
        assert table[view, "fast_cold"][0b1010][0] < 4500 / 1.17
        # the full code reaches the planned static current at slow_hot
        assert table[view, "slow_hot"][0b1111][0] >= 3400


@pytest.mark.parametrize("corner, sheet, temperature", [("tt", 260.0, 27.0), ("slow_hot", 286.0, 125.0),
                                                         ("fast_cold", 234.0, -40.0)])
def test_unit_resistance_by_hand(corner, sheet, temperature):
    # rppd model card: R = rsh l / (w + 6 nm) plus 35 ohm um / w at each head, tc1 170e-6, tc2 0.4e-6;
    # the switch adds about 5 % at every corner, so the simulated unit lies 0 to 10 % above the hand figure
    width, length = 2.0, 15.5
    heat = temperature - 27.0
    hand = (sheet * length / (width + 0.006) + 2 * 35 / width) * (1 + 170e-6 * heat + 0.4e-6 * heat ** 2)
    table = run.read_table(TABLE)
    for code in (0b0001, 0b1111):
        current, voltage, _ = table["schematic", corner][code]
        units = sum(LEGS[bit] for bit in range(4) if code >> bit & 1)
        simulated = voltage / (current * 1e-6 / units)
        assert hand < simulated < 1.10 * hand, (code, simulated, hand)


def test_good_case_reads_back():
    table = run.read_table(CASES / "tail_good.txt")
    assert list(table) == [("schematic", "tt")]
    assert table["schematic", "tt"][0b1111][0] == pytest.approx(4237.64)


@pytest.mark.parametrize("name, message", [("tail_garbled.txt", "are not numbers"),
                                           ("tail_missing_code.txt", "lacks codes 0111"),
                                           ("none.txt", "no tail current table")])
def test_bad_tables_fail(name, message):
    with pytest.raises(run.BenchError, match=message):
        run.read_table(CASES / name)


def test_a_table_without_its_first_line_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("\n".join((CASES / "tail_good.txt").read_text().splitlines()[1:]) + "\n")
    with pytest.raises(run.BenchError, match="first line"):
        run.read_table(path)


def codes(values):
    return {code: (value, 0.7, value) for code, value in enumerate(values)}


def test_monotonic_limits():
    rising = [1.0] + [100.0 * code for code in range(1, 16)]
    assert run.monotonic(codes(rising)) == []
    assert run.monotonic(codes([-1.0] + rising[1:])) == []
    assert run.monotonic(codes([1.01] + rising[1:])) == ["0000 draws 1.0100 uA, more than 1 uA"]
    assert run.monotonic(codes([-1.01] + rising[1:])) == ["0000 draws -1.0100 uA, more than 1 uA"]


@pytest.mark.parametrize("code, value, named", [(8, 700.0, "1000 draws 700.0000 uA, not more than 700.0000"),
                                                 (8, 699.0, "1000 draws 699.0000 uA"),
                                                 (1, -0.5, "0001 draws -0.5000 uA, not more than 0.0000"),
                                                 (15, 1399.0, "1111 draws 1399.0000 uA")])
def test_monotonic_catches_a_step_that_does_not_rise(code, value, named):
    values = [0.0] + [100.0 * code for code in range(1, 16)]
    values[code] = value
    faults = run.monotonic(codes(values))
    assert faults and faults[0].startswith(named)


def printed(wells=3e-12):
    return "\n".join(f"i_tail_ua_{code} = {code * 1e-4}\nv_tail_v_{code} = 0.7\ni_vdd_ua_{code} = {-code * 1e-4}\n"
                     f"i_wells_ua_{code} = {wells}" for code in range(16))


def test_printed_figures_are_read_or_refused():
    text = printed()
    values = run.figures(text, "case")
    assert values[15] == pytest.approx((1500.0, 0.7, 1500.0))
    with pytest.raises(run.BenchError, match="i_tail_ua_3 1 times|not a number"):
        run.figures(text.replace("i_tail_ua_3 = 0.0003", "i_tail_ua_3 = nan0x"), "case")
    with pytest.raises(run.BenchError, match="v_tail_v_9 0 times"):
        run.figures(text.replace("v_tail_v_9 = 0.7", ""), "case")
    with pytest.raises(run.BenchError, match="i_wells_ua_4 0 times"):
        run.figures(text.replace("i_wells_ua_4 = 3e-12", ""), "case")


@pytest.mark.parametrize("amperes", [0.99e-6, -0.99e-6])
def test_well_current_just_inside_the_limit_reads(amperes):
    assert run.figures(printed(amperes), "case")[10] == pytest.approx((1000.0, 0.7, 1000.0))


@pytest.mark.parametrize("amperes", [1.01e-6, -1.01e-6, 14e-3])
def test_well_current_past_the_limit_is_a_false_operating_point(amperes):
    with pytest.raises(run.BenchError, match="through the pair's isolated well at 0000.*false one"):
        run.figures(printed(amperes), "case")
