import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ovaltank.layout import cells, sizes
from ovaltank.layout.__main__ import main
from ovaltank.layout.primitives import Canvas, mim_cap, new_cell, via_stack
from ovaltank.layout.tech import LAYERS, METALS, PIN_DATATYPE, TEXT_DATATYPE, rule, um

DESIGN = "design/vco10g.toml"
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


@pytest.mark.parametrize("path", [DESIGN, CASES / "layout_small.toml"])
def test_pair_gate_area_follows_the_design(path):
    pair = sizes.load(path)["pair"]
    gates = gates_by_net(cells.build("vco10g_pair", sizes.load(path)))
    for boxes in gates.values():
        assert len(boxes) == pair["fingers"]
        assert {(box.width(), box.height()) for box in boxes} == {(pair["length"], pair["finger_width"])}
        assert sum(box.area() for box in boxes) == pair["fingers"] * pair["finger_width"] * pair["length"]


@pytest.mark.parametrize("path", [DESIGN, CASES / "layout_small.toml"])
def test_coarse_unit_devices_follow_the_design(path):
    unit = sizes.load(path)["coarse_unit"]
    layout = cells.build("vco10g_coarse_unit", sizes.load(path))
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


def test_coarse_unit_feeds_reach_the_top(drawn):
    layout = drawn["vco10g_coarse_unit"]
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
])
def test_spiral_out_of_reach_is_named(case, message):
    with pytest.raises(ValueError, match=message):
        cells.build("vco10g_spiral", sizes.load(CASES / case))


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
                                       "vco10g_pair, vco10g_coarse_unit, vco10g_coarse, vco10g_spiral, vco10g_fine, vco10g_varactor, vco10g_varactor_b, vco10g_tail\n")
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
