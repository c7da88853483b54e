import os
import re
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


def command(deck, raw, *options):
    return cli.main(["voltages", "--deck", str(deck), "--raw", str(raw), "--models", str(KIT / "models"), *options])


def row(result, device, pair):
    found = [entry for entry in result.rows if entry.device == device and entry.pair == pair]
    assert len(found) == 1
    return found[0]


# limits from the model card

def test_model_card_limits_of_the_lv_devices():
    card = voltages.ModelCard(KIT / "models")
    card.load_section(KIT / "models" / "cornerMOSlv.lib", "mos_ff")
    for name in ("sg13_lv_nmos", "sg13_lv_pmos"):
        limits = card.limits(name)
        assert {pair: limit.volts for pair, limit in limits.items()} == {pair: 1.6 for pair in NOKIT_LIMITS}
        assert (limits["vgd"].first, limits["vgd"].second) == (1, 0)
        assert (limits["vsb"].first, limits["vsb"].second) == (2, 3)


def test_model_card_junctions_of_the_lv_devices():
    card = voltages.ModelCard(KIT / "models")
    card.load_section(KIT / "models" / "cornerMOSlv.lib", "mos_ff")
    # ports d g s b
    for name, sense in (("sg13_lv_nmos", 1), ("sg13_lv_pmos", -1)):
        junctions = {junction.end: junction for junction in card.junctions(name)}
        assert sorted(junctions) == ["d", "s"]
        assert (junctions["d"].terminal, junctions["d"].body, junctions["d"].sense) == (0, 3, sense)
        assert (junctions["s"].terminal, junctions["s"].body, junctions["s"].sense) == (2, 3, sense)
        assert len(junctions["d"].models) == 2


def test_model_card_capacitor_has_no_limit():
    card = voltages.ModelCard(KIT / "models")
    card.load_section(KIT / "models" / "cornerCAP.lib", "cap_bcs")
    assert card.limits("cap_cmim") == {}
    assert card.subcircuits["cap_cmim"].models == ["cmim_core"]


def test_made_up_card_is_mapped_by_port_name_and_takes_the_smaller_limit():
    card = voltages.ModelCard(NOKIT)
    card.load_section(NOKIT / "cornerMOSlv.lib", "mos_tt")
    limits = card.limits("nokit_nmos")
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
    assert command(TWO, raw) == 1
    printed = capsys.readouterr().out
    assert "past the limit: xdut.xm1 (sg13_lv_nmos) VDB 1.6001 V against 1.6 V, between d1 and 0 at 1.000 ns" in printed
    assert [line for line in printed.splitlines() if line.startswith("past the limit: xdut.xm2")] == []
    assert printed.strip().splitlines()[-2].startswith("FAIL: 3 of 12 limited pairs")
    assert printed.strip().splitlines()[-1].startswith("PASS: 0 of 4 judged junctions forward-biased")


def test_at_the_limit_passes(tmp_path, capsys):
    raw = two_devices(tmp_path, d1=[0.0, 1.6, 0.0, 0.0], d2=[0.0, 0.0, 1.6, 0.0])
    assert command(TWO, raw) == 0
    assert capsys.readouterr().out.strip().splitlines()[-2:] == [
        "PASS: 0 of 12 limited pairs past their limit, least margin +0.0000 V at xdut.xm1 VGD",
        "PASS: 0 of 4 judged junctions forward-biased, least reverse bias +0.0000 V at xdut.xm1 VDB, 0 tied, "
        "0 not judged by exemption"]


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


def test_two_instances_of_one_subcircuit_are_kept_apart(tmp_path):
    deck = tmp_path / "deck.cir"
    deck.write_text(TWO.read_text().replace("xdut d1 d2 g two_devices", "xdut d1 d2 g two_devices\nxoff e1 e2 g two_devices")
                    .replace(".include ", f".include {CASES}/"))
    time = [0.0, 1e-9, 2e-9]
    raw = write_raw(tmp_path / "two.raw", time, {"d1": [0.0, 1.2, 0.0], "d2": [0.0] * 3, "e1": [0.0, 0.0, 1.5],
                                                   "e2": [0.0] * 3, "g": [0.0] * 3, "xdut.inner": [0.0] * 3,
                                                   "xoff.inner": [0.0] * 3})
    result = voltages.check(deck, raw, KIT / "models")
    assert row(result, "xdut.xm1", "vdb").worst == 1.2
    assert row(result, "xoff.xm1", "vdb").worst == 1.5
    assert row(result, "xoff.xm1", "vdb").nodes == ("e1", "0")
    assert row(result, "xoff.xm1", "vsb").nodes == ("xoff.inner", "0")


# junctions

JUNCTIONS = CASES / "voltages_junctions.cir"
JUNCTION_NODES = ("dn", "sn", "nb", "dp", "sp", "pb", "dt", "dw", "dx", "g", "xdut.g", "nb__a_1t0", "nb__a_1t1",
                  "xdut.vss__a_1t2", "xdut.vss__a_1t3")


def junction_case(tmp_path, levels, time=(0.0, 1e-9, 2e-9)):
    """Every node at 0 V but those given, each as its samples."""
    waves = {node: [0.0] * len(time) for node in JUNCTION_NODES}
    waves.update(levels)
    return write_raw(tmp_path / "junctions.raw", list(time), waves)


def junction(result, device, pair):
    found = [entry for entry in result.junctions if entry.device == device and entry.pair == pair]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("device, pairs, node, step", [
    ("xdut.xmn", ["vdb"], "dn", -1), ("xdut.xmn", ["vsb"], "sn", -1), ("xdut.xmn", ["vdb", "vsb"], "nb", 1),
    ("xdut.xmp", ["vbd"], "dp", 1), ("xdut.xmp", ["vbs"], "sp", 1), ("xdut.xmp", ["vbd", "vbs"], "pb", -1)])
@pytest.mark.parametrize("past", [False, True])
def test_junction_just_past_zero_fails(tmp_path, device, pairs, node, step, past):
    # the step moves the node towards forward bias: an NMOS drain below its body, a PMOS drain above it
    level = step * 0.001 if past else 0.0
    raw = junction_case(tmp_path, {node: [0.0, level, 0.0]})
    result = voltages.check(JUNCTIONS, raw, KIT / "models")
    for pair in pairs:
        entry = junction(result, device, pair)
        assert entry.least == pytest.approx(-0.001 if past else 0.0, abs=1e-12)
        assert entry.status == ("FAIL" if past else "pass")
    assert [(row.device, row.pair) for row in result.forward] == ([(device, pair) for pair in pairs] if past else [])
    assert result.passed is not past


@pytest.mark.parametrize("level", [0.5, -0.5])
def test_junction_senses_of_nmos_and_pmos(tmp_path, level):
    # drains of both devices 0.5 V from their bodies the same way: one of the two is forward-biased
    raw = junction_case(tmp_path, {"dn": [level] * 3, "dp": [level] * 3})
    result = voltages.check(JUNCTIONS, raw, KIT / "models")
    assert junction(result, "xdut.xmn", "vdb").least == level
    assert junction(result, "xdut.xmp", "vbd").least == -level
    assert junction(result, "xdut.xmp", "vbd").nodes == ("pb", "dp")
    forward = "xdut.xmp" if level > 0 else "xdut.xmn"
    assert [row.device for row in result.forward] == [forward]


@pytest.mark.parametrize("nmos, pmos", [(-0.2, 0.3), (-0.3, 0.2)])
def test_least_junction_in_both_orders(tmp_path, capsys, nmos, pmos):
    raw = junction_case(tmp_path, {"sn": [0.0, nmos, 0.0], "sp": [0.0, 0.0, pmos], "dn": [0.5] * 3,
                                   "dp": [-0.5] * 3, "pb": [0.0] * 3})
    assert command(JUNCTIONS, raw) == 1
    printed = capsys.readouterr().out
    least = ("xdut.xmn VSB", nmos) if nmos < -pmos else ("xdut.xmp VBS", -pmos)
    assert f"least reverse bias {least[1]:+.4f} V at {least[0]}," in printed
    assert "forward-biased: xdut.xmn (sg13_lv_nmos) VSB" in printed
    assert "forward-biased: xdut.xmp (sg13_lv_pmos) VBS" in printed


@pytest.mark.parametrize("early, late", [(-0.1, -0.2), (-0.2, -0.1)])
def test_least_moment_in_both_orders(tmp_path, early, late):
    raw = junction_case(tmp_path, {"sn": [0.0, early, late]})
    entry = junction(voltages.check(JUNCTIONS, raw, KIT / "models"), "xdut.xmn", "vsb")
    assert entry.least == min(early, late)
    assert entry.time == (1e-9 if early < late else 2e-9)


def test_terminal_on_its_body_net_is_tied(tmp_path, capsys):
    # the pieces of one net differ by a wire drop, here 0.3 V, and are still tied
    raw = junction_case(tmp_path, {"xdut.vss__a_1t2": [0.0, -0.3, 0.0], "nb__a_1t0": [0.0, 0.3, 0.0],
                                   "nb__a_1t1": [0.2] * 3})
    result = voltages.check(JUNCTIONS, raw, KIT / "models")
    tied = sorted((row.device, row.pair) for row in result.junctions if row.tied)
    assert tied == [("xdut.xmt", "vsb"), ("xdut.xmw", "vsb"), ("xtop", "vsb")]
    assert junction(result, "xdut.xmw", "vdb").least == 0.0
    assert junction(result, "xdut.xmw", "vdb").nodes == ("dw", "xdut.vss__a_1t3")
    assert junction(result, "xtop", "vdb").least == -0.2
    assert junction(result, "xtop", "vdb").nodes == ("dx", "nb__a_1t1")
    assert [(row.device, row.pair) for row in result.forward] == [("xtop", "vdb")]
    assert command(JUNCTIONS, raw) == 1
    printed = capsys.readouterr().out
    assert re.search(r"^xtop +sg13_lv_nmos +VSB +nb__a_1t0 - nb__a_1t1 +tied$", printed, re.M)
    assert "FAIL: 1 of 7 judged junctions forward-biased, least reverse bias -0.2000 V at xtop VDB, 3 tied, " \
        "0 not judged by exemption" in printed


def test_exempt_junctions_are_printed_and_not_judged(tmp_path, capsys):
    raw = junction_case(tmp_path, {"sn": [0.0, -0.03, 0.0], "dn": [0.0, -0.02, 0.0]})
    reason = "case: the drain and source dip below the body"
    assert command(JUNCTIONS, raw, "--exempt-junctions", "[SD]N:NB", reason) == 0
    printed = capsys.readouterr().out
    assert f"not judged, {reason}: 2 junctions matching [sd]n:nb, least reverse bias -0.0300 V at xdut.xmn VSB" in printed
    assert re.search(r"^xdut.xmn +sg13_lv_nmos +VSB +sn - nb +-0.0300 +1.000 +not judged$", printed, re.M)
    assert printed.strip().splitlines()[-1] == ("PASS: 0 of 5 judged junctions forward-biased, least reverse bias "
                                                "+0.0000 V at xdut.xmp VBD, 3 tied, 2 not judged by exemption")

    # an exemption of the source alone leaves the drain judged
    assert command(JUNCTIONS, raw, "--exempt-junctions", "sn:*", reason) == 1
    assert "forward-biased: xdut.xmn (sg13_lv_nmos) VDB -0.0200 V, between dn and nb at 1.000 ns" in capsys.readouterr().out


def test_exemption_that_matches_nothing_fails(tmp_path):
    raw = junction_case(tmp_path, {})
    with pytest.raises(voltages.VoltageError, match="the exemption xdut.bp1:0 matches no junction"):
        voltages.check(JUNCTIONS, raw, KIT / "models", exempt=[("xdut.bp1:0", "stale")])


def test_exemption_does_not_reach_a_tied_terminal(tmp_path):
    raw = junction_case(tmp_path, {})
    with pytest.raises(voltages.VoltageError, match="the exemption 0:0 matches no junction"):
        voltages.check(JUNCTIONS, raw, KIT / "models", exempt=[("0:0", "tied only")])


def test_exemption_names_the_body_net(tmp_path):
    # the drain of the PMOS faces pb and stays judged under an exemption of the nets towards nb
    raw = junction_case(tmp_path, {"dn": [0.0, -0.01, 0.0], "dp": [0.0, 0.01, 0.0]})
    result = voltages.check(JUNCTIONS, raw, KIT / "models", exempt=[("d?:nb", "case")])
    assert junction(result, "xdut.xmn", "vdb").status == "not judged"
    assert [(row.device, row.pair) for row in result.forward] == [("xdut.xmp", "vbd")]


# the on-state exemption of the coarse unit and bank

PLATES = CASES / "voltages_plates.cir"
PLATE_NODES = ("b", "vdd", "xdut.bp", "xdut.dv", "xdut.x", "xdut.xside.n")
RUN = Path(__file__).parent.parent / "benches" / "voltages" / "run"


def bench_exemptions():
    """The (pattern, reason) pairs that benches/voltages/run gives the on-state decks."""
    found = re.findall(r"--exempt-junctions '([^']+)' \\\n\s*\"([^\"]+)\"", RUN.read_text())
    assert len(found) == 2
    return found


def plates_case(tmp_path, levels):
    """The on state: b and vdd at 1.2 V, every other node at 0 V but those given, each as its samples."""
    waves = {node: [0.0] * 3 for node in PLATE_NODES}
    waves.update(b=[1.2] * 3, vdd=[1.2] * 3)
    waves.update(levels)
    return write_raw(tmp_path / "plates.raw", [0.0, 1e-9, 2e-9], waves)


ON_STATE = {"xdut.bp": [0.0, -0.03, 0.0], "xdut.dv": [0.0, -0.01, 0.0]}


def test_bench_exemptions_take_the_plate_and_the_divider_node(tmp_path, capsys):
    raw = plates_case(tmp_path, ON_STATE)
    exempt = bench_exemptions()
    result = voltages.check(PLATES, raw, KIT / "models", exempt=exempt)
    taken = sorted((row.device, row.pair, row.exemption) for row in result.junctions if row.exemption)
    plate, divider = (pattern for pattern, _ in exempt)
    assert taken == [("xdut.xm1", "vdb", plate), ("xdut.xm5", "vdb", plate), ("xdut.xm5", "vsb", divider),
                     ("xdut.xm8", "vdb", divider), ("xdut.xm9", "vsb", plate)]
    assert result.passed
    options = [word for pattern, reason in exempt for word in ("--exempt-junctions", pattern, reason)]
    assert command(PLATES, raw, *options) == 0
    printed = capsys.readouterr().out
    assert f"3 junctions matching {plate}, least reverse bias -0.0300 V at xdut.xm1 VDB" in printed
    assert f"2 junctions matching {divider}, least reverse bias -0.0100 V at xdut.xm5 VSB" in printed


@pytest.mark.parametrize("node, device", [("xdut.x", "xdut.xm9"), ("xdut.xside.n", "xdut.xside.xm1")])
def test_bench_exemptions_judge_a_net_that_is_no_plate_or_divider_node(tmp_path, node, device):
    # the broad pattern of every net to VSS lets the switch's drain and the other cell's net through
    raw = plates_case(tmp_path, {**ON_STATE, node: [0.0, -0.001, 0.0]})
    broad = voltages.check(PLATES, raw, KIT / "models", exempt=[("xdut.*:0", "on state")])
    assert broad.passed
    narrow = voltages.check(PLATES, raw, KIT / "models", exempt=bench_exemptions())
    assert [(row.device, row.pair, row.least) for row in narrow.forward] == [(device, "vdb", -0.001)]


def test_exemption_by_terminal_needs_the_condition(tmp_path):
    # the switches xm1 and xm9 are gated by b, so a drain of theirs alone is no divider node
    kit = voltages.ModelCard(KIT / "models")
    for name, section in (("cornerMOSlv.lib", "mos_tt"), ("cornerCAP.lib", "cap_typ")):
        kit.load_section(kit.locate(name, kit.folder), section)
    devices = voltages.Deck(PLATES).devices(kit)
    assert voltages.terminal_nets("{sg13_lv_nmos.[ds] g=vdd}:0", devices, kit) == ({"xdut.bp", "xdut.dv", "0"}, "0")
    assert voltages.terminal_nets("{sg13_lv_nmos.d g=b}:0", devices, kit)[0] == {"xdut.bp", "xdut.x", "xdut.xside.n"}

    raw = plates_case(tmp_path, ON_STATE)
    result = voltages.check(PLATES, raw, KIT / "models", exempt=[("{sg13_lv_nmos.s g=vdd}:0", "case")])
    assert [(row.device, row.pair) for row in result.forward] == [("xdut.xm1", "vdb"), ("xdut.xm5", "vdb"),
                                                                 ("xdut.xm9", "vsb")]


@pytest.mark.parametrize("reverse", [False, True])
def test_first_exemption_takes_a_junction_both_match(tmp_path, reverse):
    # every plate is also a divider's top node, so the divider's pattern ahead of the plate's leaves it nothing
    raw = plates_case(tmp_path, ON_STATE)
    exempt = bench_exemptions()
    if reverse:
        exempt = exempt[::-1]
        with pytest.raises(voltages.VoltageError, match=r"the exemption \{cap_cmim.minus\}:0 matches no junction"):
            voltages.check(PLATES, raw, KIT / "models", exempt=exempt)
    else:
        assert voltages.check(PLATES, raw, KIT / "models", exempt=exempt).passed


@pytest.mark.parametrize("pattern", ["{cap_cmim}:0", "{cap_cmim.minus", "{cap_cmim.minus}", "{.minus}:0",
                                     "{sg13_lv_nmos.d g}:0", "{sg13_lv_nmos.d =vdd}:0", "{}:0"])
def test_garbled_exemption_by_terminal_fails(tmp_path, pattern):
    raw = plates_case(tmp_path, ON_STATE)
    with pytest.raises(voltages.VoltageError, match="can't read the exemption"):
        voltages.check(PLATES, raw, KIT / "models", exempt=[(pattern, "case")])


@pytest.mark.parametrize("pattern, message", [
    ("{cap_cmim.minus g=vdd}:0", "names g, which is no port of cap_cmim"),
    ("{cap_cmim.bottom}:0", "names bottom, which matches no port of cap_cmim"),
    ("{cap_rfcmim.minus}:0", "matches no junction")])
def test_exemption_by_a_terminal_the_deck_lacks_fails(tmp_path, pattern, message):
    raw = plates_case(tmp_path, ON_STATE)
    with pytest.raises(voltages.VoltageError, match=message):
        voltages.check(PLATES, raw, KIT / "models", exempt=[(pattern, "case")])


@pytest.mark.parametrize("sense", ["", "type = 0", "type = +1 type = -1"])
def test_model_without_a_single_type_fails(tmp_path, sense):
    shutil.copytree(NOKIT, tmp_path / "models")
    card = tmp_path / "models" / "nokit_parm.lib"
    card.write_text(card.read_text().replace("nokit_psp_rf pspnqs103va type = +1", f"nokit_psp_rf pspnqs103va {sense}"))
    raw = write_raw(tmp_path / "one.raw", [0.0, 1e-9], {node: [0.0, 0.0] for node in "gdsb"})
    with pytest.raises(voltages.VoltageError, match="sets no single TYPE"):
        voltages.check(NOKIT_DECK, raw, tmp_path / "models")


def test_models_of_opposite_type_fail(tmp_path):
    shutil.copytree(NOKIT, tmp_path / "models")
    card = tmp_path / "models" / "nokit_parm.lib"
    card.write_text(card.read_text().replace("nokit_psp_rf pspnqs103va type = +1", "nokit_psp_rf pspnqs103va type = -1"))
    raw = write_raw(tmp_path / "one.raw", [0.0, 1e-9], {node: [0.0, 0.0] for node in "gdsb"})
    with pytest.raises(voltages.VoltageError, match="different terminals or senses"):
        voltages.check(NOKIT_DECK, raw, tmp_path / "models")


# inputs that must fail

def test_model_with_only_some_limits_fails(tmp_path):
    shutil.copytree(NOKIT, tmp_path / "models")
    card = tmp_path / "models" / "nokit_parm.lib"
    card.write_text(card.read_text().replace("+ VGS_MAX = 1.0 VGD_MAX = 1.2 VGB_MAX = 1.4\n", "+ VGS_MAX = 1.0\n", 1))
    raw = write_raw(tmp_path / "one.raw", [0.0, 1e-9], {node: [0.0, 0.0] for node in "gdsb"})
    with pytest.raises(voltages.VoltageError, match="nokit_psp limits some terminal pairs but sets no VGD_MAX, VGB_MAX"):
        voltages.check(NOKIT_DECK, raw, tmp_path / "models")


def test_deck_without_devices_fails(tmp_path):
    deck = tmp_path / "deck.cir"
    deck.write_text(f"empty\n.lib {KIT / 'models' / 'cornerMOSlv.lib'} mos_tt\nr1 a 0 1k\n.end\n")
    raw = two_devices(tmp_path, d1=[0.0] * 4, d2=[0.0] * 4)
    with pytest.raises(voltages.VoltageError, match="holds no kit device"):
        voltages.check(deck, raw, KIT / "models")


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
    ("empty", "the waveform .* is empty"), ("junk", "can't read the waveform"), ("truncated", "can't read the waveform"),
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


def test_command_exempts_junctions_by_net_with_its_reason(tmp_path, capsys):
    raw = junction_case(tmp_path, {"sn": [0.0, -0.03, 0.0]})
    report = tmp_path / "report.txt"
    arguments = ["voltages", "--deck", str(JUNCTIONS), "--raw", str(raw), "--models", str(KIT / "models"),
                 "--report", str(report)]
    assert cli.main(arguments) == 1
    assert "forward-biased: xdut.xmn (sg13_lv_nmos) VSB -0.0300 V" in capsys.readouterr().out
    assert cli.main([*arguments, "--exempt-junctions", "sn:nb", "the case's source dips"]) == 0
    assert "not judged, the case's source dips: 1 junction matching sn:nb" in report.read_text()


def test_command_with_a_stale_exemption_fails(tmp_path, capsys):
    raw = junction_case(tmp_path, {})
    code = cli.main(["voltages", "--deck", str(JUNCTIONS), "--raw", str(raw), "--models", str(KIT / "models"),
                     "--exempt-junctions", "xdut.bp*:0", "stale"])
    assert code == 1
    assert "ovaltank: the exemption xdut.bp*:0 matches no junction" in capsys.readouterr().err


@pytest.mark.parametrize("fault", ["missing deck", "empty deck", "missing raw", "empty raw", "truncated raw"])
def test_command_that_fails_leaves_the_committed_report(tmp_path, capsys, fault):
    deck, raw = TWO, two_devices(tmp_path, d1=[0.0, 1.0, 0.0, 0.0], d2=[0.0] * 4)
    if fault == "missing deck":
        deck = tmp_path / "none.cir"
    elif fault == "empty deck":
        deck = tmp_path / "empty.cir"
        deck.write_text("")
    elif fault == "missing raw":
        raw = tmp_path / "none.raw"
    elif fault == "empty raw":
        raw.write_text("")
    else:
        raw.write_text(raw.read_text()[:raw.read_text().index(" 2\t")])
    report = tmp_path / "report.txt"
    report.write_text("committed\n")
    code = cli.main(["voltages", "--deck", str(deck), "--raw", str(raw), "--models", str(KIT / "models"),
                     "--report", str(report)])
    assert code == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("ovaltank: ") and captured.err.count("\n") == 1
    assert captured.out == ""
    assert report.read_text() == "committed\n"
    assert not list(tmp_path.glob(".report.txt.*"))


def test_empty_deck_fails_by_name(tmp_path):
    deck = tmp_path / "empty.cir"
    deck.write_text("")
    raw = two_devices(tmp_path, d1=[0.0] * 4, d2=[0.0] * 4)
    with pytest.raises(voltages.VoltageError, match=f"{deck} is empty"):
        voltages.check(deck, raw, KIT / "models")


@pytest.mark.parametrize("start", ["nan", "inf", "-inf", "-5", "-1e-6"])
def test_window_from_a_negative_or_not_finite_time_is_refused(tmp_path, capsys, start):
    raw = two_devices(tmp_path, d1=[0.0] * 4, d2=[0.0] * 4)
    code = cli.main(["voltages", "--deck", str(TWO), "--raw", str(raw), "--models", str(KIT / "models"),
                     f"--from-ns={start}"])
    assert code == 1
    captured = capsys.readouterr()
    assert captured.err == (f"ovaltank: the judged window must start at a finite time of 0 ns or more, "
                            f"not {float(start):g} ns\n")
    assert captured.out == ""


def test_window_from_zero_takes_the_whole_run(tmp_path):
    raw = two_devices(tmp_path, d1=[0.0, 1.5, 0.0, 0.0], d2=[0.0] * 4)
    result = voltages.check(TWO, raw, KIT / "models", start=0.0)
    assert row(result, "xdut.xm1", "vdb").worst == 1.5
    assert not result.early


def test_bench_script_keeps_the_committed_report_when_a_run_fails(tmp_path):
    (tmp_path / "benches" / "voltages").mkdir(parents=True)
    shutil.copy(Path(__file__).parents[1] / "benches" / "voltages" / "run", tmp_path / "benches" / "voltages")
    report = tmp_path / "doc" / "voltages" / "case-schematic.txt"
    report.parent.mkdir(parents=True)
    report.write_text("committed\n")
    run = subprocess.run(["sh", "benches/voltages/run", "case", "none.spice", "schematic"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert run.stderr == "no netlist none.spice\n"
    assert report.read_text() == "committed\n"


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

    # junctions against the same samples; by hand the drain's trough of 0.1 V stands 0.3 V above the body at -0.2 V
    for pair, end in (("vdb", "d"), ("vsb", "s")):
        reverse = nodes[end] - nodes["b"]
        index = np.argmin(reverse)
        entry = junction(result, "xdut.xm1", pair)
        assert (entry.least, entry.time) == (reverse[index], time[index])
    assert 0.3 <= junction(result, "xdut.xm1", "vdb").least < 0.3001
    assert junction(result, "xdut.xm1", "vsb").least > 0.0
    assert not result.forward

    # the same run cut short
    cut = tmp_path / "cut.raw"
    cut.write_bytes((tmp_path / "sources.raw").read_bytes()[:-1000])
    with pytest.raises(voltages.VoltageError, match="can't read the waveform"):
        voltages.check(tmp_path / "voltages_sources.cir", cut, KIT / "models")


def test_comment_lines_inside_a_subcircuit_are_left_out(tmp_path):
    # ngspice joins a continuation line to the card before a comment line between them
    deck = tmp_path / "deck.cir"
    deck.write_text(TWO.read_text().replace("voltages_two_devices.spice", str(CASES / "voltages_comments.spice")))
    raw = two_devices(tmp_path, d1=[0.0, 1.2, 0.0, 0.0], d2=[0.0, 0.0, 1.5, 0.0])
    result = voltages.check(deck, raw, KIT / "models")
    assert len(result.rows) == 12
    assert row(result, "xdut.xm1", "vdb").worst == 1.2
    assert row(result, "xdut.xm1", "vsb").nodes == ("xdut.inner", "0")
    assert row(result, "xdut.xm2", "vdb").worst == 1.5
    assert [device.name for device in result.unlimited] == ["xdut.xc1"]
