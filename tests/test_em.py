import cmath
import math
import shutil
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from ovaltank import em
from ovaltank.layout import cells, sizes
from ovaltank.spiral import Spiral

from test_inductor import ac_impedance

CASES = Path(__file__).parent / "cases"
DESIGN = "design/drawn.toml"
C0 = 299792458.0
ETA0 = 376.730313


def box(x1, y1, x2, y2):
    return ((((x1, y1), (x2, y1), (x2, y2), (x1, y2)),),)


def strip(case):
    """A strip of perfect conductor over the ground plane at z = 0, shorted to it at its far end, in a shielded box."""
    w, h, t, length, margin = (case[key] for key in ("width", "height", "thickness", "length", "margin"))
    blocks = (
        em.Block("air", em.Material(1.0), box(-w / 2 - margin, -margin / 2, w / 2 + margin, length + t + margin / 2),
                 0.0, h + t + margin),
        em.Block("strip", em.Material(1.0, None), box(-w / 2, 0.0, w / 2, length), h, h + t, metal=True),
        em.Block("short", em.Material(1.0, None), box(-w / 2, length, w / 2, length + t), 0.0, h + t, metal=True),
    )
    port = em.Port((-w / 2, 0.0, 0.0), (w, 0.0, 0.0), (0.0, 0.0, h), "+Z")
    return em.Structure(blocks, port, "PEC", {"air": 30.0})


def hand_inductance(case):
    """Shorted microstrip in air: Hammerstad and Jensen's Z0 with their thickness correction, Z = j Z0 tan(beta l)."""
    u, t = case["width"] / case["height"], case["thickness"] / case["height"]
    u += t / math.pi * math.log(1.0 + 4.0 * math.e / (t / math.tanh(math.sqrt(6.517 * u)) ** 2))
    f = 6.0 + (2.0 * math.pi - 6.0) * math.exp(-((30.666 / u) ** 0.7528))
    z0 = ETA0 / (2.0 * math.pi) * math.log(f / u + math.sqrt(1.0 + (2.0 / u) ** 2))
    omega = 2.0 * math.pi * case["frequency"]
    return z0 * math.tan(omega / C0 * case["length"] * 1e-6) / omega


@pytest.fixture(scope="module")
def strip_case():
    return tomllib.loads((CASES / "em_strip.toml").read_text())


@pytest.fixture(scope="module")
def spiral_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("spiral") / "vco10g_spiral.gds"
    cells.build("vco10g_spiral", sizes.load(DESIGN)).write(str(path))
    return path


# the strip against its hand value


def test_strip_inductance_matches_hand_calculation(strip_case, tmp_path):
    points = em.solve(strip(strip_case), tmp_path / "strip", strip_case["mesh"], (strip_case["frequency"],))
    assert len(points) == 1
    hand = hand_inductance(strip_case)
    assert hand == pytest.approx(110.85e-12, rel=1e-3)
    assert points[0].inductance == pytest.approx(hand, rel=0.05)
    assert points[0].elements > 0 and points[0].memory > 0.0


# stack and materials


def test_stack_heights_follow_the_itf_file():
    kit = em.stack()
    assert kit.bottom["TopMetal1"] == pytest.approx(6.83)
    assert kit.bottom["TopMetal2"] == pytest.approx(11.63)
    assert kit.thickness["TopMetal2"] == pytest.approx(3.0)
    assert kit.dielectric_top == pytest.approx(14.63)
    assert 4.1 < kit.permittivity < 4.2


def test_garbled_itf_fails_by_line():
    with pytest.raises(ValueError, match="line 6 is not a layer"):
        em.stack(CASES / "em_garbled.itf")


def test_itf_without_topmetal2_fails():
    with pytest.raises(ValueError, match="no CONDUCTOR TopMetal2"):
        em.stack(CASES / "em_no_topmetal2.itf")


def test_missing_itf_fails(tmp_path):
    with pytest.raises(ValueError, match="no ITF file"):
        em.stack(tmp_path / "none.itf")


def test_conductivity_from_sheet_resistance_and_thickness():
    assert em.metal_conductivity("TopMetal2") == pytest.approx(1.0 / (0.011 * 3e-6))
    assert em.metal_conductivity("TopMetal1") == pytest.approx(1.0 / (0.018 * 2e-6))
    # one 0.9 um cut, 2.8 um tall, carries 1.1 ohm
    sigma = em.via_conductivity(0.81, 2.8)
    assert 2.8e-6 / (sigma * 0.81e-12) == pytest.approx(1.1)


# the drawn spiral


def test_spiral_structure_has_its_port_between_the_pins(spiral_gds):
    structure, kit = em.spiral_structure(em.read_spiral(spiral_gds))
    names = [block.name for block in structure.blocks]
    assert names[:6] == ["bulk", "epi", "dielectric", "air", "TopMetal1", "TopMetal2"]
    assert sum(name.startswith("TopVia2_") for name in names) == 64
    assert structure.port.corner[2] == pytest.approx(kit.bottom["TopMetal1"])
    assert structure.port.first[0] == pytest.approx(14.0)
    assert structure.port.second[2] == pytest.approx(2.0)


def test_spiral_domain_reaches_200_um_beyond_the_cell_and_300_um_above_the_metal(spiral_gds):
    # the domain in which design/spiral_em_drawn.csv was solved, as doc/spiral.rst states it
    layout = em.read_spiral(spiral_gds)
    structure, kit = em.spiral_structure(layout)
    air = next(block for block in structure.blocks if block.name == "air")
    assert air.bottom == pytest.approx(kit.bottom["TopMetal2"] + kit.thickness["TopMetal2"])
    assert air.top - air.bottom == pytest.approx(300.0)
    bounds = layout.top_cell().dbbox()
    [[ring]] = air.polygons
    assert min(x for x, _ in ring) == pytest.approx(bounds.left - 200.0)
    assert max(x for x, _ in ring) == pytest.approx(bounds.right + 200.0)
    assert min(y for _, y in ring) == pytest.approx(bounds.bottom - 200.0)
    assert max(y for _, y in ring) == pytest.approx(bounds.top + 200.0)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ValueError, match="no layout at"):
        em.read_spiral(tmp_path / "vco10g_spiral.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "vco10g_spiral.gds"
    path.write_text("not a layout")
    with pytest.raises(ValueError, match="cannot read"):
        em.read_spiral(path)


@pytest.mark.parametrize("layer", ["TopVia2", "TopMetal1", "TopMetal2"])
def test_missing_layer_fails(spiral_gds, tmp_path, layer):
    layout = kdb.Layout()
    layout.read(str(spiral_gds))
    layout.clear_layer(layout.find_layer(*em.LAYERS[layer]))
    path = tmp_path / "cut.gds"
    layout.write(str(path))
    with pytest.raises(ValueError, match=f"no {layer}"):
        em.spiral_structure(em.read_spiral(path))


# tools and solves that fail


def test_missing_palace_fails(strip_case, tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda *arguments, **keywords: None)
    with pytest.raises(RuntimeError, match="palace is not installed"):
        em.solve(strip(strip_case), tmp_path, strip_case["mesh"], (1e9,))


def test_missing_gmsh_fails(strip_case, tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "gmsh", None)
    with pytest.raises(RuntimeError, match="gmsh is not installed"):
        em.solve(strip(strip_case), tmp_path, strip_case["mesh"], (1e9,))


FAKE = """import json, sys
from pathlib import Path
config = json.loads(Path(sys.argv[-1]).read_text())
output = Path(config["Problem"]["Output"])
output.mkdir(parents=True, exist_ok=True)
header = "f (GHz), |S[1][1]| (dB), arg(S[1][1]) (deg.)"
{body}
"""

BODIES = {
    "exit": ('print("Error: the mesh is broken"); sys.exit(3)', "exit code 3"),
    "silent": ("pass", "wrote no port-S.csv"),
    "unconverged": ('print("Linear solver did not converge, norm(Ax-b)/norm(b) = 1e-2"); '
                    '(output / "port-S.csv").write_text(header + "\\n1, -0.1, 170\\n")', "did not converge"),
    "active": ('(output / "port-S.csv").write_text(header + "\\n1, 0.5, 170\\n")', "not passive"),
    "other_frequency": ('(output / "port-S.csv").write_text(header + "\\n2, -0.1, 170\\n")',
                        "not \\[1.0\\] GHz"),
}


@pytest.mark.parametrize("kind", sorted(BODIES))
def test_failed_solve_fails(strip_case, tmp_path, monkeypatch, kind):
    body, message = BODIES[kind]
    fake = tmp_path / "palace"
    fake.write_text(f"#!{sys.executable}\n" + FAKE.format(body=body))
    fake.chmod(0o755)
    monkeypatch.setattr(em, "palace_command", lambda: str(fake))
    coarse = dict(strip_case, mesh=8.0)
    with pytest.raises(RuntimeError, match=message):
        em.solve(strip(coarse), tmp_path / "run", coarse["mesh"], (1e9,))


# port figures


def test_s11_file_is_read():
    rows = em.read_s11(CASES / "em_port_S.csv")
    assert [f for f, _ in rows] == [1e9, 10e9]
    assert abs(rows[1][1]) == pytest.approx(10 ** (-0.9 / 20))
    assert math.degrees(cmath.phase(rows[1][1])) == pytest.approx(106.0)


@pytest.mark.parametrize("name, message", [
    ("em_port_S_garbled.csv", "unparsed line"),
    ("em_port_S_no_column.csv", "no f, \\|S\\[1\\]\\[1\\]\\|"),
    ("em_port_S_nan.csv", "non-finite"),
    ("em_port_S_missing.csv", "wrote no"),
])
def test_bad_s11_file_fails(name, message):
    with pytest.raises(RuntimeError, match=message):
        em.read_s11(CASES / name)


def test_impedance_sense():
    z = complex(3.4, 37.0)
    s11 = (z - 50.0) / (z + 50.0)
    assert em.impedance(s11) == pytest.approx(z)
    point = em.Point(10e9, em.impedance(s11), 2.0, 1, 1.0, 1.0, "run")
    assert point.inductance == pytest.approx(37.0 / (2 * math.pi * 10e9))
    assert point.q == pytest.approx(37.0 / 3.4)
    assert em.impedance(0.0) == pytest.approx(50.0)
    with pytest.raises(RuntimeError, match="open circuit"):
        em.impedance(1.0)


# convergence between mesh sizes


def points(inductance_ratio, resistance_ratio):
    coarse = em.Point(10e9, complex(3.0 * resistance_ratio, 37.0 * inductance_ratio), 2.0, 1, 1.0, 1.0, "coarse")
    fine = em.Point(10e9, complex(3.0, 37.0), 1.5, 2, 1.0, 1.0, "fine")
    return [coarse, fine]


@pytest.mark.parametrize("order", [1, -1])
def test_convergence_just_inside_passes(order):
    assert em.converged(points(1.0099, 1.0299)[::order]) == []
    assert em.converged(points(0.9901, 0.9701)[::order]) == []


@pytest.mark.parametrize("order", [1, -1])
def test_convergence_just_outside_fails(order):
    assert em.converged(points(1.0101, 1.0)[::order]) == ["L moves 1.01% at 10 GHz"]
    assert em.converged(points(1.0, 0.9699)[::order]) == ["R moves 3.01% at 10 GHz"]


def test_convergence_needs_two_sizes():
    with pytest.raises(ValueError, match="two mesh sizes"):
        em.convergence(points(1.0, 1.0)[:1])


# the command


def test_command_refuses_a_layout_of_another_design_and_writes_nothing(spiral_gds, tmp_path, capsys):
    from ovaltank import cli

    table = tmp_path / "spiral_em.csv"
    far = CASES / "em_spiral_far.toml"
    code = cli.main(["em", "--design", str(far), "--gds", str(spiral_gds), "--runs", str(tmp_path / "runs"),
                     "--table", str(table)])
    assert code == 1
    assert capsys.readouterr().err == (f"ovaltank: {spiral_gds} is not the spiral of [spiral] in {far}: they differ "
                                       "on TopMetal1, TopVia2, TopMetal2\n")
    assert not table.exists() and not (tmp_path / "runs").exists()


def test_table_names_its_spiral_for_the_sizing(tmp_path):
    from ovaltank import sizing

    section = sizes.read(CASES / "em_spiral_far.toml")["spiral"]
    line = em.geometry_line(section, "tests/cases/em_spiral_far.toml")
    assert line == ("# spiral: turns 2, width 20 um, spacing 2 um, outer diameter 200 um, lead length 20 um, drawn "
                    "from the [spiral] of tests/cases/em_spiral_far.toml")
    points = [em.Point(f, complex(2.0, 2 * math.pi * f * 600e-12), mesh, 10, 1.0, 1.0, f"spiral_h{mesh:g}")
              for mesh in (3.0, 2.5) for f in (8.5e9, 10e9)]
    path = tmp_path / "spiral_em_far.csv"
    path.write_text(em.table_text(points, "a probe", line))
    assert len(em.read_table(path)) == 4
    solved = sizing.read_solved_spiral(path)
    assert solved.spiral == Spiral(turns=2, width=20.0, spacing=2.0, outer_diameter=200.0)
    assert solved.lead_length == 20.0
    assert solved.em_ratio == pytest.approx(600e-12 / solved.spiral.inductance, rel=1e-5)


def test_command_without_layout_fails_and_writes_nothing(tmp_path, capsys):
    from ovaltank import cli

    table = tmp_path / "spiral_em.csv"
    code = cli.main(["em", "--gds", str(tmp_path / "vco10g_spiral.gds"), "--runs", str(tmp_path / "runs"),
                     "--table", str(table)])
    assert code == 1
    assert "no layout at" in capsys.readouterr().err
    assert not table.exists()


# the committed tables, and the drawn spiral's against the closed form and the model


def spiral_em():
    return em.read_table("design/spiral_em_drawn.csv")


def finest(points, frequency):
    return min((p for p in points if p.frequency == frequency), key=lambda p: p.mesh)


def model_impedance(frequency):
    return ac_impedance(Path("netlist/inductor3.spice").read_text(), frequency)


@pytest.mark.parametrize("table", ["design/spiral_em.csv", "design/spiral_em_drawn.csv", "design/spiral_em_far.csv"])
def test_committed_tables_are_converged(table):
    assert em.converged(em.read_table(table)) == []


UNSOLVED_CHOICE = pytest.mark.xfail(strict=True, reason="the sizing chose w 15, d 130 um, whose solve is not "
                                    "understood yet (signoff/pending, ovaltank:model:spiral_em_chosen)")


@pytest.mark.parametrize("table, design", [pytest.param("design/spiral_em.csv", "design/vco10g.toml",
                                                        marks=UNSOLVED_CHOICE),
                                           ("design/spiral_em_drawn.csv", DESIGN),
                                           ("design/spiral_em_far.csv", "tests/cases/em_spiral_far.toml")])
def test_committed_tables_name_the_spiral_of_their_design(table, design):
    line = next(line for line in Path(table).read_text().splitlines() if line.startswith("# spiral:"))
    assert line == em.geometry_line(sizes.read(design)["spiral"], design)


def test_doc_figures_are_those_of_the_committed_tables():
    from ovaltank import sizing

    rows = {}
    for line in Path("doc/spiral.rst").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("drawn", "chosen", "far") and "pH" in fields:
            rows[fields[0]] = fields[1:]
    drawn = sizing.read_solved_spiral("design/spiral_em_drawn.csv")
    expected = {}
    for name, table in (("drawn", "design/spiral_em_drawn.csv"), ("chosen", "design/spiral_em.csv"),
                        ("far", "design/spiral_em_far.csv")):
        solved = sizing.read_solved_spiral(table)
        closed = solved.spiral.inductance * 1e12
        inductance = closed * solved.em_ratio
        scaled = drawn.resistance_at(10.0) * solved.squares / drawn.squares
        resistance = solved.resistance_at(10.0)
        expected[name] = [f"{closed:.2f}", "pH", f"{inductance:.2f}", "pH", f"{closed / inductance:.3f}",
                          f"{scaled:.3f}", "ohm", f"{resistance:.3f}", "ohm", f"{scaled / resistance:.3f}",
                          f"{resistance / solved.squares * 1e3:.1f}", "mohm"]
    assert rows == expected


def test_closed_form_inductance_within_3_percent_of_em_at_1ghz():
    design = sizes.load(DESIGN)["spiral"]
    spiral = Spiral(turns=design["turns"], width=design["width"] / 1000, spacing=design["spacing"] / 1000,
                    outer_diameter=design["outer_diameter"] / 1000)
    assert spiral.inductance == pytest.approx(finest(spiral_em(), 1e9).inductance, rel=0.03)


def test_model_q_within_10_percent_of_em_at_10ghz():
    model = model_impedance(10e9)
    assert model.imag / model.real == pytest.approx(finest(spiral_em(), 10e9).q, rel=0.10)


def test_model_inductance_within_10_percent_of_em_at_10ghz():
    model = model_impedance(10e9)
    assert model.imag / (2 * math.pi * 10e9) == pytest.approx(finest(spiral_em(), 10e9).inductance, rel=0.10)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "spiral_em.csv"
    path.write_text(",".join(em.HEADER) + "\n1,2,3\n")
    with pytest.raises(ValueError, match="unparsed line"):
        em.read_table(path)
    with pytest.raises(ValueError, match="no EM table"):
        em.read_table(tmp_path / "none.csv")
