import re

import pytest

from ovaltank import schematic
from ovaltank.layout.sizes import SizeError
from ovaltank.spiral import Spiral

DESIGN = "design/drawn.toml"


def device_lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def write_design(tmp_path, text):
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path


def test_pair_sizes_come_from_the_design():
    sizes = schematic.load_sizes(DESIGN)
    text = schematic.render("vco10g_pair", sizes)
    width = sizes["pair"]["finger_width"] * sizes["pair"]["fingers"]
    assert f"w={width:g}u" in text
    assert f"ng={sizes['pair']['fingers']}" in text


def test_symbol_pins_of_the_kit_nmos():
    pins = schematic.symbol_pins(schematic.symbol_folder() / "sg13_lv_nmos.sym")
    assert pins == {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}


def test_symbol_without_pins_fails(tmp_path):
    path = tmp_path / "empty.sym"
    path.write_text("v {xschem version=3.4.6 file_version=1.2}\n")
    with pytest.raises(RuntimeError, match="no pins"):
        schematic.symbol_pins(path)


@pytest.mark.parametrize("value, message", [
    ("0.0", "[pair] finger_width must be positive, not 0.0"),
    ("-1.0", "[pair] finger_width must be positive, not -1.0"),
    ('"wide"', "[pair] finger_width is not a length in um: 'wide'"),
    ("inf", "[pair] finger_width is not a finite length: inf"),
    ("5.0013", "[pair] finger_width: 5.0013 um is not on the 5 nm grid"),
])
def test_bad_size_is_named(tmp_path, value, message):
    text = re.sub(r"(?m)^finger_width = \S+$", f"finger_width = {value}", open(DESIGN).read(), count=1)
    with pytest.raises(SizeError, match=re.escape(message)):
        schematic.load_sizes(write_design(tmp_path, text))


def test_missing_section_is_named(tmp_path):
    text = open(DESIGN).read().split("[coarse_unit]")[0]
    with pytest.raises(SizeError, match=r"no \[coarse_unit\] section"):
        schematic.load_sizes(write_design(tmp_path, text))


def test_missing_size_is_named(tmp_path):
    text = re.sub(r"(?m)^switch_fingers = .*\n", "", open(DESIGN).read())
    with pytest.raises(SizeError, match=r"\[coarse_unit\] switch_fingers is missing"):
        schematic.load_sizes(write_design(tmp_path, text))


def test_missing_design_file_is_named(tmp_path):
    with pytest.raises(SizeError, match=r"absent\.toml: cannot read the design file: No such file or directory"):
        schematic.load_sizes(tmp_path / "absent.toml")


def test_garbled_design_file_is_named(tmp_path):
    text = open(DESIGN).read().replace("[coarse_unit]", "[coarse_unit")
    with pytest.raises(SizeError, match=r"design\.toml: Expected ']'"):
        schematic.load_sizes(write_design(tmp_path, text))


def test_section_that_is_a_value_is_named(tmp_path):
    text = re.sub(r"\[pair\]\n(.+\n)+", "pair = 3\n", open(DESIGN).read(), count=1)
    with pytest.raises(SizeError, match=r"design\.toml: pair is not a section"):
        schematic.load_sizes(write_design(tmp_path, text))


def test_size_the_loader_does_not_check_is_named():
    loaded = schematic.load_sizes(DESIGN)
    del loaded["coarse_unit"]["pullup_length"]
    with pytest.raises(SizeError, match=r"\[coarse_unit\] pullup_length, which ovaltank.layout.sizes does not check"):
        schematic.render("vco10g_coarse_unit", loaded)


def test_spiral_inner_diameter_is_the_drawn_spirals():
    spiral = schematic.load_sizes(DESIGN)["spiral"]
    drawn = Spiral(spiral["turns"], spiral["width"], spiral["spacing"], spiral["outer_diameter"])
    assert spiral["inner_diameter"] == drawn.inner_diameter
    assert f"d={drawn.inner_diameter:.6g}u" in schematic.render("vco10g_spiral", schematic.load_sizes(DESIGN))


def test_spiral_without_inside_is_named(tmp_path):
    text = open(DESIGN).read().replace("outer_diameter = 110.0", "outer_diameter = 30.0")
    with pytest.raises(SizeError, match=r"design\.toml: \[spiral\] spiral "):
        schematic.load_sizes(write_design(tmp_path, text))


def test_unknown_cell_is_named():
    with pytest.raises(ValueError, match="no schematic template for bogus"):
        schematic.views(DESIGN, ["vco10g_pair", "bogus"])


def test_netlist_of_the_coarse_unit():
    text = schematic.views(DESIGN, ["vco10g_coarse_unit"])["vco10g_coarse_unit"][1]
    devices = device_lines(text)
    assert text.splitlines()[1].split() == [".subckt", "vco10g_coarse_unit", "P", "N", "B", "VDD", "VSS"]
    assert devices["XC1"][1:4] == ["P", "BP1", "cap_cmim"]
    assert devices["XC2"][1:4] == ["N", "BP2", "cap_cmim"]
    assert devices["XM0"][1:6] == ["BP1", "B", "BP2", "VSS", "sg13_lv_nmos"]
    assert devices["XM3"][1:6] == ["BP1", "B", "VDD", "VDD", "sg13_lv_pmos"]
    assert "sch_path" not in text
    assert all(" m=1" in line or not line.startswith("X") for line in text.splitlines())


# the second drawn sizes

def test_second_netlists_carry_their_names_and_sizes():
    made = schematic.views(DESIGN, ["vco10g_pair_second", "vco10g_coarse_second", "vco10g_varactor_second",
                                    "vco10g_fine_second", "vco10g_tail_second"])
    pair = made["vco10g_pair_second"][1]
    assert pair.splitlines()[0] == "* generated by ovaltank.schematic from vco10g_pair.sch.j2; edit the template, not this file"
    assert pair.splitlines()[1].split()[:2] == [".subckt", "vco10g_pair_second"]
    assert device_lines(pair)["XMA"][5:9] == ["sg13_lv_nmos", "w=49.92u", "l=0.13u", "ng=32"]
    bank = made["vco10g_coarse_second"][1]
    units = [line for line in device_lines(bank).values() if line[0].startswith("XB")]
    assert len(units) == 15 and {line[-1] for line in units} == {"vco10g_coarse_unit_second"}
    varactor = device_lines(made["vco10g_varactor_second"][1])
    assert varactor["XMA1"][6:9] == ["w=2u", "l=0.4u", "ng=4"]
    assert varactor["XMB1"][6:9] == ["w=4u", "l=0.5u", "ng=4"]
    assert varactor["XCB1"][4:6] == ["w=9.9u", "l=9.9u"]
    assert device_lines(made["vco10g_fine_second"][1])["XMP0_0"][6] == "w=1u"
    tail = made["vco10g_tail_second"][1]
    assert tail.splitlines()[1].split()[:2] == [".subckt", "vco10g_tail_second"]
    devices = device_lines(tail)
    assert len(devices) == 30
    assert devices["XR3_0"][4:7] == ["rppd", "w=2u", "l=9.5u"]
    assert devices["XM0_0"][5:9] == ["sg13_lv_nmos", "w=12u", "l=0.13u", "ng=6"]


def test_second_unit_symbol_names_its_own_subcircuit():
    symbols = schematic.symbols(DESIGN)
    assert "vco10g_coarse_unit.sym.j2" in symbols["vco10g_coarse_unit_second"]
    assert symbols["vco10g_coarse_unit_second"] == symbols["vco10g_coarse_unit"]


def test_narrow_netlists_carry_their_names_and_sizes():
    made = schematic.views(DESIGN, ["vco10g_coarse_narrow"])
    bank = made["vco10g_coarse_narrow"][1]
    lines = bank.splitlines()
    assert lines[1].split() == [".subckt", "vco10g_coarse_narrow", "P", "N", "COARSE3", "COARSE2", "COARSE1",
                                "COARSE0", "VDD", "VSS"]
    units = [line for line in device_lines(bank).values() if line[0].startswith("XB")]
    assert len(units) == 15 and {line[-1] for line in units} == {"vco10g_coarse_unit_narrow"}
    assert not any("m=" in " ".join(line) for line in units)
    # xschem descends into the narrow unit, whose switch alone differs from the first unit's
    unit = bank[bank.index(".subckt vco10g_coarse_unit_narrow"):]
    assert device_lines(unit)["XM0"][5:9] == ["sg13_lv_nmos", "w=12u", "l=0.13u", "ng=4"]
    assert device_lines(unit)["XC1"][4:6] == ["w=5.8u", "l=5.8u"]


def test_design_without_narrow_unit_has_no_narrow_schematic(tmp_path):
    text = re.sub(r"(?ms)^\[narrow\.coarse_unit\].*", "", open(DESIGN).read())
    with pytest.raises(SizeError, match=r"no \[narrow.coarse_unit\] section for vco10g_coarse_unit_narrow"):
        schematic.views(write_design(tmp_path, text), ["vco10g_coarse_unit_narrow"])


def test_design_without_second_sizes_has_no_second_schematic(tmp_path):
    text = re.sub(r"(?ms)^\[second\.pair\].*", "", open(DESIGN).read())
    with pytest.raises(SizeError, match=r"no \[second.pair\] section for vco10g_pair_second"):
        schematic.views(write_design(tmp_path, text), ["vco10g_pair_second"])
