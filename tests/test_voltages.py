import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ovaltank import cli, voltages

CASES = Path(__file__).parent / "cases"
TWO = CASES / "voltages_two_devices.cir"
NOKIT = CASES / "voltages_nokit"
NOKIT_DECK = CASES / "voltages_nokit_device.cir"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
NOKIT_LIMITS = {"vgs": 1.0, "vgd": 1.2, "vgb": 1.4, "vds": 1.1, "vdb": 1.3, "vsb": 1.45}


def write_raw(path, time, waves, plot="Transient Analysis"):
    """An ngspice ASCII raw file, as `set filetype=ascii` and `write` make it."""
    lines = ["Title: voltage check case", "Date: none", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(waves) + 1}", f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(waves, 1)]
    lines.append("Values:")
    for point, moment in enumerate(time):
        lines.append(f" {point}\t{moment!r}")
        lines += [f"\t{float(wave[point])!r}" for wave in waves.values()]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def two_devices(tmp_path, d1, d2, g=(0.0, 0.0, 0.0, 0.0), inner=(0.0, 0.0, 0.0, 0.0)):
    time = [0.0, 1e-9, 2e-9, 3e-9]
    return write_raw(tmp_path / "two.raw", time, {"d1": d1, "d2": d2, "g": g, "xdut.inner": inner})


def row(result, device, pair):
    found = [entry for entry in result.rows if entry.device == device and entry.pair == pair]
    assert len(found) == 1
    return found[0]


# limits from the model card

def test_kit_limits_of_the_lv_devices():
    kit = voltages.Kit(KIT / "models")
    kit.load_section(KIT / "models" / "cornerMOSlv.lib", "mos_ff")
    for name in ("sg13_lv_nmos", "sg13_lv_pmos"):
        limits = kit.limits(name)
        assert {pair: limit.volts for pair, limit in limits.items()} == {pair: 1.6 for pair in NOKIT_LIMITS}
        assert (limits["vgd"].first, limits["vgd"].second) == (1, 0)
        assert (limits["vsb"].first, limits["vsb"].second) == (2, 3)


def test_kit_capacitor_has_no_limit():
    kit = voltages.Kit(KIT / "models")
    kit.load_section(KIT / "models" / "cornerCAP.lib", "cap_bcs")
    assert kit.limits("cap_cmim") == {}
    assert kit.subcircuits["cap_cmim"].models == ["cmim_core"]


def test_made_up_card_is_mapped_by_port_name_and_takes_the_smaller_limit():
    kit = voltages.Kit(NOKIT)
    kit.load_section(NOKIT / "cornerMOSlv.lib", "mos_tt")
    limits = kit.limits("nokit_nmos")
    assert {pair: limit.volts for pair, limit in limits.items()} == NOKIT_LIMITS
    # ports g d s b
    assert (limits["vgs"].first, limits["vgs"].second) == (0, 2)
    assert (limits["vdb"].first, limits["vdb"].second) == (1, 3)
    assert limits["vsb"].models == ["nokit_psp", "nokit_psp_rf"]


@pytest.mark.parametrize("pair", sorted(NOKIT_LIMITS))
@pytest.mark.parametrize("past", [False, True])
def test_each_limit_of_the_made_up_card(tmp_path, pair, past):
    limit = NOKIT_LIMITS[pair]
    level = limit + 1e-4 if past else limit
    waves = {node: [0.0, 0.0] for node in "gdsb"}
    waves[pair[1]] = [0.0, level / 2]
    waves[pair[2]] = [0.0, -level / 2]
    raw = write_raw(tmp_path / "one.raw", [0.0, 1e-9], waves)
    result = voltages.check(NOKIT_DECK, raw, NOKIT)
    assert row(result, "xm1", pair).worst == level
    failed = [entry.pair for entry in result.failures]
    assert failed == ([pair] if past else [])


# limits and the worst value

def test_just_past_the_limit_fails(tmp_path, capsys):
    raw = two_devices(tmp_path, d1=[0.0, 1.6001, 0.0, 0.0], d2=[0.0, 0.0, 0.0, 0.0])
    assert voltages.main(TWO, raw, KIT / "models") == 1
    printed = capsys.readouterr().out
    assert "past the limit: xdut.xm1 (sg13_lv_nmos) VDB 1.6001 V against 1.6 V, between d1 and 0 at 1.000 ns" in printed
    assert "xdut.xm2" not in printed.split("past the limit", 1)[1]
    assert printed.strip().splitlines()[-1].startswith("FAIL: 3 of 12 limited pairs")


def test_at_the_limit_passes(tmp_path, capsys):
    raw = two_devices(tmp_path, d1=[0.0, 1.6, 0.0, 0.0], d2=[0.0, 0.0, -1.6, 0.0])
    assert voltages.main(TWO, raw, KIT / "models") == 0
    assert capsys.readouterr().out.strip().splitlines()[-1] == (
        "PASS: 0 of 12 limited pairs past their limit, least margin +0.0000 V at xdut.xm1 VGD")


def test_a_negative_swing_counts(tmp_path):
    raw = two_devices(tmp_path, d1=[0.0, 0.0, 0.0, 0.0], d2=[0.0, 0.0, -1.7, 0.0])
    result = voltages.check(TWO, raw, KIT / "models")
    assert [(entry.device, entry.pair) for entry in result.failures] == [
        ("xdut.xm2", "vgd"), ("xdut.xm2", "vds"), ("xdut.xm2", "vdb")]
    assert row(result, "xdut.xm2", "vdb").worst == 1.7


@pytest.mark.parametrize("first, second", [(1.5, 1.2), (1.2, 1.5)])
def test_worst_device_in_both_orders(tmp_path, first, second):
    raw = two_devices(tmp_path, d1=[0.0, first, 0.0, 0.0], d2=[0.0, 0.0, second, 0.0])
    result = voltages.check(TWO, raw, KIT / "models")
    assert row(result, "xdut.xm1", "vdb").worst == first
    assert row(result, "xdut.xm2", "vdb").worst == second
    assert row(result, "xdut.xm2", "vdb").time == 2e-9
    worst = "xdut.xm1" if first > second else "xdut.xm2"
    assert f"least margin {1.6 - max(first, second):+.4f} V at {worst} VGD" in voltages.table(result)


@pytest.mark.parametrize("early, late", [(1.3, -1.5), (1.5, -1.3)])
def test_worst_moment_in_both_orders(tmp_path, early, late):
    raw = two_devices(tmp_path, d1=[0.0, early, 0.0, late], d2=[0.0, 0.0, 0.0, 0.0])
    entry = row(voltages.check(TWO, raw, KIT / "models"), "xdut.xm1", "vdb")
    assert entry.worst == max(abs(early), abs(late))
    assert entry.time == (1e-9 if abs(early) > abs(late) else 3e-9)


def test_window_leaves_the_start_out_and_says_so(tmp_path):
    raw = two_devices(tmp_path, d1=[0.0, 1.7, 1.0, 0.5], d2=[0.0, 0.0, 0.0, 0.0])
    result = voltages.check(TWO, raw, KIT / "models", start=2e-9)
    assert not result.failures
    assert row(result, "xdut.xm1", "vdb").worst == 1.0
    assert "not judged, before 2 ns: least margin -0.1000 V at xdut.xm1 VGD, 1.7000 V at 1.000 ns" in voltages.table(result)


def test_window_after_the_run_fails(tmp_path):
    raw = two_devices(tmp_path, d1=[0.0] * 4, d2=[0.0] * 4)
    with pytest.raises(voltages.VoltageError, match="before a window from 3 ns"):
        voltages.check(TWO, raw, KIT / "models", start=3e-9)


def test_device_without_limit_is_listed(tmp_path):
    raw = two_devices(tmp_path, d1=[0.0] * 4, d2=[0.0] * 4)
    result = voltages.check(TWO, raw, KIT / "models")
    assert [device.name for device in result.unlimited] == ["xdut.xc1"]
    text = voltages.table(result)
    assert "no limit in the model card: xdut.xc1 (cap_cmim), not checked" in text
    assert "limits       cap_cmim: none in the model card (its models: cmim_core)" in text


# inputs that must fail

def test_missing_model_folder_fails(tmp_path):
    raw = two_devices(tmp_path, d1=[0.0] * 4, d2=[0.0] * 4)
    with pytest.raises(voltages.VoltageError, match="no model card"):
        voltages.check(TWO, raw, tmp_path / "nokit")


def test_missing_model_file_fails(tmp_path):
    raw = two_devices(tmp_path, d1=[0.0] * 4, d2=[0.0] * 4)
    (tmp_path / "models").mkdir()
    with pytest.raises(voltages.VoltageError, match="no model file cornerMOSlv.lib"):
        voltages.check(TWO, raw, tmp_path / "models")


def test_missing_model_section_fails(tmp_path):
    raw = two_devices(tmp_path, d1=[0.0] * 4, d2=[0.0] * 4)
    shutil.copytree(NOKIT, tmp_path / "models")
    with pytest.raises(voltages.VoltageError, match="has no section mos_ff"):
        voltages.check(TWO, raw, tmp_path / "models")


def test_missing_kit_root_fails(tmp_path, monkeypatch):
    raw = two_devices(tmp_path, d1=[0.0] * 4, d2=[0.0] * 4)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(voltages.VoltageError, match="PDK_ROOT is not set"):
        voltages.check(TWO, raw)


def test_deck_without_kit_section_fails(tmp_path):
    deck = tmp_path / "deck.cir"
    deck.write_text("no kit\nxdut d1 d2 g two_devices\n.include " + str(CASES / "voltages_two_devices.spice") + "\n.end\n")
    raw = two_devices(tmp_path, d1=[0.0] * 4, d2=[0.0] * 4)
    with pytest.raises(voltages.VoltageError, match="loads no .lib section"):
        voltages.check(deck, raw, KIT / "models")


def test_unknown_subcircuit_fails(tmp_path):
    deck = tmp_path / "deck.cir"
    deck.write_text(f"unknown\n.lib {KIT / 'models' / 'cornerMOSlv.lib'} mos_tt\nx1 a b nokit_switch\n.end\n")
    raw = two_devices(tmp_path, d1=[0.0] * 4, d2=[0.0] * 4)
    with pytest.raises(voltages.VoltageError, match="x1 calls nokit_switch"):
        voltages.check(deck, raw, KIT / "models")


def test_device_named_by_model_fails(tmp_path):
    deck = tmp_path / "deck.cir"
    deck.write_text(f"direct\n.lib {KIT / 'models' / 'cornerMOSlv.lib'} mos_tt\nn1 d g s b sg13g2_lv_nmos_psp\n.end\n")
    raw = two_devices(tmp_path, d1=[0.0] * 4, d2=[0.0] * 4)
    with pytest.raises(voltages.VoltageError, match="only X cards"):
        voltages.check(deck, raw, KIT / "models")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(voltages.VoltageError, match="no waveform"):
        voltages.check(TWO, tmp_path / "none.raw", KIT / "models")


@pytest.mark.parametrize("garble, message", [
    ("empty", "not a transient"), ("junk", "can't read the waveform"), ("truncated", "can't read the waveform"),
    ("nan", "v\\(d1\\) is garbled"), ("letters", "can't read the waveform"), ("backwards", "time axis is garbled"),
    ("ac", "can't read the waveform")])
def test_garbled_waveform_fails(tmp_path, garble, message):
    raw = two_devices(tmp_path, d1=[0.0, 1.0, 0.0, 0.0], d2=[0.0] * 4)
    text = raw.read_text()
    if garble == "empty":
        text = ""
    elif garble == "junk":
        text = "this is not a raw file\n" * 4
    elif garble == "truncated":
        text = text[:text.index(" 2\t")]
    elif garble == "nan":
        text = text.replace("\t1.0\n", "\tnan\n")
    elif garble == "letters":
        text = text.replace("\t1.0\n", "\tone\n")
    elif garble == "backwards":
        text = text.replace(" 3\t3e-09", " 3\t1e-10")
    elif garble == "ac":
        text = text.replace("Transient Analysis", "AC Analysis")
    raw.write_text(text)
    with pytest.raises(voltages.VoltageError, match=message):
        voltages.check(TWO, raw, KIT / "models")


def test_node_not_in_the_waveform_fails(tmp_path):
    raw = write_raw(tmp_path / "short.raw", [0.0, 1e-9], {"d1": [0.0, 1.0], "d2": [0.0, 1.0], "g": [0.0, 0.0]})
    with pytest.raises(voltages.VoltageError, match="node xdut.inner is not in the waveform"):
        voltages.check(TWO, raw, KIT / "models")


# command line

def test_command_fails_past_the_limit_and_writes_its_report(tmp_path, capsys):
    raw = two_devices(tmp_path, d1=[0.0, 1.6001, 0.0, 0.0], d2=[0.0] * 4)
    report = tmp_path / "report.txt"
    code = cli.main(["voltages", "--deck", str(TWO), "--raw", str(raw), "--models", str(KIT / "models"),
                     "--report", str(report)])
    assert code == 1
    assert "past the limit: xdut.xm1" in capsys.readouterr().out
    assert report.read_text().startswith("generated by ovaltank voltages")


def test_command_on_a_bad_input_fails_and_leaves_no_report(tmp_path, capsys):
    report = tmp_path / "report.txt"
    report.write_text("stale\n")
    code = cli.main(["voltages", "--deck", str(TWO), "--raw", str(tmp_path / "none.raw"),
                     "--models", str(KIT / "models"), "--report", str(report)])
    assert code == 1
    assert "ovaltank: no waveform" in capsys.readouterr().err
    assert not report.exists()


# the check against a hand reading of an ngspice run

def read_binary_raw(path):
    data = path.read_bytes()
    head, values = data.split(b"Binary:\n", 1)
    lines = head.decode().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [line.split()[1] for line in lines[start:start + count]]
    table = np.frombuffer(values, dtype="<f8", count=count * points).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def test_figures_match_a_hand_reading_of_an_ngspice_run(tmp_path):
    shutil.copy(CASES / "voltages_sources.cir", tmp_path)
    shutil.copy(KIT / ".spiceinit", tmp_path)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "voltages_sources.cir"], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    waves = read_binary_raw(tmp_path / "sources.raw")
    time = waves["time"]
    nodes = {"d": waves["v(d)"], "g": waves["v(g)"], "s": waves["v(xdut.mid)"], "b": waves["v(b)"]}
    result = voltages.check(tmp_path / "voltages_sources.cir", tmp_path / "sources.raw", KIT / "models")
    assert len(result.rows) == 6
    for pair in ("vgs", "vgd", "vgb", "vds", "vdb", "vsb"):
        difference = nodes[pair[1]] - nodes[pair[2]]
        index = np.argmax(np.abs(difference))
        entry = row(result, "xdut.xm1", pair)
        assert entry.worst == abs(difference[index])
        assert entry.time == time[index]

    # by hand: gate and drain swing in antiphase, 0.4 V - 1.0 V against 0.6 V + 0.5 V, so VGD peaks at 1.7 V
    assert 1.6999 < row(result, "xdut.xm1", "vgd").worst <= 1.7
    assert [(entry.pair) for entry in result.failures] == ["vgd"]

    # the same run cut short
    cut = tmp_path / "cut.raw"
    cut.write_bytes((tmp_path / "sources.raw").read_bytes()[:-1000])
    with pytest.raises(voltages.VoltageError, match="can't read the waveform"):
        voltages.check(tmp_path / "voltages_sources.cir", cut, KIT / "models")
