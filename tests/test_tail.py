import importlib.util
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ovaltank import kit
from ovaltank.layout import cells, sizes, tail
from ovaltank.layout.primitives import Canvas, rppd
from ovaltank.layout.straps import StrapError, check, line_width, resistor_limit, rows, worst
from ovaltank.layout.tail import LEGS, columns
from ovaltank.layout.tech import DBU, LAYERS, um
from ovaltank.tail import CODES
from test_kit import kit_root, specification  # noqa: F401
from test_layout import gates_by_net

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "design" / "drawn.toml"
TABLE = ROOT / "design" / "tail_currents.txt"

# the first tail's straps hold 6.5 mA in all and 0.5 mA a unit
TOTAL_MA = 6.5
UNIT_MA = 0.5
# each drawn tail and the section of its sizes
TAILS = {"vco10g_tail": "tail", "vco10g_tail_second": "second.tail"}
TRIM_CORNERS = ("tt_trim", "slow_hot_trim", "fast_cold_trim")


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


def read_back(design, name, folder):
    gds = folder / f"{name}.gds"
    cells.build(name, design).write(str(gds))
    layout = db.Layout()
    layout.read(str(gds))
    return layout


@pytest.fixture(scope="module")
def drawn(design, tmp_path_factory):
    """The drawn first tail, read back from its GDS."""
    layout = read_back(design, "vco10g_tail", tmp_path_factory.mktemp("tail"))
    yield layout
    del layout


@pytest.fixture(scope="module")
def both(design, drawn, tmp_path_factory):
    """{name: (sizes, layout)} of each drawn tail, read back from its GDS."""
    folder = tmp_path_factory.mktemp("tail")
    found = {name: (design[section], drawn if name == "vco10g_tail" else read_back(design, name, folder))
             for name, section in TAILS.items()}
    yield found
    del found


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


@pytest.mark.parametrize("name", TAILS)
def test_straps_carry_each_tail_at_its_design_currents(both, name):
    sized, layout = both[name]
    unit, whole = tail.design_currents(sized)
    found = check(layout.top_cell(), {"TAIL": whole, "VSS": whole}, unit / sized["switch_fingers"])
    straps = {(row.net, row.layer): row for row in found if row.current == whole}
    assert set(straps) == {("TAIL", "Metal4"), ("VSS", "Metal2")}
    assert all(row.size >= line_width(row.layer, whole) for row in straps.values())
    resistors = [row for row in found if row.layer == "rppd"]
    assert len(resistors) == sum(LEGS)
    assert all(row.size == pytest.approx(sized["resistor_width"] * DBU) and row.current == pytest.approx(unit)
               and row.allowed >= unit for row in resistors)
    # every unit's straps carry the unit's whole current
    assert min(row.current for row in found if row.net == "TAIL" and row.layer in ("Metal2", "Metal3")) \
        == pytest.approx(unit)


@pytest.mark.parametrize("name, unit, whole, strap, riser, least", [
    ("vco10g_tail", 0.5425, 6.510, 3.50, 0.26, 0.60),
    ("vco10g_tail_second", 0.8739, 10.487, 5.25, 0.44, 0.88)])
def test_design_currents_and_widths_by_hand(both, name, unit, whole, strap, riser, least):
    # the rppd at 234 ohm per square and -40 C, 35 ohm um at each head, under 0.85 V a unit and 0.68 V for all
    # fifteen, with a sixth more for the running core
    sized, layout = both[name]
    width, length = sized["resistor_width"] * DBU, sized["resistor_length"] * DBU
    heat = -40.0 - 27.0
    hand = 234 * length / (width + 0.006) * (1 + 170e-6 * heat + 0.4e-6 * heat ** 2) \
        + 2 * 35 / width * (1 - 950e-6 * heat)
    assert tail.least_resistance(sized) == pytest.approx(hand)
    assert 1e3 * 0.85 / hand * 7 / 6 == pytest.approx(unit, abs=5e-4)
    assert 15 * 1e3 * 0.68 / hand * 7 / 6 == pytest.approx(whole, abs=5e-4)
    assert tail.design_currents(sized) == pytest.approx((unit, whole), abs=5e-4)
    found = rows(layout.top_cell(), {"TAIL": whole, "VSS": whole}, unit / sized["switch_fingers"])
    assert {row.size for row in found if row.current == pytest.approx(whole)} == {strap}
    least_row = worst(found)
    assert (least_row.net, least_row.layer, least_row.size, least_row.allowed) == ("TAIL", "Metal2", riser, least)


@pytest.mark.parametrize("name", TAILS)
def test_each_tail_fails_just_past_its_unit(both, name):
    sized, layout = both[name]
    unit, whole = tail.design_currents(sized)
    allowed = worst(rows(layout.top_cell(), {"TAIL": whole, "VSS": whole}, unit / sized["switch_fingers"])).allowed
    check(layout.top_cell(), {"TAIL": whole, "VSS": whole}, allowed / sized["switch_fingers"])
    with pytest.raises(StrapError, match=rf"TAIL Metal2 .* {allowed + 0.005:.3f} mA of {allowed:.3f} mA"):
        check(layout.top_cell(), {"TAIL": whole, "VSS": whole}, (allowed + 0.005) / sized["switch_fingers"])


@pytest.mark.parametrize("name", TAILS)
def test_each_tail_fails_just_past_its_whole_current(both, name):
    sized, layout = both[name]
    unit, _ = tail.design_currents(sized)
    found = rows(layout.top_cell(), {"TAIL": 1.0, "VSS": 1.0}, unit / sized["switch_fingers"])
    allowed = min(row.allowed for row in found if row.layer == "Metal4" and row.net == "TAIL")
    check(layout.top_cell(), {"TAIL": allowed, "VSS": allowed}, unit / sized["switch_fingers"])
    with pytest.raises(StrapError) as failed:
        check(layout.top_cell(), {"TAIL": allowed + 0.05, "VSS": allowed + 0.05}, unit / sized["switch_fingers"])
    assert "TAIL Metal4" in str(failed.value) and "VSS Metal2" in str(failed.value)


def test_a_resistor_too_narrow_for_its_current_is_refused(design):
    # 2 um of a 0.5 um rppd draws about 0.93 mA at 0.85 V, past the 0.6 mA that IMRPPD allows it
    narrow = {key: dict(values) for key, values in design.items()}
    narrow["tail"].update(resistor_width=um(0.5), resistor_length=um(2.0))
    with pytest.raises(ValueError, match=r"an rppd 0.5 um wide carries less than the unit's 0.9\d\d mA"):
        cells.build("vco10g_tail", narrow)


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


@pytest.mark.parametrize("name", TAILS)
def test_resistors_are_drawn_as_the_schematic_says(both, name):
    # signoff's LVS does not compare resistor bodies, so the drawn w and l are read here
    sized, drawn = both[name]
    bodies = list((region(drawn, "PolyRes") & region(drawn, "SalBlock") & region(drawn, "pSD")).each())
    assert len(bodies) == sum(LEGS)
    width, length = sized["resistor_width"], sized["resistor_length"]
    assert all((body.bbox().width(), body.bbox().height()) == (width, length) for body in bodies)
    netlist = (ROOT / "netlist" / f"{name}.spice").read_text()
    found = re.findall(r"(?m)^XR\S+ \S+ \S+ VSS rppd w=(\S+)u l=(\S+)u m=1 b=0$", netlist)
    assert len(found) == sum(LEGS)
    assert {(um(float(w)), um(float(l))) for w, l in found} == {(width, length)}


@pytest.mark.parametrize("name", TAILS)
def test_extblock_covers_each_resistor_and_its_heads(both, name):
    # Magic writes rppd without EXTBlock; the kit's decks need it over the body and the heads
    _, drawn = both[name]
    resistors = (region(drawn, "GatPoly") - region(drawn, "Activ") + region(drawn, "PolyRes")).merged() \
        .interacting(region(drawn, "PolyRes"))
    assert resistors.count() == sum(LEGS)
    assert (resistors - region(drawn, "EXTBlock")).is_empty()
    assert (resistors.sized(um(0.18)) - region(drawn, "pSD")).is_empty()


@pytest.mark.parametrize("name", TAILS)
def test_each_leg_has_its_units(both, name):
    sized, drawn = both[name]
    gates = gates_by_net(drawn)
    fingers = sized["switch_fingers"]
    for bit, units in enumerate(LEGS):
        assert len(gates[f"TAIL{bit}"]) == units * fingers
        assert {(box.width(), box.height()) for box in gates[f"TAIL{bit}"]} == {(sized["switch_length"],
                                                                                   sized["switch_finger_width"])}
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
    assert set(table) == {(cell, view, corner + trim) for cell in TAILS for view in ("schematic", "extracted")
                          for corner in ("tt", "slow_hot", "fast_cold") for trim in ("", "_trim")}
    for key, codes in table.items():
        assert run.monotonic(codes) == [], key


def test_nominal_code_against_the_plan():
    table = run.read_table(TABLE)
    for view in ("schematic", "extracted"):
        # 1010 static, under the 4.5 mA running at fast_cold less the rectified share of about a sixth
        assert table["vco10g_tail", view, "fast_cold"][0b1010][0] < 4500 / 1.17
        # the full code reaches the planned static current at slow_hot
        assert table["vco10g_tail", view, "slow_hot"][0b1111][0] >= 3400


@pytest.mark.parametrize("corner", TRIM_CORNERS)
def test_second_tail_gives_more_at_its_full_code(corner):
    table = run.read_table(TABLE)
    first = table["vco10g_tail", "extracted", corner][0b1111][0]
    assert table["vco10g_tail_second", "extracted", corner][0b1111][0] >= 1.4 * first


@pytest.mark.parametrize("name", TAILS)
def test_table_stays_within_the_straps(design, name):
    # the straps' voltages bound TAIL with any unit on and with all on, and their currents the table's
    sized = design[TAILS[name]]
    unit, whole = tail.design_currents(sized)
    table = run.read_table(TABLE)
    for (cell, view, corner), codes in table.items():
        if cell != name:
            continue
        for code in list(CODES)[1:]:
            current, voltage, _ = codes[code]
            units = sum(LEGS[bit] for bit in range(4) if code >> bit & 1)
            assert voltage < tail.UNIT_VOLTAGE, (view, corner, code)
            assert current / 1000 / units * tail.RUNNING_SHARE < unit, (view, corner, code)
        assert codes[0b1111][1] < tail.FULL_VOLTAGE, (view, corner)
        assert codes[0b1111][0] / 1000 * tail.RUNNING_SHARE < whole, (view, corner)


@pytest.mark.parametrize("name", TAILS)
@pytest.mark.parametrize("corner, sheet, temperature", [("tt", 260.0, 27.0), ("slow_hot", 286.0, 125.0),
                                                         ("fast_cold", 234.0, -40.0)])
def test_unit_resistance_by_hand(design, name, corner, sheet, temperature):
    # rppd model card: R = rsh l / (w + 6 nm) plus 35 ohm um / w at each head, tc1 170e-6, tc2 0.4e-6;
    # the switch adds about 5 % at every corner, so the simulated unit lies 0 to 10 % above the hand figure
    sized = design[TAILS[name]]
    width, length = sized["resistor_width"] * DBU, sized["resistor_length"] * DBU
    heat = temperature - 27.0
    hand = (sheet * length / (width + 0.006) + 2 * 35 / width) * (1 + 170e-6 * heat + 0.4e-6 * heat ** 2)
    table = run.read_table(TABLE)
    for code in (0b0001, 0b1111):
        current, voltage, _ = table[name, "schematic", corner][code]
        units = sum(LEGS[bit] for bit in range(4) if code >> bit & 1)
        simulated = voltage / (current * 1e-6 / units)
        assert hand < simulated < 1.10 * hand, (code, simulated, hand)


def test_good_case_reads_back():
    table = run.read_table(CASES / "tail_good.txt")
    assert list(table) == [("vco10g_tail", "schematic", "tt")]
    assert table["vco10g_tail", "schematic", "tt"][0b1111][0] == pytest.approx(4237.64)


def test_both_tails_read_back_apart():
    table = run.read_table(CASES / "tail_two_cells.txt")
    assert list(table) == [("vco10g_tail", "extracted", "tt_trim"), ("vco10g_tail_second", "extracted", "tt_trim")]
    assert table["vco10g_tail", "extracted", "tt_trim"][0b1111][0] == pytest.approx(4174.57)
    assert table["vco10g_tail_second", "extracted", "tt_trim"][0b1111][0] == pytest.approx(6315.90)


@pytest.mark.parametrize("name, message", [("tail_garbled.txt", "are not numbers"),
                                           ("tail_missing_code.txt", "lacks codes 0111"),
                                           ("none.txt", "no tail current table"),
                                           ("tail_no_cell.txt", "no header cell view corner code"),
                                           ("tail_unknown_cell.txt",
                                            "row 5: vco10g_pair is no tail array; those are vco10g_tail, "
                                            "vco10g_tail_second"),
                                           ("tail_second_missing_code.txt",
                                            "vco10g_tail_second extracted tt_trim lacks codes 1111"),
                                           ("tail_duplicate_row.txt",
                                            "row 18: a second row for vco10g_tail schematic tt 1111")])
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
