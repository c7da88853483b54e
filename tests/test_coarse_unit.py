import importlib.util
import re
import sys
from pathlib import Path

import pytest

from ovaltank.layout import cells, sizes

ROOT = Path(__file__).resolve().parents[1]


def bench():
    spec = importlib.util.spec_from_file_location("coarse_unit_bench", ROOT / "benches" / "coarse_unit" / "run.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


run = bench()
KIT = run.KIT / "models"


def cmim_constants():
    """Area and perimeter capacitance of cap_cmim at cap_typ, in F/um2 and F/um, from the kit's model files."""
    corner = (KIT / "cornerCAP.lib").read_text().split(".LIB cap_typ\n", 1)[1]
    area = float(re.search(r"\.param cap_carea\s*=\s*(\S+)", corner).group(1))
    card = (KIT / "capacitors_mod.lib").read_text()
    model = re.search(r"\.model cmim_core C \(([^)]*)\)", card).group(1)
    assert "CJ=cap_carea" in model
    perimeter = float(re.search(r"CJSW=(\S+)", model).group(1))
    # cap_cmim passes w and l in um with scale=1, so the model's per-metre figures are per um
    return area, perimeter


def test_on_capacitance_matches_the_drawn_mim_by_hand(tmp_path):
    design = sizes.load(ROOT / "design" / "drawn.toml")
    layout = cells.build("vco10g_coarse_unit", design)
    from tests.test_layout import region

    mims = [polygon.bbox() for polygon in region(layout, "MIM").each()]
    assert len(mims) == 2
    area, perimeter = cmim_constants()
    single = [area * (box.width() / 1000) * (box.height() / 1000)
              + perimeter * 2 * (box.width() + box.height()) / 1000 for box in mims]
    hand = 1 / (1 / single[0] + 1 / single[1])

    # the .ac bench of the committed schematic netlist at tt
    text = run.run_deck("ac.cir", tmp_path / "ac", str(run.NETLISTS["schematic"]).format(cell=run.CELL), "tt")
    measured = run.figures(text, ("c_on_ff",))["c_on_ff"] * 1e-15
    assert hand == pytest.approx(25.69e-15, rel=0.01)
    assert measured == pytest.approx(hand, rel=0.05)


def test_missing_figure_fails():
    with pytest.raises(run.BenchError, match="printed no q_on"):
        run.figures("c_on_ff = 25.6\n", ("c_on_ff", "q_on"))
    with pytest.raises(run.BenchError, match="is nan"):
        run.figures("q_on = nan\n", ("q_on",))


def test_deck_takes_the_variant_in_place_of_the_unit(tmp_path):
    text = run.run_deck("ac.cir", tmp_path / "ac", ROOT / "netlist" / "vco10g_coarse_unit_narrow.spice", "tt",
                        "vco10g_coarse_unit_narrow")
    deck = (tmp_path / "ac" / "ac.cir").read_text()
    instances = [line for line in deck.splitlines() if line.startswith("x")]
    assert len(instances) == 2 and all(line.endswith(" vco10g_coarse_unit_narrow") for line in instances)
    figures = run.figures(text, run.AC_FIGURES)
    assert figures["ratio"] > 5


def test_a_deck_without_the_unit_fails(tmp_path, monkeypatch):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "ac.cir").write_text("no instance here\n.end\n")
    monkeypatch.setattr(run, "HERE", tmp_path / "bench")
    with pytest.raises(run.BenchError, match="ac.cir has no instance of vco10g_coarse_unit"):
        run.run_deck("ac.cir", tmp_path / "ac", ROOT / "netlist" / "vco10g_coarse_unit_narrow.spice", "tt",
                     "vco10g_coarse_unit_narrow")
