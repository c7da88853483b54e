import os
import re
from pathlib import Path

import pytest
from pypdf import PdfReader, PdfWriter
from pypdf.errors import PyPdfError

from ovaltank import kit


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's files cannot be read"
    return Path(root) / "ihp-sg13g2"


def document(path: Path) -> str:
    """Text of a kit PDF, with its layout kept."""
    if not path.is_file():
        raise ValueError(f"kit document {path} is missing")
    try:
        pages = PdfReader(path, strict=True).pages
        text = "\n".join(page.extract_text(extraction_mode="layout") for page in pages)
    except PyPdfError as error:
        raise ValueError(f"pypdf could not read {path.name}: {error}") from error
    if not text.strip():
        raise ValueError(f"pypdf found no text in {path.name}")
    return text


def says(text: str, phrase: str) -> bool:
    """Whether text holds phrase, however its words are spaced.

    The layout rules are typeset without space characters, so pypdf runs many
    of their words together.
    """
    return re.search(r"\s*".join(map(re.escape, phrase.split())), text) is not None


def rule(rules: str, name: str) -> float:
    """Value of a layout rule, the last number on its line."""
    line = re.search(rf"^\s*{re.escape(name)}\s+(.*)$", rules, re.M)
    assert line, f"rule {name} is not in the layout rules"
    numbers = re.findall(r"(?<![\w.])\d+\.\d+|(?<![\w.])\d+(?![\w.])", line.group(1))
    assert numbers, f"rule {name} has no value in the layout rules"
    return float(numbers[-1])


@pytest.fixture(scope="module")
def specification() -> str:
    return document(kit_root() / "libs.doc/doc/SG13G2_os_process_spec.pdf")


@pytest.fixture(scope="module")
def rules() -> str:
    return document(kit_root() / "libs.doc/doc/SG13G2_os_layout_rules.pdf")


def magic_section(heading: str) -> str:
    """Block of the Magic extraction file from a variants line to the next."""
    text = (kit_root() / "libs.tech/magic/ihp-sg13g2-extract.tech").read_text()
    if heading not in text:
        raise ValueError(f"the Magic extraction file has no line {heading.strip()!r}")
    return re.split(r"^variants .*$", text.split(heading, 1)[1], maxsplit=1, flags=re.M)[0]


# model library

def test_device_voltage_limit():
    text = (kit_root() / "libs.tech/ngspice/models/sg13g2_moslv_parm.lib").read_text()
    limits = re.findall(r"\bV(?:GS|GD|GB|DS|DB|SB)_MAX\s*=\s*([-+0-9.eE]+)", text, re.I)
    assert len(limits) >= 12
    assert {float(value) for value in limits} == {kit.DEVICE_VOLTAGE_LIMIT}



def test_rppd_resistance():
    models = kit_root() / "libs.tech/ngspice/models"
    typical = re.search(r"^\.LIB res_typ\s*$(.*?)^\.ENDL", (models / "cornerRES.lib").read_text(), re.M | re.S)
    assert typical and float(re.search(r"\.param rsh_rppd\s*=\s*(\S+)", typical.group(1)).group(1)) == kit.RPPD["sheet"]
    text = (models / "resistors_mod.lib").read_text()
    subcircuit = re.search(r"^\.subckt rppd .*?^\.ends rppd", text, re.M | re.S).group(0)
    assert float(re.search(r"\+rzspec=(\S+)", subcircuit).group(1)) * 1e6 == pytest.approx(kit.RPPD["head"])
    assert re.search(r"\+weff=w\+(\S+)e-6", subcircuit).group(1) == "0.006"
    model = re.search(r"^\.model res_rppd r3_cmc(.*?)^\s*$", subcircuit, re.M | re.S).group(1)
    figures = dict(re.findall(r"^\+(\w+)=(\S+)", model, re.M))
    assert float(figures["xw"]) == kit.RPPD["width_bias"]
    assert float(figures["tc1"]) == kit.RPPD["tc1"] and float(figures["tc2"]) == kit.RPPD["tc2"]
    assert float(figures["tc1rc"]) == kit.RPPD["head_tc1"]
    assert figures["rc"] == "rz" and re.search(r"\+rz=rzspec/w-", subcircuit)

# process specification


def test_documents_carry_the_named_revisions(specification, rules):
    assert says(specification, kit.PROCESS_SPECIFICATION)
    assert says(rules, kit.LAYOUT_RULES)


def test_temperature_range(specification):
    assert re.search(r"temperature range -40°C < T < 125°C", specification)
    assert re.search(r"Electrical mea-\s*surements are typically performed at T0 = 27°C", specification)
    assert kit.MEASURED_TEMPERATURES == (-40.0, 125.0)
    assert kit.REFERENCE_TEMPERATURE == 27.0


def test_temperature_coefficients(specification):
    found = dict(re.findall(r"TC1RS(MET\d|TM\d)\s+ppm/K\s+(\d+)", specification))
    names = {f"MET{i}": f"Metal{i}" for i in range(1, 6)} | {"TM1": "TopMetal1", "TM2": "TopMetal2"}
    assert {names[k]: float(v) for k, v in found.items()} == {
        layer: pytest.approx(tc1 * 1e6)
        for layer, (tc1, _) in kit.METAL_TEMPERATURE_COEFFICIENTS.items()
        if layer in names.values()
    }
    assert all(tc2 == 0.0 for _, tc2 in kit.METAL_TEMPERATURE_COEFFICIENTS.values())


def test_cuts_have_no_temperature_coefficient(specification):
    # The specification's coefficients are of the metals, the poly resistors
    # and the MIM. Its contact and via table has none and no metal has a TC2,
    # so each cut keeps its resistance over temperature.
    names = set(re.findall(r"\b(TC\w+)\s+ppm/K", specification))
    assert "TC1RSMET1" in names
    assert not [name for name in names if re.search(r"CNT|CM1|VIA|TV|TC2RS", name)]
    table = re.search(r"^2\.14\s+Contact & Via Resistances\s*$(.*?)^2\.15\s", specification, re.M | re.S)
    assert table and "RVIA3" in table.group(1) and "ppm" not in table.group(1)
    cuts = {layer: kit.METAL_TEMPERATURE_COEFFICIENTS[layer] for layer in kit.CUT_CURRENT}
    assert cuts == dict.fromkeys(kit.CUT_CURRENT, (0.0, 0.0))


def test_sheet_resistance_thickness_and_vias(specification):
    metals = {f"MET{i}": f"Metal{i}" for i in range(1, 6)} | {"TM1": "TopMetal1", "TM2": "TopMetal2"}
    sheets = dict(re.findall(r"\bRS(MET\d|TM\d)\s+m\S*\s+[\d.]+\s+([\d.]+)\s+[\d.]+\s+A\.i", specification))
    assert {metals[k]: float(v) / 1000.0 for k, v in sheets.items()} == kit.SHEET_RESISTANCE
    thickness = dict(re.findall(r"\bT(MET\d|TM\d)\s+nm\s+(\d+)\s+A\.ag", specification))
    assert {metals[k]: float(v) / 1000.0 for k, v in thickness.items()} == kit.METAL_THICKNESS
    cuts = {"VIA1": "Via1", "VIA2": "Via2", "VIA3": "Via3", "VIA4": "Via4", "TV1": "TopVia1", "TV2": "TopVia2"}
    vias = dict(re.findall(r"\bR(VIA\d|TV\d)\s+\S*/VIA\s+[\d.]+\s+([\d.]+)", specification))
    assert {cuts[k]: float(v) for k, v in vias.items()} == kit.VIA_RESISTANCE


def test_current_limits(specification):
    metals = {f"M{i}": f"Metal{i}" for i in range(1, 8)}
    metals.update(M6="TopMetal1", M7="TopMetal2")
    fixed = dict(re.findall(r"\bIMAX(M\d)\s+mA\s+([\d.]+)\s+A\.v", specification))
    density = dict(re.findall(r"\bJMAX(M\d)\s+mA/µm\s+([\d.]+)\s+A\.v", specification))
    assert {metals[k]: float(v) for k, v in fixed.items()} == {
        layer: limit["fixed"] for layer, limit in kit.LINE_CURRENT.items() if limit["fixed"]}
    assert {metals[k]: float(v) for k, v in density.items()} == {
        layer: limit["per_um"] for layer, limit in kit.LINE_CURRENT.items()}
    cuts = {"CNT": "Cont", "VIA1": "Via1", "VIA2": "Via2", "VIA3": "Via3", "VIA4": "Via4", "TVIA1": "TopVia1",
            "TVIA2": "TopVia2"}
    found = dict(re.findall(r"\bJMAX(CNT|VIA\d|TVIA\d)\s+mA/(?:Cnt|Via)\s+([\d.]+)\s+A\.v", specification))
    assert {cuts[k]: float(v) for k, v in found.items()} == kit.CUT_CURRENT


def test_widths_the_current_limits_cover(specification, rules):
    metals = {f"M{i}": f"Metal{i}" for i in range(1, 6)}
    ranges = re.findall(r"\bIMAX(M\d)\s+mA\s+[\d.]+\s+A\.v\s+w = ([\d.]+)\s*(?:\.\.\.|…)\s*([\d.]+) µm", specification)
    wider = dict(re.findall(r"\bJMAX(M\d)\s+mA/µm\s+[\d.]+\s+A\.v\s+w > ([\d.]+) µm", specification))
    found = {metals[k]: (float(low), float(high)) for k, low, high in ranges}
    assert {metals[k]: float(v) for k, v in wider.items()} == {layer: high for layer, (_, high) in found.items()}

    # the top metals have no width range in the specification, so their
    # limits cover any width the layout rules allow
    found["TopMetal1"] = (rule(rules, "TM1.a"), 0.0)
    found["TopMetal2"] = (rule(rules, "TM2.a"), 0.0)
    assert found == {layer: (limit["narrowest"], limit["bound"]) for layer, limit in kit.LINE_CURRENT.items()}


def test_metal_thickness_gives_aluminium_resistivity():
    # rho = R_sheet t lands near aluminium's 2.7e-8 ohm m (the specification's
    # metals are Al), which catches a thickness in the wrong unit
    for layer, thickness in kit.METAL_THICKNESS.items():
        rho = kit.SHEET_RESISTANCE[layer] * thickness * 1e-6
        assert 2.5e-8 < rho < 5e-8, layer


# layout rules


def test_rules(rules):
    for name, value in kit.RULES.items():
        assert rule(rules, name) == value, name


def test_via_width_by_hand():
    # V1.a and Vn.a 0.19 um, TV1.a 0.42 um, TV2.a 0.90 um
    assert kit.VIA_WIDTH == {
        "Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.90,
    }


def test_layer_table(rules):
    table = {
        (name, purpose): (int(number), int(datatype))
        for name, purpose, number, datatype in re.findall(r"^\s*(\w+)\s+(\w+)\s+(\d+)\s+(\d+)\s", rules, re.M)
    }
    for name, numbers in kit.LAYERS.items():
        key = ("PWell", "block") if name == "PWellBlock" else (name, "drawing")
        assert table[key] == numbers, name
    assert table[("Metal1", "pin")][1] == kit.PIN_DATATYPE
    assert table[("Metal1", "text")][1] == kit.TEXT_DATATYPE
    assert table[("Metal1", "nofill")][1] == kit.NOFILL_DATATYPE


def test_layer_numbers_match_layer_properties():
    text = (kit_root() / "libs.tech/klayout/tech/sg13g2.lyp").read_text()
    table = dict(re.findall(r"<name>(\w+\.\w+)</name>\s*<source>(\d+/\d+)</source>", text))
    for name, (number, datatype) in kit.LAYERS.items():
        key = "PWell.block" if name == "PWellBlock" else f"{name}.drawing"
        assert table[key] == f"{number}/{datatype}", name


def test_database_unit_and_grid(rules):
    text = (kit_root() / "libs.tech/klayout/tech/sg13g2.lyt").read_text()
    assert float(re.search(r"<dbu>([\d.]+)</dbu>", text).group(1)) == kit.DBU
    assert says(rules, "All features are on a drawing grid of 5 nm")
    assert kit.GRID * kit.DBU == pytest.approx(0.005)


def test_via_metals_follow_the_stack():
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    assert list(kit.METALS) == order
    for index, via in enumerate(kit.VIA_METALS):
        assert kit.VIA_METALS[via] == (order[index], order[index + 1])


# Magic extraction file


def test_sheet_and_via_resistance_match_magic_extraction():
    typical = magic_section("\nvariants (),(lvs)\n")
    metals = {f"metal{i}": name for i, name in enumerate(kit.SHEET_RESISTANCE, start=1)}
    cuts = {f"via{i}": name for i, name in enumerate(kit.VIA_RESISTANCE, start=1)}
    found = {}
    for magic, value in re.findall(r"^\s*resist \(allm\d\)/(metal\d)\s+(\d+)", typical, re.M):
        found[metals[magic]] = float(value) / 1000.0
    for magic, value in re.findall(r"^\s*contact (via\d)\s+(\d+)", typical, re.M):
        found[cuts[magic]] = float(value) / 1000.0
    assert found == {**kit.SHEET_RESISTANCE, **kit.VIA_RESISTANCE}


def test_capacitance_matches_magic_extraction():
    nominal = magic_section("\nvariants ()\n# Nominal capacitances\n")

    def figures(pattern):
        found = re.findall(rf"^\s*{pattern}\s+([\d.]+)(?:\s+([\d.]+))?\s*$", nominal, re.M)
        assert found, pattern
        return [float(v) for v in found[0] if v]

    for name, (area, perimeter) in kit.SUBSTRATE_CAPACITANCE.items():
        magic = kit.MAGIC_CONDUCTORS[name]
        assert figures(f"defaultareacap\\s+{magic}") == [area], name
        assert figures(f"defaultperimeter\\s+{magic}") == [perimeter], name
    for (upper, lower), value in kit.OVERLAP.items():
        pattern = f"defaultoverlap\\s+{kit.MAGIC_CONDUCTORS[upper]}\\s+{kit.MAGIC_CONDUCTORS[lower]}"
        assert figures(pattern) == [value], (upper, lower)
    for name, (a, b) in kit.SIDEWALL.items():
        found = re.findall(rf"^\s*defaultsidewall\s+{kit.MAGIC_CONDUCTORS[name]}\s+([\d.]+)\s+(-?[\d.]+)\s*$", nominal, re.M)
        assert [tuple(map(float, pair)) for pair in found[:1]] == [(a, b)], name


# readers


def test_missing_document(tmp_path):
    with pytest.raises(ValueError, match="is missing"):
        document(tmp_path / "none.pdf")


def test_garbled_document(tmp_path):
    garbled = tmp_path / "garbled.pdf"
    garbled.write_text("%PDF-1.4 not a document")
    with pytest.raises(ValueError, match="pypdf could not read garbled.pdf"):
        document(garbled)


def test_truncated_document(tmp_path):
    whole = (kit_root() / "libs.doc/doc/SG13G2_os_process_spec.pdf").read_bytes()
    truncated = tmp_path / "truncated.pdf"
    truncated.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(ValueError, match="pypdf could not read truncated.pdf"):
        document(truncated)


def test_document_without_text(tmp_path):
    blank = tmp_path / "blank.pdf"
    writer = PdfWriter()
    writer.add_blank_page(width=595, height=842)
    writer.write(blank)
    with pytest.raises(ValueError, match="pypdf found no text in blank.pdf"):
        document(blank)


def test_phrase_spacing():
    assert says("SG13G2LayoutRulesRev. 0.4", "SG13G2 Layout Rules Rev. 0.4")
    assert not says("SG13G2 Layout Rules Rev. 0.3", "SG13G2 Layout Rules Rev. 0.4")
    assert not says("drawing grid of 50 nm", "drawing grid of 5 nm")


def test_missing_magic_section():
    with pytest.raises(ValueError, match="has no line 'variants \\(nokit\\)'"):
        magic_section("\nvariants (nokit)\n")
