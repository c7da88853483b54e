import klayout.db as db
import pytest

from ovaltank.layout import cells, sizes
from ovaltank.layout.straps import Row, StrapError, check, cut_limit, line_limit, line_width, rows, worst
from ovaltank.layout.tech import LAYERS, TEXT_DATATYPE

TAIL_MA = 4.5


@pytest.fixture(scope="module", params=[("vco10g_pair", "pair"), ("vco10g_pair_second", "second.pair")],
                ids=["first", "second"])
def pair(tmp_path_factory, request):
    """The drawn pair at each drawn size, read back from its GDS."""
    name, section = request.param
    design = sizes.load("design/drawn.toml")
    gds = tmp_path_factory.mktemp("pair") / f"{name}.gds"
    cells.build(name, design).write(str(gds))
    layout = db.Layout()
    layout.read(str(gds))
    yield layout.top_cell(), design[section]["fingers"]
    del layout


def currents(total):
    return {"TAIL": total, "OUTP": total, "OUTN": total}


def test_pair_straps_carry_the_tail_current(pair):
    cell, fingers = pair
    found = check(cell, currents(TAIL_MA), TAIL_MA / fingers)
    strap = {(row.net, row.layer): row for row in found if row.current == TAIL_MA}
    assert strap["TAIL", "Metal4"].size >= 2.25
    assert strap["OUTP", "Metal3"].size >= 2.25 and strap["OUTN", "Metal3"].size >= 2.25
    assert strap["OUTP", "Metal4"].size >= 2.25 and strap["OUTN", "Metal4"].size >= 2.25
    assert strap["OUTP", "Via3"].size * 0.4 >= TAIL_MA
    least = worst(found)
    assert least.layer == "Metal1" and least.current == pytest.approx(2 * TAIL_MA / fingers)


def test_pair_fails_just_past_its_tail_strap(pair):
    cell, fingers = pair
    check(cell, currents(5.0), 5.0 / fingers)
    with pytest.raises(StrapError, match="TAIL Metal4"):
        check(cell, currents(5.05), 5.05 / fingers)


def test_a_missing_pin_fails(pair):
    cell, fingers = pair
    with pytest.raises(StrapError, match="no pin text for BOGUS"):
        rows(cell, {"TAIL": TAIL_MA, "BOGUS": 1.0}, TAIL_MA / fingers)


@pytest.mark.parametrize("value", [0.0, -1.0])
def test_garbled_currents_fail(pair, value):
    cell, fingers = pair
    with pytest.raises(StrapError, match="positive"):
        rows(cell, currents(value), TAIL_MA / fingers)


def test_a_cell_without_transistors_fails():
    layout = db.Layout()
    cell = layout.create_cell("empty")
    with pytest.raises(StrapError, match="no transistor"):
        rows(cell, currents(TAIL_MA), 0.1)


def test_line_limits_at_their_bounds():
    assert line_limit("Metal1", 0.16) == 0.36
    assert line_limit("Metal1", 0.36) == 0.36
    assert line_limit("Metal1", 0.50) == pytest.approx(0.50)
    assert line_limit("Metal4", 0.30) == 0.6
    assert line_limit("Metal4", 2.25) == pytest.approx(4.5)
    assert line_limit("TopMetal2", 2.0) == pytest.approx(32.0)
    with pytest.raises(StrapError, match="narrower"):
        line_limit("Metal2", 0.19)
    with pytest.raises(StrapError, match="no line current"):
        line_limit("Activ", 1.0)


@pytest.mark.parametrize("layer, current, width, narrowest", [
    ("Metal1", 0.36, 0.16, True), ("Metal1", 0.5425, 0.5425, False), ("Metal2", 0.6, 0.20, True),
    ("Metal2", 0.8739, 0.43695, False), ("Metal4", 10.487, 5.2435, False), ("TopMetal1", 1.0, 1.64, True),
    ("TopMetal1", 30.0, 2.0, False)])
def test_line_width_is_the_least_that_carries_the_current(layer, current, width, narrowest):
    assert line_width(layer, current) == pytest.approx(width)
    assert line_limit(layer, width) >= current - 1e-9
    if not narrowest:
        assert line_limit(layer, width - 0.005) < current


def test_line_width_of_an_unknown_layer_fails():
    with pytest.raises(StrapError, match="no line current for Activ"):
        line_width("Activ", 1.0)


def test_cut_limits():
    assert cut_limit("Via3", 12) == pytest.approx(4.8)
    assert cut_limit("Cont", 1) == 0.3
    assert cut_limit("TopVia2", 1) == 10.0
    with pytest.raises(StrapError, match="no cut current"):
        cut_limit("Vmim", 1)


def test_worst_picks_the_least_margin_in_either_order():
    box = db.Box(0, 0, 1, 1)
    wide = Row("TAIL", "Metal4", box, 2.5, 4.5, 5.0)
    narrow = Row("OUTP", "Metal1", box, 0.16, 0.3, 0.36)
    assert worst([wide, narrow]) is narrow
    assert worst([narrow, wide]) is narrow
    with pytest.raises(StrapError):
        worst([])


def plate_cell():
    """A Metal2 strap with its pin P at the left end over two Metal1 plates, and one gate far from both."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("plates")
    shapes = {name: cell.shapes(layout.layer(*LAYERS[name])) for name in ("Metal1", "Metal2", "Via1", "Activ",
                                                                          "GatPoly")}
    shapes["Metal2"].insert(db.DBox(0, 0, 10, 1))
    cell.shapes(layout.layer(LAYERS["Metal2"][0], TEXT_DATATYPE)).insert(db.DText("P", 0.5, 0.5))
    for left in (2, 7):
        shapes["Metal1"].insert(db.DBox(left, 0, left + 1, 1))
        for x in (left + 0.2, left + 0.6):
            shapes["Via1"].insert(db.DBox(x, 0.4, x + 0.19, 0.59))
    shapes["Activ"].insert(db.DBox(20, 0, 21, 1))
    shapes["GatPoly"].insert(db.DBox(20.4, -0.2, 20.53, 1.2))
    return layout, cell


def test_sinks_draw_from_their_own_plate():
    layout, cell = plate_cell()
    sinks = [("Metal1", db.Box(2500, 500, 2500, 500), 0.2), ("Metal1", db.Box(7500, 500, 7500, 500), 0.3)]
    found = {(row.layer, row.where.left): row.current for row in rows(cell, {"P": 0.5}, 0.1, sinks)}
    assert found == {("Metal2", 0): 0.5, ("Metal1", 2000): pytest.approx(0.2), ("Metal1", 7000): pytest.approx(0.3),
                     ("Via1", 2000): pytest.approx(0.2), ("Via1", 7000): pytest.approx(0.3)}


@pytest.mark.parametrize("sink, message", [
    (("Metal1", db.Box(5000, 500, 5000, 500), 0.2), "lies on no Metal1"),
    (("Metal3", db.Box(2500, 500, 2500, 500), 0.2), "lies on no Metal3"),
    (("MIM", db.Box(2500, 500, 2500, 500), 0.2), "no conductor here"),
    (("Metal1", db.Box(2500, 500, 2500, 500), -0.2), "positive"),
])
def test_bad_sink_fails(sink, message):
    with pytest.raises(StrapError, match=message):
        layout, cell = plate_cell()
        rows(cell, {"P": 0.5}, 0.1, [sink])
