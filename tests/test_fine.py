import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ovaltank.layout import cells, sizes

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "drawn.toml"
CASES = Path(__file__).parent / "cases"

# Each bit's step over the step of the bit below, as measured: the schematic gives 2.000 at every
# corner, the extracted bank 1.981 to 2.007 (doc/fine_bank.rst).
SCHEMATIC_TOLERANCE = 0.01
EXTRACTED_TOLERANCE = 0.02


def bench():
    spec = importlib.util.spec_from_file_location("fine_bench", ROOT / "benches" / "fine" / "run.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


run = bench()


@pytest.fixture(scope="module")
def schematic_tt(tmp_path_factory):
    return run.ac("schematic", "tt", tmp_path_factory.mktemp("ac") / "schematic_tt")


@pytest.fixture(scope="module")
def extracted_tt(tmp_path_factory):
    """The bank extracted by signoff from a freshly drawn layout, and its .ac at tt."""
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on the path; it extracts the bank")
    gds = ROOT / "build" / "gds" / "vco10g_fine.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    cells.build("vco10g_fine", sizes.load(DESIGN)).write(str(gds))
    result = subprocess.run(["signoff", "extract", "signoff/vco10g.toml", "vco10g_fine"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return run.ac("extracted", "tt", tmp_path_factory.mktemp("ac") / "extracted_tt")


def check_steps(values, tolerance):
    added = run.steps(values)
    assert all(step > 0 for step in added), added
    for ratio in run.ratios(added):
        assert ratio == pytest.approx(2.0, rel=tolerance)
    assert values["c_set_ff"] - values["c_clear_ff"] == pytest.approx(sum(added), rel=0.01)
    return added


def test_each_bit_adds_capacitance_and_doubles_the_one_below_schematic(schematic_tt):
    added = check_steps(schematic_tt, SCHEMATIC_TOLERANCE)
    assert 0.62 < added[0] < 0.72


def test_each_bit_adds_capacitance_and_doubles_the_one_below_extracted(extracted_tt):
    added = check_steps(extracted_tt, EXTRACTED_TOLERANCE)
    assert 0.60 < added[0] < 0.72


def test_lsb_matches_one_device_at_the_two_levels(tmp_path, schematic_tt):
    """The LSB against a second simulation: one capacitor alone at the HIGH and LOW levels, two in series."""
    unit = sizes.read(DESIGN)["fine_unit"]
    _, device = run.device("tt", unit, tmp_path / "device")
    hand = (device["c_low_ff"] - device["c_high_ff"]) / 2
    assert hand > 0
    assert run.steps(schematic_tt)[0] == pytest.approx(hand, rel=0.03)


def test_levels_keep_the_set_capacitors_inside_the_limit_at_fast_cold(tmp_path):
    levels = run.levels("fast_cold", tmp_path / "levels")
    peak = 1.26 + 0.694
    assert peak - levels["low_v"] < 1.6
    assert levels["high_v"] < 1.26


@pytest.mark.parametrize("path", [DESIGN, CASES / "layout_small.toml"])
def test_drawn_devices_follow_the_design(path):
    from tests.test_layout import gates_by_net

    unit = sizes.load(path)["fine_unit"]
    gates = gates_by_net(cells.build("vco10g_fine", sizes.load(path)))

    def drawn(net):
        return sorted((box.width(), box.height()) for box in gates.pop(net))

    for net in ("P", "N"):
        assert drawn(net) == [(unit["cap_length"], unit["cap_width"])] * 31
    for bit in range(5):
        assert drawn(f"FINE{bit}") == sorted([(unit["pullup_length"], unit["pullup_width"]),
                                              (unit["pulldown_length"], unit["pulldown_width"])])
    assert drawn("VSS") == sorted([(unit["upper_length"], unit["upper_width"]),
                                   (unit["middle_length"], unit["middle_width"])])
    assert [sorted((box.width(), box.height()) for box in boxes) for boxes in gates.values()] == [
        [(unit["diode_length"], unit["diode_width"])]]


def test_largest_bit_is_nearest_the_side_of_p_and_n():
    from tests.test_layout import gates_by_net, region
    from ovaltank.layout.tech import PIN_DATATYPE

    layout = cells.build("vco10g_fine", sizes.load(DESIGN))
    feeds = [polygon.bbox() for polygon in region(layout, "TopMetal1", PIN_DATATYPE).each()]
    assert len(feeds) == 2 and all(box.left == 0 for box in feeds)
    gates = sorted(box.center().x for box in gates_by_net(layout)["P"])
    edges = [0, 16, 24, 28, 30, 31]
    groups = [gates[start:end] for start, end in zip(edges, edges[1:])]
    assert [len(group) for group in groups] == [16, 8, 4, 2, 1]
    assert all(max(left) < min(right) for left, right in zip(groups, groups[1:]))


@pytest.mark.parametrize("case, message", [
    ("fine_missing_cap_length.toml", r"\[fine_unit\] cap_length is missing"),
    ("fine_garbled_cap_width.toml", r"\[fine_unit\] cap_width is not a length in um"),
])
def test_bad_size_is_named(case, message):
    with pytest.raises(sizes.SizeError, match=message):
        sizes.load(CASES / case)


def test_a_leg_too_narrow_to_draw_is_named():
    with pytest.raises(ValueError, match=r"\[fine_unit\] upper_width of 0.3 um is under the 0.37 um"):
        cells.build("vco10g_fine", sizes.load(CASES / "fine_narrow_leg.toml"))


def test_a_bit_that_removes_capacitance_fails():
    with pytest.raises(run.BenchError, match="bit 2 adds -0.1000 fF"):
        run.ratios([0.6, 1.2, -0.1, 4.8, 9.6])
    with pytest.raises(run.BenchError, match="bit 0 adds 0.0000 fF"):
        run.ratios([0.0, 1.2, 2.4, 4.8, 9.6])


@pytest.mark.parametrize("steps", [[0.6, 1.2, 2.4, 4.8, 9.6 * 1.03], [0.6, 1.2, 2.4, 4.8, 9.6 * 0.97]])
def test_a_ratio_just_past_the_tolerance_is_caught(steps):
    values = {"c_clear_ff": 20.0, "c_set_ff": 20.0 + sum(steps),
              **{f"c_bit{bit}_ff": 20.0 + step for bit, step in enumerate(steps)}}
    with pytest.raises(AssertionError):
        check_steps(values, EXTRACTED_TOLERANCE)
    check_steps(values, 0.04)


def test_missing_or_garbled_figures_fail():
    with pytest.raises(run.BenchError, match="printed no c_set_ff"):
        run.figures("c_clear_ff = 23.7\n", ("c_clear_ff", "c_set_ff"))
    with pytest.raises(run.BenchError, match="is not a number"):
        run.figures("c_clear_ff = lots\n", ("c_clear_ff",))
    with pytest.raises(run.BenchError, match="is nan"):
        run.figures("c_clear_ff = nan\n", ("c_clear_ff",))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(run.BenchError, match="no netlist"):
        run.run_deck("ac.cir", tmp_path / "run", tmp_path / "none.spice", "tt")
