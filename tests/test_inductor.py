import math
import subprocess

import klayout.db as db
import numpy as np
import pytest

from ovaltank import inductor
from ovaltank.layout import cells, sizes
from ovaltank.spiral import Spiral

DESIGN = "design/drawn.toml"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    design = sizes.load(DESIGN)
    path = tmp_path_factory.mktemp("spiral") / "vco10g_spiral.gds"
    cells.build("vco10g_spiral", design).write(str(path))
    geometry = {key: design["spiral"][key] for key in ("width", "spacing", "outer_diameter")}
    spiral = Spiral(turns=design["spiral"]["turns"], **{key: value / 1000 for key, value in geometry.items()})
    return spiral, path


@pytest.fixture(scope="module")
def model(drawn):
    spiral, path = drawn
    return inductor.characterise(spiral, path)


LAYOUTS = []


def one_rectangle(tmp_path, layers):
    layout = db.Layout()
    layout.dbu = 0.001
    LAYOUTS.append(layout)
    cell = layout.create_cell("bar")
    for name, box in layers.items():
        cell.shapes(layout.layer(*inductor.LAYER_NUMBERS[name])).insert(box)
    return cell


# model against an .ac run of it

def ac_impedance(model_text, frequency):
    deck = "\n".join([
        "inductor3 alone, LA driven, LB grounded, LC open",
        model_text,
        "X1 la lc 0 0 inductor3",
        "V1 la 0 dc 0 ac 1",
        f".ac lin 1 {frequency:g} {frequency:g}",
        ".control",
        "run",
        "let z = -v(la) / i(v1)",
        "let real_part = real(z)",
        "let imaginary_part = imag(z)",
        "echo impedance $&real_part $&imaginary_part",
        ".endc",
        ".end",
    ])
    result = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, timeout=60)
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "impedance":
            return complex(float(words[1]), float(words[2]))
    raise AssertionError(f"ngspice printed no impedance:\n{result.stdout}\n{result.stderr}")


def test_model_recovers_inductance_and_q(drawn, model):
    spiral, _ = drawn
    frequency = 10e9
    impedance = ac_impedance(inductor.model_text(spiral, model, "test"), frequency)
    inductance = impedance.imag / (2 * math.pi * frequency)
    quality = impedance.imag / impedance.real
    assert inductance == pytest.approx(spiral.inductance, rel=0.02)
    assert quality == pytest.approx(model.q(), rel=0.02)


def test_halves_add_to_the_expression(model):
    total = 2 * model.half_inductance * (1 + model.coupling)
    assert total == pytest.approx(model.inductance, rel=1e-9)


# coupling from the filament sum

def test_filament_total_near_the_expression(drawn):
    # the filament sum of the whole spiral is a second calculation of L: 588 pH from the expression
    spiral, _ = drawn
    first, second = (inductor._segments(line, 1.0) for line in inductor.centrelines(spiral, 11.0))
    floor = 0.2235 * (spiral.width + inductor.FILAMENT_THICKNESS)
    whole = (inductor._neumann(first, first, floor) + inductor._neumann(second, second, floor)
             + 2 * inductor._neumann(first, second, 0.0))
    assert whole == pytest.approx(spiral.inductance, rel=0.15)


def test_coupling_is_positive_and_below_one(model):
    # both halves carry the current the same way round, so the coupling adds
    assert 0.2 < model.coupling < 0.8


def test_straight_filament_hand_value():
    # a 100 um straight wire with a 1 um GMD: L = 2e-7 l (ln(2l/g) - 1) = 2e-11 (ln 200 - 1) H
    line = inductor._segments(np.array([(0.0, 0.0), (100.0, 0.0)]), 0.25)
    expected = 2e-7 * 100e-6 * (math.log(200.0) - 1.0)
    assert inductor._neumann(line, line, 1.0) == pytest.approx(expected, rel=0.03)


def test_centrelines_refuse_other_turns():
    with pytest.raises(ValueError, match="two-turn"):
        inductor.centrelines(Spiral(turns=3, width=8.0, spacing=3.0, outer_diameter=150.0), 11.0)


# capacitance of the drawn metal

def test_substrate_capacitance_of_a_bar(tmp_path):
    # 100 x 10 um TopMetal2 and a lone TopMetal1 via pad: 1000 * 3.233 + 220 * 31.175 aF for the bar
    bar = db.Box(0, 0, 100000, 10000)
    pad = db.Box(200000, 0, 210000, 10000)
    cell = one_rectangle(tmp_path, {"TopMetal2": bar, "TopMetal1": pad, "TopVia2": db.Box(201000, 1000, 202000, 2000)})
    expected = (1000 * 3.233 + 220 * 31.175 + 100 * 5.649 + 40 * 37.383) * 1e-18
    assert inductor.substrate_capacitance(cell) == pytest.approx(expected, rel=1e-6)


def test_topmetal1_under_topmetal2_is_shielded(tmp_path):
    bar = db.Box(0, 0, 100000, 10000)
    alone = one_rectangle(tmp_path, {"TopMetal2": bar, "TopMetal1": db.Box(0, 20000, 1000, 21000),
                                     "TopVia2": db.Box(0, 0, 1, 1)})
    under = one_rectangle(tmp_path, {"TopMetal2": bar, "TopMetal1": db.Box(0, 0, 1000, 1000),
                                     "TopVia2": db.Box(0, 0, 1, 1)})
    assert inductor.substrate_capacitance(under) < inductor.substrate_capacitance(alone)


def test_sidewall_of_two_bars(tmp_path):
    # two 100 um bars 3 um apart: 100 * 227.323 / (3 + 1.893) aF
    layout = {"TopMetal2": db.Box(0, 0, 100000, 5000), "TopMetal1": db.Box(0, 30000, 2000, 32000),
              "TopVia2": db.Box(0, 30000, 1000, 31000)}
    cell = one_rectangle(tmp_path, layout)
    cell.shapes(cell.layout().layer(134, 0)).insert(db.Box(0, 8000, 100000, 13000))
    expected = 100 * 227.323 / (3 + 1.893) * 1e-18
    assert inductor.winding_capacitance(cell) == pytest.approx(expected, rel=1e-6)


def test_nearer_turns_couple_more(tmp_path):
    def two_bars(gap):
        layout = db.Layout()
        layout.dbu = 0.001
        LAYOUTS.append(layout)
        cell = layout.create_cell(f"bars{gap}")
        top = layout.layer(134, 0)
        cell.shapes(top).insert(db.Box(0, 0, 100000, 5000))
        cell.shapes(top).insert(db.Box(0, 5000 + gap, 100000, 10000 + gap))
        cell.shapes(layout.layer(126, 0)).insert(db.Box(0, 40000, 2000, 42000))
        cell.shapes(layout.layer(133, 0)).insert(db.Box(0, 40000, 1000, 41000))
        return cell
    assert inductor.winding_capacitance(two_bars(2000)) > inductor.winding_capacitance(two_bars(6000))


# temperature coefficients

def test_quadratic_coefficients_are_exact():
    values = [1.0 * (1 + 3e-3 * (t - 27) + 2e-6 * (t - 27) ** 2) for t in (-40.0, 27.0, 125.0)]
    tc1, tc2 = inductor.quadratic_coefficients((-40.0, 27.0, 125.0), values)
    assert tc1 == pytest.approx(3e-3, rel=1e-9)
    assert tc2 == pytest.approx(2e-6, rel=1e-6)


def test_hot_spiral_has_more_resistance(model):
    hot = model.resistance * (1 + model.tc1 * 98 + model.tc2 * 98**2)
    cold = model.resistance * (1 + model.tc1 * -67 + model.tc2 * 67**2)
    assert cold < model.resistance < hot


# netlists

def test_extracted_netlist_holds_one_inductor3_and_the_capacitance(drawn, model):
    spiral, _ = drawn
    text = inductor.extracted_text(spiral, model, "test")
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0] == ".subckt vco10g_spiral LA LB LC VSS"
    assert sum(1 for line in lines if line.split()[-5:-4] == ["inductor3"] or " inductor3 " in line) == 1
    farads = sum(float(line.split()[3]) for line in lines if line.startswith("C"))
    assert farads == pytest.approx(model.substrate + model.winding / 4, rel=1e-5)


def test_model_sizes_follow_the_spiral(drawn, model):
    spiral, _ = drawn
    text = inductor.model_text(spiral, model, "test")
    assert f".subckt inductor3 LA LC LB B w={spiral.width:g}u s={spiral.spacing:g}u d={spiral.inner_diameter:g}u" in text


# bad input

def test_missing_gds(tmp_path, drawn):
    spiral, _ = drawn
    with pytest.raises(ValueError, match="no layout at"):
        inductor.characterise(spiral, tmp_path / "absent.gds")


def test_garbled_gds(tmp_path, drawn):
    spiral, _ = drawn
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all")
    with pytest.raises(ValueError, match="cannot read"):
        inductor.characterise(spiral, path)


def test_gds_without_topmetal1(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(134, 0)).insert(db.Box(0, 0, 1000, 1000))
    with pytest.raises(ValueError, match="no TopMetal1"):
        inductor.substrate_capacitance(cell)


@pytest.mark.parametrize("port", ["LA", "LB"])
def test_spiral_without_one_port_fails(tmp_path, drawn, port):
    spiral, path = drawn
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    for index in layout.layer_indexes():
        if layout.get_info(index).layer == inductor.LAYERS["TopMetal1"][0]:
            for shape in list(cell.shapes(index).each()):
                if shape.is_text() and shape.text_string == port:
                    cell.shapes(index).erase(shape)
    changed = tmp_path / "vco10g_spiral.gds"
    layout.write(str(changed))
    with pytest.raises(ValueError, match=f"no TopMetal2 spiral in {changed}: its top cell vco10g_spiral has "
                                         f"no port {port} on TopMetal1$"):
        inductor.characterise(spiral, changed)


def test_bad_frequency(drawn, model):
    spiral, path = drawn
    with pytest.raises(ValueError, match="frequency"):
        inductor.characterise(spiral, path, frequency=-1.0)
    with pytest.raises(ValueError, match="frequency"):
        model.q(0.0)
