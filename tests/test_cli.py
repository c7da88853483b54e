import os
import re
import shutil
from pathlib import Path

import pytest

from ovaltank import cli

DESIGN = Path("design/drawn.toml")
CELLS = ("vco10g_pair", "vco10g_coarse_unit", "vco10g_spiral", "vco10g_fine", "vco10g_varactor", "vco10g_varactor_b", "vco10g_tail", "vco10g_coarse",
         "vco10g_pair_second", "vco10g_coarse_unit_second", "vco10g_coarse_second", "vco10g_fine_second",
         "vco10g_varactor_second", "vco10g_varactor_b_second")
SYMBOLS = ("vco10g_coarse_unit", "vco10g_coarse_unit_second")


def contents(folder):
    return {path.name: path.read_bytes() for path in sorted(Path(folder).iterdir()) if path.is_file()}


@pytest.fixture
def views(tmp_path):
    """Copies of the committed views, which the commands below write over."""
    for folder in ("xschem", "netlist"):
        shutil.copytree(folder, tmp_path / folder)
    return tmp_path


def design(tmp_path, text):
    path = tmp_path / "drawn.toml"
    path.write_text(text)
    return path


def wider_pair():
    return re.sub(r"(?m)^fingers = \d+$", "fingers = 24", DESIGN.read_text(), count=1)


def schematics(views, design_path, *cells):
    return cli.main(["schematics", "--design", str(design_path), "--schematics", str(views / "xschem"),
                     "--netlists", str(views / "netlist"), *cells])


def assert_untouched(views):
    assert contents(views / "xschem") == contents("xschem")
    assert contents(views / "netlist") == contents("netlist")


def test_missing_size_leaves_every_view(views, capsys):
    text = re.sub(r"(?m)^pullup_length = .*\n", "", wider_pair())
    path = design(views, text)
    assert schematics(views, path) == 1
    captured = capsys.readouterr()
    assert captured.err == f"ovaltank: {path}: [coarse_unit] pullup_length is missing\n"
    assert captured.out == ""
    assert_untouched(views)


def test_unknown_cell_leaves_every_view(views, capsys):
    assert schematics(views, design(views, wider_pair()), "vco10g_pair", "bogus") == 1
    assert capsys.readouterr().err == ("ovaltank: no schematic template for bogus; the cells are "
                                       "vco10g_pair, vco10g_coarse_unit, vco10g_spiral, vco10g_fine, vco10g_varactor, vco10g_varactor_b, vco10g_tail, vco10g_coarse, "
                                       "vco10g_pair_second, vco10g_coarse_unit_second, vco10g_coarse_second, vco10g_fine_second, vco10g_varactor_second, vco10g_varactor_b_second\n")
    assert_untouched(views)


def test_xschem_failure_on_the_last_cell_leaves_every_view(views, capsys, monkeypatch):
    bin_folder = views / "bin"
    bin_folder.mkdir()
    xschem = bin_folder / "xschem"
    xschem.write_text("#!/bin/sh\n"
                      "case \"$*\" in *vco10g_spiral.sch) echo 'cannot open symbol' >&2; exit 3 ;; esac\n"
                      f"exec {shutil.which('xschem')} \"$@\"\n")
    xschem.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    assert schematics(views, design(views, wider_pair())) == 1
    assert capsys.readouterr().err == ("ovaltank: xschem failed on vco10g_spiral.sch with exit status 3: "
                                       "cannot open symbol\n")
    assert_untouched(views)


def test_schematics_need_the_kit(views, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    assert schematics(views, design(views, wider_pair())) == 1
    assert capsys.readouterr().err == ("ovaltank: PDK_ROOT is not set; "
                                       "the kit's xschem symbols are needed for pin positions\n")
    assert_untouched(views)


def test_schematics_write_both_views_of_a_change(views, capsys):
    assert schematics(views, design(views, wider_pair())) == 0
    written = [line.removeprefix("wrote ") for line in capsys.readouterr().out.splitlines()]
    assert sorted(Path(path).name for path in written) == sorted([f"{cell}.sch" for cell in CELLS]
                                                                 + [f"{cell}.spice" for cell in CELLS]
                                                                 + [f"{cell}.sym" for cell in SYMBOLS])
    assert "ng=24" in (views / "xschem" / "vco10g_pair.sch").read_text()
    assert "ng=24" in (views / "netlist" / "vco10g_pair.spice").read_text()
    changed = {name for name, text in {**contents(views / "xschem"), **contents(views / "netlist")}.items()
               if text != (Path("xschem" if name.endswith((".sch", ".sym")) else "netlist") / name).read_bytes()}
    # the second pair replaces only the finger width, so it follows the first pair's finger count
    assert changed == {"vco10g_pair.sch", "vco10g_pair.spice", "vco10g_pair_second.sch", "vco10g_pair_second.spice"}


def test_place_writes_nothing_when_one_file_fails(tmp_path):
    kept = tmp_path / "kept.txt"
    kept.write_text("before\n")
    (tmp_path / "blocked").write_text("a file where a folder is wanted\n")
    with pytest.raises(OSError):
        cli.place({kept: "after\n", tmp_path / "blocked" / "new.txt": "new\n"})
    assert kept.read_text() == "before\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["blocked", "kept.txt"]


def test_place_keeps_the_mode_of_a_file_it_replaces(tmp_path):
    kept = tmp_path / "kept.txt"
    kept.write_text("before\n")
    kept.chmod(0o640)
    cli.place({kept: "after\n", tmp_path / "new.txt": b"new\n"})
    assert kept.read_text() == "after\n" and kept.stat().st_mode & 0o777 == 0o640
    assert (tmp_path / "new.txt").stat().st_mode & 0o777 == 0o644


def spiral(tmp_path, design_path, gds):
    return cli.main(["spiral", "--design", str(design_path), "--gds", str(gds),
                     "--model", str(tmp_path / "out" / "inductor3.spice"),
                     "--extracted", str(tmp_path / "out" / "vco10g_spiral.spice")])


def test_spiral_names_a_missing_size(tmp_path, capsys):
    path = design(tmp_path, re.sub(r"(?m)^width = .*\n", "", DESIGN.read_text()))
    assert spiral(tmp_path, path, tmp_path / "vco10g_spiral.gds") == 1
    assert capsys.readouterr().err == f"ovaltank: {path}: [spiral] width is missing\n"
    assert not (tmp_path / "out").exists()


def test_spiral_names_a_missing_layout(tmp_path, capsys):
    gds = tmp_path / "vco10g_spiral.gds"
    assert spiral(tmp_path, DESIGN, gds) == 1
    assert capsys.readouterr().err == f"ovaltank: no layout at {gds}; run `ovaltank layout vco10g_spiral` first\n"
    assert not (tmp_path / "out").exists()


def test_spiral_names_a_garbled_layout(tmp_path, capsys):
    gds = tmp_path / "vco10g_spiral.gds"
    gds.write_bytes(b"not a layout\n")
    assert spiral(tmp_path, DESIGN, gds) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"ovaltank: cannot read {gds}: ") and error.count("\n") == 1
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("cell, missing", [("vco10g_pair", "no TopMetal2"),
                                           ("vco10g_coarse", "no port LA or LB on TopMetal1")])
def test_spiral_names_a_layout_without_a_spiral(tmp_path, capsys, cell, missing):
    assert cli.main(["layout", "--out", str(tmp_path / "gds"), cell]) == 0
    capsys.readouterr()
    gds = tmp_path / "gds" / f"{cell}.gds"
    assert spiral(tmp_path, DESIGN, gds) == 1
    assert capsys.readouterr().err == f"ovaltank: no TopMetal2 spiral in {gds}: its top cell {cell} has {missing}\n"
    assert not (tmp_path / "out").exists()


def test_spiral_writes_the_model_and_its_extraction(tmp_path, capsys):
    assert cli.main(["layout", "--out", str(tmp_path / "gds"), "vco10g_spiral"]) == 0
    assert spiral(tmp_path, DESIGN, tmp_path / "gds" / "vco10g_spiral.gds") == 0
    assert ".subckt inductor3 LA LC LB B" in (tmp_path / "out" / "inductor3.spice").read_text()
    assert "XL1 LA LC LB VSS inductor3" in (tmp_path / "out" / "vco10g_spiral.spice").read_text()
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["inductor3.spice", "vco10g_spiral.spice"]
