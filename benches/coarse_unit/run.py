import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "coarse_unit"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODEL_CARD = KIT / "models" / "sg13g2_moslv_parm.lib"
NETLISTS = {
    "schematic": ROOT / "netlist" / "vco10g_coarse_unit.spice",
    "extracted": ROOT / "build" / "extracted" / "vco10g_coarse_unit.spice",
}

# the locked corners of signoff/vco10g.limits.toml, with the kit's library sections
CORNERS = {
    "tt": {"mos": "mos_tt", "cap": "cap_typ", "res": "res_typ", "temp": 27, "vdd": 1.2},
    "slow_hot": {"mos": "mos_ss", "cap": "cap_wcs", "res": "res_wcs", "temp": 125, "vdd": 1.14},
    "fast_cold": {"mos": "mos_ff", "cap": "cap_bcs", "res": "res_bcs", "temp": -40, "vdd": 1.26},
}
AC_FIGURES = ("c_on_ff", "c_off_ff", "ratio", "q_on", "q_off")
MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
PAIRS = ("GS", "GD", "GB", "DS", "DB", "SB")
INSTANCES = {"on": {"P": "pon", "N": "non", "B": "vdd", "VDD": "vdd", "VSS": "0"},
             "off": {"P": "poff", "N": "noff", "B": "0", "VDD": "vdd", "VSS": "0"}}

# the plate bias settles with a time constant of a few ns; judge the last 20 ns of 60 ns
WINDOW = 20e-9


class BenchError(RuntimeError):
    pass


def kit_limits(path=MODEL_CARD):
    """VGS_MAX ... VSB_MAX of each lv model in the model card, by model name."""
    if not Path(path).is_file():
        raise BenchError(f"no model card at {path}")
    text = Path(path).read_text()
    limits = {}
    for device, model in MODELS.items():
        parts = text.split(f".model {model} ", 1)
        if len(parts) < 2:
            raise BenchError(f"{path}: no .model {model}")
        block = parts[1].split(".model", 1)[0]
        found = {name[1:3]: float(value) for name, value in re.findall(r"(V[GDS][SDB])_MAX\s*=\s*([0-9.]+)", block)}
        missing = [pair for pair in PAIRS if pair not in found]
        if missing:
            raise BenchError(f"{path}: {model} has no V{'_MAX, V'.join(missing)}_MAX")
        limits[device] = found
    return limits


def devices(path):
    """MOS instances of the unit's netlist as (name, model, {D, G, S, B: net}), and its ports."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, found = None, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx" and len(words) > 5 and words[5] in MODELS:
            found.append((words[0], words[5], dict(zip("DGSB", words[1:5]))))
    if ports is None:
        raise BenchError(f"{path}: no .subckt line")
    if not found:
        raise BenchError(f"{path}: no sg13_lv MOS device")
    return ports, found


def corner_text(name, vdd=None):
    corner = CORNERS[name]
    return (f".lib cornerMOSlv.lib {corner['mos']}\n"
            f".lib cornerCAP.lib {corner['cap']}\n"
            f".lib cornerRES.lib {corner['res']}\n"
            f".temp {corner['temp']}\n"
            f".param vdd={corner['vdd'] if vdd is None else vdd}\n")


def run_deck(deck, folder, netlist, corner):
    if not Path(netlist).is_file():
        raise BenchError(f"no netlist at {netlist}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(HERE / deck, folder)
    shutil.copy(netlist, folder / "unit.spice")
    (folder / "corner.inc").write_text(corner_text(corner))
    shutil.copy(KIT / ".spiceinit", folder)

    # the kit's .spiceinit reads $PDK, which other tools on this machine may point elsewhere
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True, text=True,
                                timeout=900)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the path") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M | re.I):
        raise BenchError(f"ngspice failed in {folder}; see ngspice.log")
    return result.stdout


def figures(text, names):
    values = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)", text, re.M)
        if not match:
            raise BenchError(f"ngspice printed no {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise BenchError(f"{name} is not a number: {match.group(1)}") from None
        if not np.isfinite(values[name]):
            raise BenchError(f"{name} is {values[name]}")
    return values


def ac(jobs):
    runs = [(netlist, corner) for netlist in NETLISTS for corner in ("tt", "slow_hot")]

    def one(run):
        netlist, corner = run
        text = run_deck("ac.cir", BUILD / f"ac_{netlist}_{corner}", NETLISTS[netlist], corner)
        return figures(text, AC_FIGURES)

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, runs))
    print(f"{'netlist':10} {'corner':9} {'C on fF':>8} {'C off fF':>9} {'ratio':>6} {'Q on':>6} {'Q off':>6}")
    for (netlist, corner), values in zip(runs, results):
        print(f"{netlist:10} {corner:9} {values['c_on_ff']:8.2f} {values['c_off_ff']:9.2f} {values['ratio']:6.2f} "
              f"{values['q_on']:6.1f} {values['q_off']:6.1f}")
    return results


def read_raw(path):
    from spicelib import RawRead

    if not Path(path).is_file():
        raise BenchError(f"no waveform at {path}")
    try:
        raw = RawRead(str(path), verbose=False)
        names = {name.lower(): name for name in raw.get_trace_names()}
        if "time" not in names:
            raise BenchError(f"{path}: no time axis")
        time = np.abs(np.real(raw.get_wave(names.pop("time"))))
        waves = {}
        for key, name in names.items():
            match = re.fullmatch(r"v\((.+)\)", key)
            waves[match.group(1) if match else key] = np.real(raw.get_wave(name))
    except BenchError:
        raise
    except Exception as error:
        raise BenchError(f"{path}: not a readable waveform ({error})") from None
    return time, waves


def net_of(node, top):
    base = node.split("__", 1)[0]
    return top.get(base, base).lower()


def worst_voltages(time, waves, ports, found, limits, window=WINDOW):
    """Worst |V| of each terminal pair of each device in each instance, in the last `window` of the run."""
    keep = time >= time[-1] - window
    rows = []
    for instance, nets in INSTANCES.items():
        top = dict(zip(ports, (nets[port] for port in ports)))

        def wave(net):
            node = top.get(net, f"x{instance}.{net}").lower()
            if node == "0":
                return np.zeros(keep.sum())
            if node not in waves:
                raise BenchError(f"node {node} is not in the waveform")
            return waves[node][keep]

        for name, model, terminals in found:
            volts = {terminal: wave(net) for terminal, net in terminals.items()}
            for pair in PAIRS:
                difference = np.abs(volts[pair[0]] - volts[pair[1]])
                index = int(np.argmax(difference))
                rows.append({"state": instance, "device": name, "pair": "V" + pair, "worst": float(difference[index]),
                             "time": float(time[keep][index]), "limit": limits[model][pair]})
            # a junction only where drain or source is on another net than the body; Magic names the
            # pieces of a net NET__*, which differ only by wire drops
            sign = 1 if model == "sg13_lv_nmos" else -1
            ends = [end for end in "DS" if net_of(terminals[end], top) != net_of(terminals["B"], top)]
            if ends:
                reverse = min(float(np.min(sign * (volts[end] - volts["B"]))) for end in ends)
                rows.append({"state": instance, "device": name, "pair": "junction", "worst": reverse, "time": None,
                             "limit": 0.0})
    return rows


def voltages(jobs):
    limits = kit_limits()
    failed = False

    def one(netlist):
        folder = BUILD / f"voltages_{netlist}_fast_cold"
        run_deck("voltages.cir", folder, NETLISTS[netlist], "fast_cold")
        return folder

    with ThreadPoolExecutor(jobs) as pool:
        folders = dict(zip(NETLISTS, pool.map(one, NETLISTS)))
    print(f"fast_cold, P and N at 1.26 V +/- 0.694 V, 11.62 GHz, last {WINDOW * 1e9:.0f} ns of 60 ns")
    print(f"{'netlist':10} {'bit':4} {'device':7} {'pair':9} {'worst V':>8} {'limit V':>8} {'margin V':>9} {'at ns':>7}")
    for netlist, folder in folders.items():
        ports, found = devices(NETLISTS[netlist])
        time, waves = read_raw(folder / "tran.raw")
        for row in worst_voltages(time, waves, ports, found, limits):
            if row["pair"] == "junction":
                # the on plates sit at VSS and dip by the switch's drop; only the off plates are judged
                bad = row["state"] == "off" and row["worst"] < row["limit"]
                margin = row["worst"] - row["limit"]
                at = ""
            else:
                bad = row["worst"] > row["limit"]
                margin = row["limit"] - row["worst"]
                at = f"{row['time'] * 1e9:7.3f}"
            failed |= bad
            print(f"{netlist:10} {row['state']:4} {row['device']:7} {row['pair']:9} {row['worst']:8.3f} "
                  f"{row['limit']:8.3f} {margin:9.3f} {at:>7}{'  FAIL' if bad else ''}")
    print("junction: least reverse bias of drain and source to body; in the off state it must stay at or above 0 V")
    return not failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/coarse_unit/run.py")
    parser.add_argument("bench", choices=("ac", "voltages"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        if args.bench == "ac":
            ac(args.jobs)
            return 0
        return 0 if voltages(args.jobs) else 1
    except BenchError as error:
        print(f"coarse unit bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
