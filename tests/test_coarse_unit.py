import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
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
    design = sizes.load(ROOT / "design" / "vco10g.toml")
    layout = cells.build("vco10g_coarse_unit", design)
    from tests.test_layout import region

    mims = [polygon.bbox() for polygon in region(layout, "MIM").each()]
    assert len(mims) == 2
    area, perimeter = cmim_constants()
    single = [area * (box.width() / 1000) * (box.height() / 1000)
              + perimeter * 2 * (box.width() + box.height()) / 1000 for box in mims]
    hand = 1 / (1 / single[0] + 1 / single[1])

    # the .ac bench of the committed schematic netlist at tt
    text = run.run_deck("ac.cir", tmp_path / "ac", run.NETLISTS["schematic"], "tt")
    measured = run.figures(text, ("c_on_ff",))["c_on_ff"] * 1e-15
    assert hand == pytest.approx(25.69e-15, rel=0.01)
    assert measured == pytest.approx(hand, rel=0.05)


def test_kit_limits_are_read_from_the_model_card():
    limits = run.kit_limits()
    assert limits["sg13_lv_nmos"] == {pair: 1.6 for pair in run.PAIRS}
    assert limits["sg13_lv_pmos"] == {pair: 1.6 for pair in run.PAIRS}


def test_missing_model_card_fails(tmp_path):
    with pytest.raises(run.BenchError, match="no model card"):
        run.kit_limits(tmp_path / "none.lib")


def test_model_card_without_a_limit_fails(tmp_path):
    card = tmp_path / "card.lib"
    card.write_text(".model sg13g2_lv_nmos_psp psp103va\n+ VGS_MAX = 1.6\n.model sg13g2_lv_pmos_psp psp103va\n")
    with pytest.raises(run.BenchError, match="VGD_MAX"):
        run.kit_limits(card)


UNIT = """.subckt vco10g_coarse_unit P N B VDD VSS
XM0 BP1 B BP2 VSS sg13_lv_nmos w=1u l=0.13u
XM1 BP1 B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
"""


def waves_for(peak_m0, peak_m1):
    time = np.linspace(0, 40e-9, 40001)
    sine = np.sin(2 * np.pi * 1e9 * time)
    waves = {"vdd": np.full_like(time, 1.26), "pon": sine, "non": -sine, "poff": sine, "noff": -sine,
             "xon.bp1": 0.6 + 0.1 * sine, "xon.bp2": 0.6 - 0.1 * sine,
             "xoff.bp1": 0.6 + (peak_m1 - 0.6) * sine, "xoff.bp2": 0.6 - (peak_m0 - 0.6) * sine}
    return time, waves


def rows_for(tmp_path, peak_m0, peak_m1, text=UNIT):
    path = tmp_path / "unit.spice"
    path.write_text(text)
    ports, found = run.devices(path)
    time, waves = waves_for(peak_m0, peak_m1)
    return run.worst_voltages(time, waves, ports, found, run.kit_limits())


def worst(rows, device, pair, state="off"):
    return next(row["worst"] for row in rows if (row["state"], row["device"], row["pair"]) == (state, device, pair))


@pytest.mark.parametrize("peak_m0, peak_m1", [(1.2, 1.5), (1.5, 1.2)])
def test_unequal_peaks_are_kept_per_device(tmp_path, peak_m0, peak_m1):
    rows = rows_for(tmp_path, peak_m0, peak_m1)
    assert worst(rows, "XM1", "VDB") == pytest.approx(peak_m1, abs=2e-3)
    assert worst(rows, "XM0", "VSB") == pytest.approx(peak_m0, abs=2e-3)
    assert worst(rows, "XM0", "VGS") == pytest.approx(peak_m0, abs=2e-3)


def test_a_peak_just_past_the_limit_is_over_it(tmp_path):
    rows = rows_for(tmp_path, 1.0, 1.605)
    assert worst(rows, "XM1", "VDB") > 1.6
    rows = rows_for(tmp_path, 1.0, 1.595)
    assert worst(rows, "XM1", "VDB") < 1.6


def test_a_node_missing_from_the_waveform_fails(tmp_path):
    with pytest.raises(run.BenchError, match="bp3 is not in the waveform"):
        rows_for(tmp_path, 1.0, 1.0, UNIT.replace("XM1 BP1", "XM1 BP3"))


def test_a_netlist_without_devices_fails(tmp_path):
    with pytest.raises(run.BenchError, match="no sg13_lv MOS device"):
        rows_for(tmp_path, 1.0, 1.0, ".subckt vco10g_coarse_unit P N B VDD VSS\n.ends\n")


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(run.BenchError, match="no waveform"):
        run.read_raw(tmp_path / "tran.raw")
    (tmp_path / "tran.raw").write_text("Title: garbled\nno data here\n")
    with pytest.raises(run.BenchError, match="no time axis|not a readable waveform"):
        run.read_raw(tmp_path / "tran.raw")


def test_missing_figure_fails():
    with pytest.raises(run.BenchError, match="printed no q_on"):
        run.figures("c_on_ff = 25.6\n", ("c_on_ff", "q_on"))
    with pytest.raises(run.BenchError, match="is nan"):
        run.figures("q_on = nan\n", ("q_on",))
