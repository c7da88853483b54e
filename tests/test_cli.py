import os
import re
import shutil
from pathlib import Path

import pytest

from ovaltank import cli
from ovaltank.inputs import runs_folder

DESIGN = Path("design/drawn.toml")
CELLS = ("vco10g_pair", "vco10g_coarse_unit", "vco10g_spiral", "vco10g_fine", "vco10g_varactor", "vco10g_varactor_b", "vco10g_tail", "vco10g_coarse",
         "vco10g_pair_second", "vco10g_coarse_unit_second", "vco10g_coarse_second", "vco10g_fine_second",
         "vco10g_varactor_second", "vco10g_varactor_b_second", "vco10g_tail_second",
         "vco10g_coarse_unit_narrow", "vco10g_coarse_narrow")
SYMBOLS = ("vco10g_coarse_unit", "vco10g_coarse_unit_second", "vco10g_coarse_unit_narrow")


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
                                       "vco10g_pair_second, vco10g_coarse_unit_second, vco10g_coarse_second, vco10g_fine_second, vco10g_varactor_second, vco10g_varactor_b_second, vco10g_tail_second, "
                                       "vco10g_coarse_unit_narrow, vco10g_coarse_narrow\n")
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


# outputs checked before anything is written

def leftovers(folder):
    return sorted(path.name for path in Path(folder).rglob("*.part"))


def test_place_refuses_a_folder_before_staging(tmp_path):
    kept = tmp_path / "kept.txt"
    kept.write_text("before\n")
    (tmp_path / "doc").mkdir()
    with pytest.raises(cli.OutputError, match=rf"^{re.escape(str(tmp_path / 'doc'))} is a folder, not a file$"):
        cli.place([(kept, "after\n"), (tmp_path / "doc", "text\n")])
    assert kept.read_text() == "before\n" and leftovers(tmp_path) == []


def test_place_refuses_two_outputs_on_one_path(tmp_path):
    same = tmp_path / "same.txt"
    with pytest.raises(cli.OutputError, match="same.txt is given for more than one output"):
        cli.place([(same, "first\n"), (tmp_path / "." / "same.txt", "second\n")])
    assert not same.exists() and leftovers(tmp_path) == []


def test_place_refuses_a_read_only_file(tmp_path):
    kept, other = tmp_path / "kept.txt", tmp_path / "other.txt"
    kept.write_text("before\n")
    other.write_text("before\n")
    other.chmod(0o444)
    with pytest.raises(cli.OutputError, match="other.txt is read-only"):
        cli.place([(kept, "after\n"), (other, "after\n")])
    assert kept.read_text() == other.read_text() == "before\n" and leftovers(tmp_path) == []


def test_place_names_the_target_under_a_file(tmp_path):
    (tmp_path / "blocked").write_text("a file where a folder is wanted\n")
    target = tmp_path / "blocked" / "deeper" / "new.txt"
    with pytest.raises(cli.OutputError, match=rf"cannot write {re.escape(str(target))}: .*blocked is a file"):
        cli.place([(target, "new\n")])


@pytest.fixture
def sized(tmp_path):
    """A copy of the chosen design and its document, which `ovaltank size` would rewrite."""
    out, doc = tmp_path / "vco10g.toml", tmp_path / "sizing.rst"
    out.write_text("committed design\n")
    doc.write_text("committed document\n")
    return out, doc


def size(out, doc, *options):
    return cli.main(["size", "--nearest", "--out", str(out), "--doc", str(doc), *options])


@pytest.mark.parametrize("option", ["--out", "--doc"])
def test_size_into_a_folder_writes_nothing(sized, tmp_path, capsys, option):
    folder = tmp_path / "folder"
    folder.mkdir()
    out, doc = (folder, sized[1]) if option == "--out" else (sized[0], folder)
    assert size(out, doc) == 1
    assert capsys.readouterr().err == f"ovaltank: {folder} is a folder, not a file\n"
    assert [path.read_text() for path in sized] == ["committed design\n", "committed document\n"]
    assert leftovers(tmp_path) == []


def test_size_with_one_path_for_both_outputs_writes_nothing(tmp_path, capsys):
    same = tmp_path / "same.txt"
    assert size(same, same) == 1
    assert capsys.readouterr().err == f"ovaltank: {same} is given for more than one output\n"
    assert not same.exists()


def test_size_keeps_a_read_only_design(sized, capsys):
    out, doc = sized
    out.chmod(0o444)
    assert size(out, doc) == 1
    assert capsys.readouterr().err == f"ovaltank: {out} is read-only\n"
    assert [path.read_text() for path in sized] == ["committed design\n", "committed document\n"]


@pytest.mark.parametrize("option", ["--sizing", "--drawn", "--table", "--tail", "--em", "--em-drawn", "--em-far",
                                    "--limits", "--calibration"])
def test_size_names_an_undecodable_input(sized, capsys, option):
    undecodable = Path(__file__).parent / "cases" / "undecodable.txt"
    assert size(*sized, option, str(undecodable)) == 1
    assert capsys.readouterr().err == f"ovaltank: {undecodable} is not UTF-8 text: byte 0xff at offset 0\n"
    assert [path.read_text() for path in sized] == ["committed design\n", "committed document\n"]


@pytest.mark.parametrize("line, message", [
    ("margin_pct = 1.5", r"\[coverage\] margin_pct is -5, where it must be at least 0 and below 100"),
    ("core_ma = 5.0", r"\[current\] core_ma is -5, where it must be above 0"),
])
def test_size_refuses_a_target_out_of_range_and_keeps_the_design(sized, tmp_path, capsys, line, message):
    text = Path("design/sizing.toml").read_text()
    assert text.count(line) == 1
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(line, line.split(" = ")[0] + " = -5.0"))
    assert size(*sized, "--sizing", str(path)) == 1
    assert re.fullmatch(rf"ovaltank: {re.escape(str(path))}: {message}\n", capsys.readouterr().err)
    assert [path.read_text() for path in sized] == ["committed design\n", "committed document\n"]


def test_runs_folder_under_a_file_fails(tmp_path):
    (tmp_path / "file").write_text("\n")
    runs_folder(tmp_path / "new" / "runs")
    runs_folder(tmp_path)
    for path in (tmp_path / "file", tmp_path / "file" / "runs"):
        with pytest.raises(ValueError, match=rf"the runs folder {re.escape(str(path))} cannot be made: .*file is a file"):
            runs_folder(path)


# the start-up calibration's command, refusals before any run

def calibrate(tmp_path, *options):
    return cli.main(["calibrate", "--out", str(tmp_path / "calibration.csv"), "--runs", str(tmp_path / "runs"),
                     *options])


def test_calibrate_names_a_missing_extracted_pair(tmp_path, capsys):
    missing = tmp_path / "extracted"
    assert calibrate(tmp_path, "--extracted", str(missing / "{cell}.spice")) == 1
    error = capsys.readouterr().err
    assert error.startswith("ovaltank: vco10g_pair: no pair netlist at ") and error.count("\n") == 1
    assert not (tmp_path / "calibration.csv").exists() and not (tmp_path / "runs").exists()


def test_calibrate_names_an_undecodable_design(tmp_path, capsys):
    undecodable = Path(__file__).parent / "cases" / "undecodable.txt"
    assert calibrate(tmp_path, "--design", str(undecodable)) == 1
    assert capsys.readouterr().err == f"ovaltank: {undecodable} is not UTF-8 text: byte 0xff at offset 0\n"


def test_calibrate_into_a_folder_writes_nothing(tmp_path, capsys):
    (tmp_path / "folder").mkdir()
    assert cli.main(["calibrate", "--out", str(tmp_path / "folder")]) == 1
    assert capsys.readouterr().err == f"ovaltank: {tmp_path / 'folder'} is a folder, not a file\n"
