import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ovaltank import sizing
from ovaltank.layout import cells, sizes
from ovaltank.layout.__main__ import main
from ovaltank.layout.primitives import Canvas, mim_cap, new_cell, via_stack
from ovaltank.layout.spiral import plan as draw_plan
from ovaltank.layout.tech import LAYERS, METALS, PIN_DATATYPE, TEXT_DATATYPE, rule, um
from ovaltank.spiral import Spiral

DESIGN = "design/drawn.toml"
CASES = Path(__file__).parent / "cases"
PORTS = {
    "vco10g_pair": {"OUTP": "Metal4", "OUTN": "Metal4", "TAIL": "Metal4", "VDD": "Metal1", "VSS": "Metal1"},
    "vco10g_coarse_unit": {"P": "TopMetal1", "N": "TopMetal1", "B": "Metal2", "VDD": "Metal1", "VSS": "Metal1"},
    "vco10g_spiral": {"LA": "TopMetal1", "LB": "TopMetal1", "LC": "TopMetal2", "VSS": "Metal1"},
    "vco10g_fine": {"P": "TopMetal1", "N": "TopMetal1", **{f"FINE{bit}": "Metal2" for bit in range(5)},
                    "VDD": "Metal1", "VSS": "Metal1"},
    "vco10g_varactor": {"OUTP": "Metal4", "OUTN": "Metal4", "VTUNEP": "Metal3", "VTUNEN": "Metal2", "VDD": "Metal1",
                        "VSS": "Metal1"},
    "vco10g_varactor_b": {"OUTP": "Metal4", "OUTN": "Metal4", "VTUNEN": "Metal2", "VSS": "Metal1"},
    "vco10g_tail": {"TAIL": "Metal4", "TAIL3": "Metal3", "TAIL2": "Metal3", "TAIL1": "Metal3", "TAIL0": "Metal3",
                    "VSS": "Metal2"},
    "vco10g_coarse": {"P": "TopMetal2", "N": "TopMetal2", "COARSE3": "Metal2", "COARSE2": "Metal2",
                      "COARSE1": "Metal2", "COARSE0": "Metal2", "VDD": "Metal1", "VSS": "Metal1"},
}
PORTS.update({f"{name}_second": PORTS[name] for name in ("vco10g_pair", "vco10g_coarse_unit", "vco10g_coarse",
                                                         "vco10g_fine", "vco10g_varactor", "vco10g_varactor_b",
                                                         "vco10g_tail")})
PORTS.update({f"{name}_narrow": PORTS[name] for name in ("vco10g_coarse_unit", "vco10g_coarse")})
STACK = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1")


def layer(layout, name, datatype=None):
    number, drawing = LAYERS[name]
    return layout.layer(number, drawing if datatype is None else datatype)


def region(layout, name, datatype=None):
    return db.Region(layout.top_cell().begin_shapes_rec(layer(layout, name, datatype))).merged()


def gates_by_net(layout):
    """Each gate (GatPoly over Activ) of the drawn cell under the name of the net its poly reaches."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    layers = {name: extractor.make_layer(layer(layout, name), name) for name in STACK}
    for name in STACK:
        extractor.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])
    for name in METALS[:6]:
        text = extractor.make_text_layer(layer(layout, name, TEXT_DATATYPE), name + "_text")
        extractor.connect(layers[name], text)
    extractor.extract_netlist()

    gates = {}
    for gate in (region(layout, "GatPoly") & region(layout, "Activ")).each():
        box = gate.bbox()
        net = extractor.probe_net(layers["GatPoly"], box.center())
        gates.setdefault(net.expanded_name() if net else None, []).append(box)
    return gates


@pytest.fixture(scope="module")
def design():
    return sizes.load(DESIGN)


@pytest.fixture(scope="module")
def drawn(design):
    return {name: cells.build(name, design) for name in cells.CELLS}


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_cell_builds_with_its_name(drawn, name):
    layout = drawn[name]
    assert layout.top_cell().name == name
    assert len(layout.top_cells()) == 1


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_every_port_is_labelled_on_metal(drawn, name):
    layout = drawn[name]
    top = layout.top_cell()
    for port, metal in PORTS[name].items():
        texts = [shape.text for shape in top.shapes(layer(layout, metal, TEXT_DATATYPE)).each()
                 if shape.is_text() and shape.text.string == port]
        assert len(texts) == 1, f"{port} has {len(texts)} labels on {metal}"
        point = texts[0].trans.disp
        assert region(layout, metal, PIN_DATATYPE).interacting(db.Region(db.Box(point, point).enlarged(1))), port
        assert region(layout, metal).interacting(db.Region(db.Box(point, point).enlarged(1))), port


def test_pair_is_common_centroid(drawn, design):
    gates = gates_by_net(drawn["vco10g_pair"])
    assert set(gates) == {"OUTN", "OUTP"}
    centroid = {net: sum(box.center().x for box in boxes) / len(boxes) for net, boxes in gates.items()}
    assert centroid["OUTN"] == pytest.approx(centroid["OUTP"], abs=1)


@pytest.mark.parametrize("path, name, section", [(DESIGN, "vco10g_pair", "pair"),
                                                 (CASES / "layout_small.toml", "vco10g_pair", "pair"),
                                                 (DESIGN, "vco10g_pair_second", "second.pair")])
def test_pair_gate_area_follows_the_design(path, name, section):
    pair = sizes.load(path)[section]
    gates = gates_by_net(cells.build(name, sizes.load(path)))
    assert set(gates) == {"OUTN", "OUTP"}
    for boxes in gates.values():
        assert len(boxes) == pair["fingers"]
        assert {(box.width(), box.height()) for box in boxes} == {(pair["length"], pair["finger_width"])}
        assert sum(box.area() for box in boxes) == pair["fingers"] * pair["finger_width"] * pair["length"]


@pytest.mark.parametrize("path, name, section", [(DESIGN, "vco10g_coarse_unit", "coarse_unit"),
                                                 (CASES / "layout_small.toml", "vco10g_coarse_unit", "coarse_unit"),
                                                 (DESIGN, "vco10g_coarse_unit_second", "second.coarse_unit"),
                                                 (DESIGN, "vco10g_coarse_unit_narrow", "narrow.coarse_unit")])
def test_coarse_unit_devices_follow_the_design(path, name, section):
    unit = sizes.load(path)[section]
    layout = cells.build(name, sizes.load(path))
    gates = gates_by_net(layout)
    assert set(gates) == {"B", "VDD"}
    drawn = sorted((box.width(), box.height()) for box in gates["B"])
    expected = sorted([(unit["switch_length"], unit["switch_finger_width"])] * unit["switch_fingers"]
                      + [(unit["pulldown_length"], unit["pulldown_width"])] * 2
                      + [(unit["pullup_length"], unit["pullup_width"])] * 2)
    assert drawn == expected
    assert [(box.width(), box.height()) for box in gates["VDD"]] == [(unit["divider_length"],
                                                                       unit["divider_width"])] * 2 * unit["divider_segments"]
    mims = [polygon.bbox() for polygon in region(layout, "MIM").each()]
    assert [(box.width(), box.height()) for box in mims] == [(unit["mim_width"], unit["mim_length"])] * 2


@pytest.mark.parametrize("name", ["vco10g_coarse_unit", "vco10g_coarse_unit_second", "vco10g_coarse_unit_narrow"])
def test_coarse_unit_feeds_reach_the_top(drawn, name):
    layout = drawn[name]
    top = layout.top_cell().bbox().top
    feeds = [polygon.bbox() for polygon in region(layout, "TopMetal1", PIN_DATATYPE).each()]
    assert len(feeds) == 2
    assert all(box.top == top for box in feeds)


@pytest.mark.parametrize("path", [DESIGN, CASES / "layout_small.toml"])
def test_spiral_follows_the_design(path):
    spiral = sizes.load(path)["spiral"]
    layout = cells.build("vco10g_spiral", sizes.load(path))
    turns = region(layout, "TopMetal2")
    marker = region(layout, "IND")
    assert turns.bbox().width() == spiral["outer_diameter"]
    assert marker.bbox().width() == spiral["outer_diameter"] + 2 * spiral["lead_length"]
    widths = turns.width_check(spiral["width"] - 10)
    assert widths.is_empty()
    assert not turns.width_check(spiral["width"] + 10).is_empty()


def test_spiral_vias_only_at_the_landings(drawn, design):
    layout = drawn["vco10g_spiral"]
    vias = region(layout, "TopVia2")
    crossing = region(layout, "TopMetal1") & region(layout, "TopMetal2")
    middle = layout.top_cell().bbox().center().x
    run = (design["spiral"]["width"] + design["spiral"]["spacing"]) // 2
    assert (vias - crossing).is_empty()
    assert vias.interacting(db.Region(db.Box(middle - run, 0, middle + run, layout.top_cell().bbox().top))).is_empty()
    assert vias.count() >= 4 * 4


@pytest.mark.parametrize("case, message", [
    ("layout_spiral_three_turns.toml", "drawn with 2 turns only"),
    ("layout_spiral_small_inside.toml", "too small for the crossing"),
    ("layout_spiral_wide_small_inside.toml", "inner diameter 81 um is too small for the crossing"),
])
def test_spiral_out_of_reach_is_named(case, message):
    with pytest.raises(ValueError, match=message):
        cells.build("vco10g_spiral", sizes.load(CASES / case))


def sizing_spirals():
    """Every spiral of design/sizing.toml's ranges that the inductance expression admits."""
    ranges = sizing.read_targets("design/sizing.toml").ranges
    found = []
    for turns in ranges["spiral_turns"]:
        for width in ranges["spiral_width_um"]:
            for spacing in ranges["spiral_spacing_um"]:
                for outer in ranges["spiral_outer_diameter_um"]:
                    try:
                        found.append(Spiral(turns, width, spacing, outer))
                    except ValueError:
                        pass
    return found


def test_every_spiral_of_the_sizing_ranges_is_planned_or_refused_by_name():
    spirals = sizing_spirals()
    assert max(spiral.width for spiral in spirals) == 20.0
    assert max(spiral.outer_diameter for spiral in spirals) == 200.0
    planned = 0
    for spiral in spirals:
        try:
            draw_plan(sizing.spiral_sizes(spiral, 20.0))
            planned += 1
        except ValueError as error:
            assert "is too small for the crossing" in str(error) or "is too small for the port leads" in str(error)
    assert planned == 732


def test_far_spiral_is_drawn():
    """The spiral at the far end of the ranges, w 20 um and d 200 um, whose EM solve is design/spiral_em_far.csv."""
    design = sizes.load(CASES / "em_spiral_far.toml")
    layout = cells.build("vco10g_spiral", design)
    turns = region(layout, "TopMetal2")
    assert turns.bbox().width() == um(200.0)
    assert region(layout, "IND").bbox().width() == um(240.0)
    # the track keeps its width on the flats, away from the cuts at the crossing and the ports
    middle = region(layout, "IND").bbox().center().y
    flat = db.Region(db.Box(turns.bbox().left, middle - um(20.0), turns.bbox().right, middle + um(20.0)))
    assert (turns & flat).width_check(um(20.0) - 10).is_empty()
    assert region(layout, "TopVia2").count() >= 4 * 4
    for name, width, space in (("TopMetal2", "TM2.a", "TM2.b"), ("TopMetal1", "TM1.a", "TM1.b")):
        assert region(layout, name).space_check(rule(space)).is_empty()
        assert region(layout, name).width_check(rule(width)).is_empty()


def far_spirals():
    """The narrowest and widest tracks of the ranges at each spacing, at 200 um and at the least drawn diameter."""
    spirals = sizing_spirals()
    found = []
    for width in (min(spiral.width for spiral in spirals), max(spiral.width for spiral in spirals)):
        for spacing in sorted({spiral.spacing for spiral in spirals}):
            drawn = []
            for spiral in spirals:
                if spiral.width == width and spiral.spacing == spacing:
                    try:
                        draw_plan(sizing.spiral_sizes(spiral, 20.0))
                        drawn.append(spiral)
                    except ValueError:
                        pass
            found += [min(drawn, key=lambda spiral: spiral.outer_diameter),
                      max(drawn, key=lambda spiral: spiral.outer_diameter)]
    return found


@pytest.mark.parametrize("spiral", far_spirals(), ids=lambda spiral: f"w{spiral.width:g}-s{spiral.spacing:g}-d"
                                                                       f"{spiral.outer_diameter:g}")
def test_far_spirals_keep_the_top_metal_rules(spiral):
    # the width and space rules of the top metals, which the kit's deck failed at 2 um spacing before the facing
    # diagonals were rounded apart
    layout = cells.build("vco10g_spiral", {"spiral": sizing.spiral_sizes(spiral, 20.0)})
    for name, width, space in (("TopMetal2", "TM2.a", "TM2.b"), ("TopMetal1", "TM1.a", "TM1.b")):
        metal = region(layout, name)
        assert metal.width_check(rule(width)).is_empty()
        assert metal.space_check(rule(space)).is_empty()
        assert metal.notch_check(rule(space)).is_empty()
    assert region(layout, "TopMetal2").bbox().width() == um(spiral.outer_diameter)


def test_unit_order_is_abba():
    assert "".join(cells.unit_order(8)) == "ABBAABBA"


@pytest.mark.parametrize("case, message", [
    ("layout_missing_width.toml", r"\[pair\] finger_width is missing"),
    ("layout_garbled_fingers.toml", r"\[pair\] fingers is not a whole number"),
    ("layout_offgrid_width.toml", r"\[pair\] finger_width: 5.0013 um is not on the 5 nm grid"),
    ("layout_odd_units.toml", r"\[pair\] fingers must be a multiple of 4"),
    ("layout_missing_mim.toml", r"\[coarse_unit\] mim_length is missing"),
])
def test_bad_size_is_named(case, message):
    with pytest.raises(sizes.SizeError, match=message):
        sizes.load(CASES / case)


def test_command_writes_each_cell(tmp_path):
    assert main(["--design", DESIGN, "--out", str(tmp_path), *cells.CELLS]) == 0
    for name in cells.CELLS:
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        assert layout.top_cell().name == name


def test_command_names_a_bad_size(tmp_path, capsys):
    design = CASES / "layout_missing_width.toml"
    assert main(["--design", str(design), "--out", str(tmp_path), "vco10g_pair"]) == 1
    assert capsys.readouterr().err == f"ovaltank: {design}: [pair] finger_width is missing\n"
    assert list(tmp_path.iterdir()) == []


def test_command_draws_every_cell_before_writing_any(tmp_path, capsys):
    design = CASES / "layout_spiral_three_turns.toml"
    assert main(["--design", str(design), "--out", str(tmp_path), "vco10g_pair", "vco10g_spiral"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("ovaltank: ") and "drawn with 2 turns only" in error and error.count("\n") == 1
    assert list(tmp_path.iterdir()) == []


def test_command_names_an_unknown_cell(tmp_path, capsys):
    assert main(["--design", DESIGN, "--out", str(tmp_path), "vco10g_pair", "bogus"]) == 1
    assert capsys.readouterr().err == ("ovaltank: no layout for bogus; the cells are "
                                       "vco10g_pair, vco10g_coarse_unit, vco10g_coarse, vco10g_spiral, vco10g_fine, vco10g_varactor, vco10g_varactor_b, vco10g_tail, "
                                       "vco10g_pair_second, vco10g_coarse_unit_second, vco10g_coarse_second, vco10g_fine_second, "
                                       "vco10g_varactor_second, vco10g_varactor_b_second, vco10g_tail_second, vco10g_coarse_unit_narrow, "
                                       "vco10g_coarse_narrow\n")
    assert list(tmp_path.iterdir()) == []


def test_command_needs_the_kit(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(["--design", DESIGN, "--out", str(tmp_path), "vco10g_pair"]) == 1
    assert capsys.readouterr().err == ("ovaltank: PDK_ROOT is not set; the layout rules are those of the kit "
                                       "at $PDK_ROOT/ihp-sg13g2\n")
    assert list(tmp_path.iterdir()) == []


def test_command_names_a_missing_kit(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert main(["--design", DESIGN, "--out", str(tmp_path / "gds"), "vco10g_pair"]) == 1
    assert capsys.readouterr().err == (f"ovaltank: no kit at {tmp_path / 'nokit' / 'ihp-sg13g2'}; "
                                       f"the layout rules are those of ihp-sg13g2\n")
    assert not (tmp_path / "gds").exists()


def test_command_module_reports_as_ovaltank(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ovaltank.layout", "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.splitlines()[0].startswith("usage: ovaltank layout ")
    assert result.stderr.splitlines()[-1] == "ovaltank layout: error: the following arguments are required: cells"


def test_via_stack_reaches_every_level():
    layout, cell = new_cell("stack")
    canvas = Canvas(layout, cell)
    via_stack(canvas, "Metal1", "TopMetal1", db.Box(0, 0, 2000, 2000))
    for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
                 "TopMetal1"):
        assert not region(layout, name).is_empty(), name


def test_mim_top_plate_stays_on_the_mim(design):
    layout, cell = new_cell("cap")
    cap = mim_cap(Canvas(layout, cell), design["coarse_unit"]["mim_width"], design["coarse_unit"]["mim_length"])
    assert cap.mim.contains(cap.top.p1) and cap.mim.contains(cap.top.p2)
    assert cap.bottom == cap.mim.enlarged(rule("MIM.c"), rule("MIM.c"))


def test_command_names_the_design_of_a_spiral_out_of_reach(tmp_path, capsys):
    case = CASES / "layout_spiral_three_turns.toml"
    assert main(["--design", str(case), "--out", str(tmp_path), "vco10g_spiral"]) == 1
    assert f"{case}: vco10g_spiral: the spiral is drawn with 2 turns only, not 3" in capsys.readouterr().err


def label_nets(layout):
    """Net of each port label of the drawn cell, joined through the wiring from GatPoly to TopMetal1."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    stack = STACK
    layers = {name: extractor.make_layer(layer(layout, name), name) for name in stack}
    for name in stack:
        extractor.connect(layers[name])
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()
    nets = {}
    for name in METALS[:6]:
        for shape in layout.top_cell().shapes(layer(layout, name, TEXT_DATATYPE)).each():
            if shape.is_text():
                net = extractor.probe_net(layers[name], shape.text.trans.disp)
                nets[shape.text.string] = net.cluster_id if net else None
    return nets


# a plate gap of 2.0 um once put the divider's VDD tie on its VSS column; MIMs of 6.5 um gave the same widths
@pytest.mark.parametrize("mim", [5.8, 6.3, 6.5, 7.0])
def test_coarse_unit_keeps_its_supplies_apart_at_any_width(design, mim):
    sized = {**design, "coarse_unit": {**design["coarse_unit"], "mim_width": um(mim), "mim_length": um(mim)}}
    nets = label_nets(cells.build("vco10g_coarse_unit", sized))
    assert set(nets) == {"P", "N", "B", "VDD", "VSS"}
    assert len(set(nets.values())) == 5


# the second drawn sizes

def test_second_sizes_replace_only_their_own_keys(design):
    checked = sizes.read(DESIGN)
    assert checked["second.pair"] == {**checked["pair"], "finger_width": 1.56}
    assert checked["second.coarse_unit"] == {**checked["coarse_unit"], "mim_width": 7.0, "mim_length": 7.0,
                                             "switch_fingers": 12}
    assert checked["second.fine_unit"] == {**checked["fine_unit"], "cap_width": 1.0}
    assert checked["second.varactor"] == {**checked["varactor"], "a_fingers": 4, "b_fingers": 4, "mim_width": 9.9,
                                          "mim_length": 9.9}
    tail = {key: checked["tail"][key] for key in sizes.LENGTHS["tail"] + sizes.COUNTS["tail"]}
    assert checked["second.tail"] == {**tail, "resistor_length": 9.5, "switch_finger_width": 2.0, "switch_fingers": 6}


def test_second_size_follows_the_first(tmp_path):
    text = Path(DESIGN).read_text().replace("length = 0.13", "length = 0.15", 1)
    path = tmp_path / "drawn.toml"
    path.write_text(text)
    assert sizes.read(path)["second.pair"]["length"] == 0.15


@pytest.mark.parametrize("old, new, message", [
    ("finger_width = 1.56", "fingers = 18", r"\[second.pair\] fingers must be a multiple of 4 .* not 18"),
    ("finger_width = 1.56", "width = 1.0", r"\[second.pair\] width is no size of \[pair\]"),
    ("[second.pair]", "[second.spiral]\nturns = 3\n\n[second.pair]", r"\[second.spiral\] is no cell with a second size"),
    ("cap_width = 1.0", 'cap_width = "wide"', r"\[second.fine_unit\] cap_width is not a length in um: 'wide'"),
    ("trim_current_ma = 3.7", "trim_current_ma = 0", r"\[tail\] trim_current_ma must be a positive current in mA, not 0"),
    ("trim_current_ma = 3.7", "trim_current_ma = -3.7", r"\[tail\] trim_current_ma must be a positive current"),
    ("trim_current_ma = 3.7", 'trim_current_ma = "3.7"', r"\[tail\] trim_current_ma is not a current in mA: '3.7'"),
    ("finger_width = 1.56", "finger_width = 3.125", r"\[second.pair\] finger_width = 3.125 equals the first size's"),
    ("resistor_length = 9.5", "resistor_length = 9.5\ntrim_current_ma = 5.0",
     r"\[second.tail\] trim_current_ma is no size of \[tail\]"),
    ("switch_fingers = 6", "switch_fingers = 4", r"\[second.tail\] switch_fingers = 4 equals the first size's"),
])
def test_bad_second_size_or_trim_current_is_named(tmp_path, old, new, message):
    text = Path(DESIGN).read_text()
    assert text.count(old) == 1
    path = tmp_path / "drawn.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(sizes.SizeError, match=message):
        sizes.read(path)


# the narrow coarse unit

NARROW = "[narrow.coarse_unit]\nswitch_fingers = 4"


def test_narrow_unit_replaces_only_its_own_keys():
    checked = sizes.read(DESIGN)
    assert checked["narrow.coarse_unit"] == {**checked["coarse_unit"], "switch_fingers": 4}
    narrow, first = checked["narrow.coarse_unit"], checked["coarse_unit"]
    assert narrow["switch_fingers"] * narrow["switch_finger_width"] < first["switch_fingers"] * first["switch_finger_width"]


@pytest.mark.parametrize("old, new, message", [
    ("[narrow.coarse_unit]", "[narrow.pair]\nfingers = 16\n\n[narrow.coarse_unit]",
     r"\[narrow.pair\] is no cell with a narrow variant; those are coarse_unit"),
    (NARROW, "[narrow.coarse_unit]\nfingers = 4", r"\[narrow.coarse_unit\] fingers is no size of \[coarse_unit\]"),
    (NARROW, "[narrow.coarse_unit]\nswitch_fingers = 8",
     r"\[narrow.coarse_unit\] switch_fingers = 8 equals the first size's; a narrow variant sets only the keys"),
    (NARROW, "[narrow.coarse_unit]\nswitch_fingers = 0",
     r"\[narrow.coarse_unit\] switch_fingers must be at least 1, not 0"),
    (NARROW, "[narrow.coarse_unit]\nswitch_finger_width = 1.502",
     r"\[narrow.coarse_unit\] switch_finger_width: .* grid"),
])
def test_bad_narrow_unit_is_named(tmp_path, old, new, message):
    text = Path(DESIGN).read_text()
    assert text.count(old) == 1
    path = tmp_path / "drawn.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(sizes.SizeError, match=message):
        sizes.read(path)


def test_narrow_that_is_no_section_is_named(tmp_path):
    text = "narrow = 4\n\n" + Path(DESIGN).read_text().replace(NARROW, "")
    path = tmp_path / "drawn.toml"
    path.write_text(text)
    with pytest.raises(sizes.SizeError, match="narrow is not a section"):
        sizes.read(path)


def test_narrow_bank_holds_fifteen_narrow_units(drawn, design):
    unit = design["narrow.coarse_unit"]
    layout = drawn["vco10g_coarse_narrow"]
    mims = region(layout, "MIM")
    assert mims.count() == 2 * 15
    assert {(polygon.bbox().width(), polygon.bbox().height()) for polygon in mims.each()} == {
        (unit["mim_width"], unit["mim_length"])}
    switches = [box for box in gates_by_net(layout)["COARSE0"] if box.width() == unit["switch_length"]
                and box.height() == unit["switch_finger_width"]]
    assert len(switches) == unit["switch_fingers"]


def test_trim_current_is_read():
    assert sizes.read(DESIGN)["tail"]["trim_current_ma"] == 3.7


def test_design_without_second_sizes_draws_no_second_cell():
    design = sizes.load(CASES / "layout_small.toml")
    assert not any(name.startswith("second.") for name in design)
    with pytest.raises(ValueError, match=r"no \[second.pair\] section for vco10g_pair_second"):
        cells.build("vco10g_pair_second", design)


def test_second_varactor_places_its_own_bank_b(drawn):
    layout = drawn["vco10g_varactor_second"]
    assert layout.cell("vco10g_varactor_b_second") is not None
    assert layout.cell("vco10g_varactor_b") is None


def test_second_coarse_bank_has_the_units_of_the_first(drawn, design):
    from ovaltank.layout import coarse

    for name, section in (("vco10g_coarse", "coarse_unit"), ("vco10g_coarse_second", "second.coarse_unit")):
        unit = design[section]
        mims = region(drawn[name], "MIM")
        assert mims.count() == 2 * 15
        assert {(polygon.bbox().width(), polygon.bbox().height()) for polygon in mims.each()} == {
            (unit["mim_width"], unit["mim_length"])}
        # the units abut in two rows of eight slots, so each row is as long as the outermost unit edges
        unit = cells.build(name.replace("coarse", "coarse_unit"), design)
        unit_width = unit.top_cell().bbox().width()
        assert coarse.row_length(design[section]) == pytest.approx(8 * unit_width * drawn[name].dbu)
        assert region(drawn[name], "Activ").bbox().width() <= 8 * unit_width
