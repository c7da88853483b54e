import re

import pytest

from ovaltank import schematic

DESIGN = "design/vco10g.toml"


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


@pytest.mark.parametrize("value, message", [("0.0", "positive"), ("-1.0", "positive"), ('"wide"', "not a number")])
def test_bad_size_is_named(tmp_path, value, message):
    text = open(DESIGN).read().replace("finger_width = 5.0", f"finger_width = {value}")
    with pytest.raises(ValueError, match=rf"\[pair\] finger_width.*{message}|{message}.*finger_width"):
        schematic.load_sizes(write_design(tmp_path, text))


def test_missing_section_is_named(tmp_path):
    text = open(DESIGN).read().split("[coarse_unit]")[0]
    with pytest.raises(ValueError, match="coarse_unit"):
        schematic.load_sizes(write_design(tmp_path, text))


def test_missing_size_is_named(tmp_path):
    text = re.sub(r"(?m)^switch_fingers = .*\n", "", open(DESIGN).read())
    with pytest.raises(Exception, match="switch_fingers"):
        schematic.render("vco10g_coarse_unit", schematic.load_sizes(write_design(tmp_path, text)))


def test_netlist_of_the_coarse_unit(tmp_path):
    written = schematic.write(DESIGN, tmp_path / "xschem", ["vco10g_coarse_unit"])
    text = schematic.netlist(written[0], tmp_path / "netlist").read_text()
    devices = device_lines(text)
    assert text.splitlines()[1].split() == [".subckt", "vco10g_coarse_unit", "P", "N", "B", "VDD", "VSS"]
    assert devices["XC1"][1:4] == ["P", "BP1", "cap_cmim"]
    assert devices["XC2"][1:4] == ["N", "BP2", "cap_cmim"]
    assert devices["XM0"][1:6] == ["BP1", "B", "BP2", "VSS", "sg13_lv_nmos"]
    assert devices["XM3"][1:6] == ["BP1", "B", "VDD", "VDD", "sg13_lv_pmos"]
    assert "sch_path" not in text
    assert all(" m=1" in line or not line.startswith("X") for line in text.splitlines())
