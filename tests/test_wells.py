import re
from pathlib import Path

import klayout.db as db
import pytest

from ovaltank import characterise, ngspice, wells
from ovaltank.cli import main
from ovaltank.layout import cells, sizes
from ovaltank.layout.primitives import DIODE_RECOGNITION, KIT_TEXT
from ovaltank.layout.tech import LAYERS, um

DESIGN = "design/drawn.toml"
CASES = Path(__file__).parent / "cases"
NETS = {"vco10g_pair": ("TAIL", "VDD", "VSS"), "vco10g_varactor": ("VTUNEP", "VDD", "VSS"),
        "vco10g_pair_second": ("TAIL", "VDD", "VSS"), "vco10g_varactor_second": ("VTUNEP", "VDD", "VSS")}


@pytest.fixture(scope="module")
def design():
    return sizes.load(DESIGN)


@pytest.fixture(scope="module")
def drawn(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("wells")
    found = {}
    for cell in wells.CELLS:
        layout = cells.build(cell, design)
        layout.write(str(folder / f"{cell}.gds"))
        found[cell] = (layout, folder / f"{cell}.gds")
    return found


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def cut(layout, name, region):
    """Take `region` out of the top cell's own shapes on layer `name`."""
    shapes = layout.top_cell().shapes(layout.layer(*LAYERS[name]))
    kept = db.Region(shapes) - region
    shapes.clear()
    shapes.insert(kept)


def wells_text(cell, gds):
    return wells.text(cell, wells.ports_of(f"netlist/{cell}.spice", cell), wells.read(gds, cell), gds)


# committed files against the drawing

@pytest.mark.parametrize("cell", wells.CELLS)
def test_committed_wells_file_is_the_drawn_one(drawn, cell):
    assert Path(f"netlist/wells/{cell}.spice").read_text() == wells_text(cell, drawn[cell][1])


@pytest.mark.parametrize("cell", wells.CELLS)
def test_each_well_is_tied_as_drawn(drawn, cell):
    found = wells.read(drawn[cell][1], cell)
    assert len(found) == 1
    assert (found[0].isolated, found[0].ring, found[0].substrate) == NETS[cell]


@pytest.mark.parametrize("cell", wells.CELLS)
def test_isolbox_takes_the_drawn_nbulay_and_inner_well(drawn, cell):
    layout, gds = drawn[cell]
    box = region(layout, "nBuLay").bbox()
    inner = (region(layout, "nBuLay") - region(layout, "NWell")).bbox()
    length, width = wells.read(gds, cell)[0].size()
    assert (length, width) == pytest.approx((box.width() * layout.dbu, box.height() * layout.dbu), abs=1e-6)
    line = next(line for line in wells_text(cell, gds).splitlines() if line.startswith("XW1 "))
    area = inner.width() * inner.height() * layout.dbu**2
    perimeter = 2 * (inner.width() + inner.height()) * layout.dbu
    assert f" aw={area:.6g}p pw={perimeter:.6g}u" in line


def test_well_grown_by_one_um_on_one_side_no_longer_matches(drawn, tmp_path):
    # The substrate ring lies 0.5 um from the nBuLay, so the grown strip takes the ring's diffusion out
    # from under it, as a redraw would; the ring stays whole in Metal1.
    layout, _ = drawn["vco10g_pair"]
    grown = layout.dup()
    box = region(grown, "nBuLay").bbox()
    strip = db.Region(db.Box(box.right, box.bottom, box.right + um(1.0), box.top))
    grown.top_cell().shapes(grown.layer(*LAYERS["nBuLay"])).insert(strip)
    cut(grown, "Activ", strip)
    gds = tmp_path / "vco10g_pair.gds"
    grown.write(str(gds))
    length, _ = wells.read(gds, "vco10g_pair")[0].size()
    assert length == pytest.approx(box.width() * grown.dbu + 1.0)
    assert Path("netlist/wells/vco10g_pair.spice").read_text() != wells_text("vco10g_pair", gds)


def test_marker_and_label_stay_on_the_ring(drawn):
    layout, _ = drawn["vco10g_pair"]
    buried, ring = region(layout, "nBuLay"), region(layout, "NWell")
    marker = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*DIODE_RECOGNITION))).merged()
    assert (marker ^ ring).is_empty()
    assert ring.bbox() == buried.bbox()
    labels = [shape.text for shape in layout.top_cell().shapes(layout.layer(*KIT_TEXT)).each() if shape.is_text()]
    assert [text.string for text in labels] == ["isolbox"]
    assert ring.interacting(db.Region(db.Box(labels[0].trans.disp, labels[0].trans.disp).enlarged(1)))


def test_every_drawn_cell_with_nbulay_has_a_wells_file(design):
    for cell in cells.CELLS:
        layout = cells.build(cell, design)
        assert region(layout, "nBuLay").is_empty() == (cell not in wells.CELLS), cell


@pytest.mark.parametrize("cell", wells.CELLS)
def test_schematic_holds_no_isolbox(cell):
    assert "isolbox" not in Path(f"netlist/{cell}.spice").read_text()


# refusals

def test_gds_without_nbulay_fails_in_one_line(design, tmp_path, capsys):
    gds = tmp_path / "vco10g_pair.gds"
    layout = cells.build("vco10g_pair", design)
    layout.clear_layer(layout.layer(*LAYERS["nBuLay"]))
    layout.write(str(gds))
    out = tmp_path / "out.spice"
    assert main(["wells", "--gds", str(gds), "--out", str(out), "vco10g_pair"]) == 1
    error = capsys.readouterr().err
    assert error == f"ovaltank: vco10g_pair in {gds} has no nBuLay, so it has no isolated well\n"
    assert not out.exists()


def test_well_without_its_tie_fails(design, tmp_path):
    layout = cells.build("vco10g_pair", design)
    cut(layout, "pSD", region(layout, "nBuLay") - region(layout, "NWell"))
    gds = tmp_path / "vco10g_pair.gds"
    layout.write(str(gds))
    with pytest.raises(wells.WellsError, match="no p-well tie in the nBuLay at"):
        wells.read(gds, "vco10g_pair")


def test_well_on_a_net_that_is_no_port_fails(drawn):
    found = wells.read(drawn["vco10g_pair"][1], "vco10g_pair")
    with pytest.raises(wells.WellsError, match="TAIL, which is no port of vco10g_pair; bring the net out"):
        wells.text("vco10g_pair", ["OUTP", "OUTN", "VDD", "VSS"], found, "vco10g_pair.gds")


@pytest.mark.parametrize("name, content, message", [
    ("absent.gds", None, "no layout at"),
    ("garbled.gds", "not a layout\n", "cannot read"),
])
def test_missing_or_garbled_layout_fails(tmp_path, name, content, message):
    path = tmp_path / name
    if content is not None:
        path.write_text(content)
    with pytest.raises(wells.WellsError, match=message):
        wells.read(path, "vco10g_pair")


def test_other_cell_name_fails(drawn):
    with pytest.raises(wells.WellsError, match="has no cell vco10g_core"):
        wells.read(drawn["vco10g_pair"][1], "vco10g_core")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(wells.WellsError, match="no netlist at"):
        wells.ports_of(tmp_path / "none.spice", "vco10g_pair")


def test_files_stay_as_they_were_when_one_cell_fails(drawn, tmp_path, capsys):
    out = tmp_path / "{cell}.spice"
    (tmp_path / "vco10g_pair.spice").write_text("committed\n")
    gds = drawn["vco10g_pair"][1].parent / "{cell}.gds"
    assert main(["wells", "--gds", str(gds), "--out", str(out), "vco10g_pair", "vco10g_core"]) == 1
    assert "vco10g_core.gds" in capsys.readouterr().err
    assert (tmp_path / "vco10g_pair.spice").read_text() == "committed\n"


# the box that an outline stands for

@pytest.mark.parametrize("area, perimeter, sides", [
    (100.0, 40.0, (10.0, 10.0)),
    (200.0, 60.0, (20.0, 10.0)),
    (258.587, 86.43, (36.04, 7.175)),
])
def test_box_from_area_and_perimeter(area, perimeter, sides):
    well = wells.Well("TAIL", "VDD", "VSS", area, perimeter, 1.0, 1.0, (0.0, 0.0))
    assert well.size() == pytest.approx(sides)


def test_outline_that_no_box_has_fails():
    # a box of 35 um perimeter holds at most 76.5625 um2
    wells.Well("TAIL", "VDD", "VSS", 76.56, 35.0, 1.0, 1.0, (0.0, 0.0)).size()
    with pytest.raises(wells.WellsError, match="which no box has"):
        wells.Well("TAIL", "VDD", "VSS", 77.0, 35.0, 1.0, 1.0, (0.0, 0.0)).size()


# the benches place the wells beside the cell

def test_second_pair_well_is_smaller_than_the_first(drawn):
    first = wells.read(drawn["vco10g_pair"][1], "vco10g_pair")[0]
    second = wells.read(drawn["vco10g_pair_second"][1], "vco10g_pair_second")[0]
    assert second.well_area < first.well_area


def test_unit_cell_bench_places_the_wells_beside_the_cell():
    corner = characterise.corners("signoff/vco10g.limits.toml")[0]
    for entry in characterise.ENTRIES:
        ports = ngspice.subcircuit_ports(f"netlist/{entry.cell}.spice", entry.cell)
        deck = characterise.deck_text(entry, ports, corner)
        nets = " ".join(entry.pins[port] for port in ports)
        placed = f"xwells {nets} {entry.cell}_wells" in deck.splitlines()
        assert placed == (entry.cell in wells.CELLS), entry.cell
        assert (".include wells.spice" in deck.splitlines()) == placed


def test_every_voltage_deck_of_a_cell_with_wells_places_them():
    for deck in sorted(Path("benches/voltages").glob("*.cir")):
        text = deck.read_text()
        for cell in wells.CELLS:
            instances = re.findall(rf"(?m)^x\w+ (.*) {cell}$", text)
            placed = re.findall(rf"(?m)^x\w+ (.*) {cell}_wells$", text)
            assert sorted(instances) == sorted(placed), (deck.name, cell)
            if instances:
                assert f".include wells/{cell}.spice" in text.splitlines(), deck.name


def test_tail_bench_places_the_wells_of_the_pair():
    from benches.tail.run import deck_text

    lines = deck_text("tt", 1.2).splitlines()
    assert ".include pair_wells.spice" in lines
    assert "xpairwells vdd vdd tail_wells vdd 0 vco10g_pair_wells" in lines
    assert "vwells tail tail_wells 0" in lines


# the file's sizes reach the kit's model

def test_drawn_inner_well_sets_the_junction(tmp_path):
    # The ring is drawn 1.05 um wide, as the model assumes, so the drawn aw and pw give the same
    # TAIL to VDD capacitance as l and w alone; a doubled aw must raise it.
    line = next(line for line in Path("netlist/wells/vco10g_pair.spice").read_text().splitlines()
                if line.startswith("XW1 "))
    sized = line.split(" isolbox ")[1]
    plain = " ".join(word for word in sized.split() if word.startswith(("l=", "w=")))
    area = float(re.search(r"aw=(\S+)p", sized)[1])
    doubled = re.sub(r"aw=\S+", f"aw={2 * area:g}p", sized)
    deck = ["isolbox sizes", ".lib cornerDIO.lib dio_tt", "vring ring 0 dc 1.2"]
    for name, size in (("drawn", sized), ("plain", plain), ("doubled", doubled)):
        deck += [f"v{name} {name} 0 dc 0 ac 1", f"x{name} {name} ring 0 isolbox {size}"]
    deck += [".control", "set num_threads=1", "ac lin 1 1e9 1e9"]
    for name in ("drawn", "plain", "doubled"):
        deck += [f"let c_{name} = -imag(i(v{name}))/(2*pi*1e9)*1e15", f'echo "{name} = $&c_{name}"']
    deck += [".endc", ".end"]
    (tmp_path / "bench.cir").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text((characterise.kit_models() / ".spiceinit").read_text())
    farads = ngspice.figures(ngspice.run(tmp_path, "bench.cir", 60, "isolbox sizes"), ("drawn", "plain", "doubled"))
    assert farads["drawn"] == pytest.approx(farads["plain"], rel=1e-3)
    assert 100 < farads["drawn"] < 200
    assert farads["doubled"] > 1.3 * farads["drawn"]


def test_varactor_resonance_bench_places_the_wells():
    lines = Path("benches/varactor/resonance.cir.j2").read_text().splitlines()
    assert ".include wells.spice" in lines
    assert "xwells outp outn vtunep vtunen vdd 0 vco10g_varactor_wells" in lines


# outputs and path patterns

def test_wells_into_a_folder_writes_nothing(drawn, tmp_path, capsys):
    gds = drawn["vco10g_pair"][1].parent / "{cell}.gds"
    folder = tmp_path / "wells"
    folder.mkdir()
    assert main(["wells", "--gds", str(gds), "--out", str(folder), "vco10g_pair"]) == 1
    assert capsys.readouterr().err == f"ovaltank: {folder} is a folder, not a file\n"
    assert list(tmp_path.rglob("*")) == [folder]


def test_wells_of_several_cells_into_one_file_writes_nothing(drawn, tmp_path, capsys):
    gds = drawn["vco10g_pair"][1].parent / "{cell}.gds"
    out = tmp_path / "w.spice"
    assert main(["wells", "--gds", str(gds), "--out", str(out), "vco10g_pair", "vco10g_varactor"]) == 1
    assert capsys.readouterr().err == f"ovaltank: {out} is given for more than one output\n"
    assert not out.exists()


def test_wells_keep_a_read_only_file(drawn, tmp_path, capsys):
    gds = drawn["vco10g_pair"][1].parent / "{cell}.gds"
    out = tmp_path / "vco10g_pair.spice"
    out.write_text("committed\n")
    out.chmod(0o444)
    assert main(["wells", "--gds", str(gds), "--out", str(tmp_path / "{cell}.spice"), "vco10g_pair"]) == 1
    assert capsys.readouterr().err == f"ovaltank: {out} is read-only\n"
    assert out.read_text() == "committed\n"


@pytest.mark.parametrize("option, pattern", [("--out", "build/w/{cel}.spice"), ("--gds", "build/gds/{}.gds"),
                                             ("--schematic", "netlist/{cell.spice")])
def test_a_path_pattern_with_another_field_fails_in_one_line(capsys, option, pattern):
    assert main(["wells", option, pattern, "vco10g_pair"]) == 1
    assert capsys.readouterr().err == (f"ovaltank: {option} {pattern}: a path may hold the field {{cell}} and "
                                       "no other\n")


def test_a_cell_with_only_an_nbulay_names_the_cell_and_file(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("vco10g_pair")
    cell.shapes(layout.layer(*LAYERS["nBuLay"])).insert(db.Box(0, 0, 10000, 8000))
    gds = tmp_path / "vco10g_pair.gds"
    layout.write(str(gds))
    assert main(["wells", "--gds", str(gds), "--out", str(tmp_path / "out.spice"), "vco10g_pair"]) == 1
    assert capsys.readouterr().err == f"ovaltank: vco10g_pair in {gds}: no substrate tie\n"
