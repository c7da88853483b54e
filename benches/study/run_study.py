import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
BUILD = HERE.parents[1] / "build" / "study"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODEL_CARD = KIT / "models" / "sg13g2_moslv_parm.lib"

VOLTAGE_DECKS = {
    "device_voltages_fast_cold": {"vdd": 1.26, "runs": {"tail_4ma": 0.3, "tail_4p5ma": 0.3, "vtune_high": 0.9}},
    "device_voltages_tt": {"vdd": 1.2, "runs": {"tail_4ma": 0.3}},
}
STARTUP_DECK = "startup_metal_temperature"
STARTUP_RUNS = ("tail_2ma", "tail_2p4ma")
STARTUP_CASES = {"a": "metal_27c", "b": "metal_125c", "c": "metal_125c_skin"}
OSCILLATORS = {"s": "substrate", "i": "isolated"}
FLOOR = 0.2


def kit_limits():
    text = MODEL_CARD.read_text()
    block = text.split(".model sg13g2_lv_nmos_psp ", 1)[1].split(".model", 1)[0]
    return {name.lower(): float(value) for name, value in re.findall(r"(V[GDS][SDB]_MAX)\s*=\s*([0-9.]+)", block)}


def start(deck):
    folder = BUILD / deck
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in (f"{deck}.cir", "core.inc"):
        shutil.copy(HERE / name, folder)
    shutil.copy(KIT / ".spiceinit", folder)

    # ngspice's .spiceinit reads $PDK, which other tools on this machine may point elsewhere
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = open(folder / "ngspice.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{deck}.cir"], cwd=folder, env=env,
                               stdout=log, stderr=subprocess.STDOUT)
    return folder, process


def load(path):
    data = np.genfromtxt(path, names=True)
    return data["time"], {name: data[name] for name in data.dtype.names if name != "time"}


def rising_crossings(time, wave):
    index = np.where((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    step = time[index + 1] - time[index]
    return time[index] - wave[index] * step / (wave[index + 1] - wave[index])


def frequency(time, wave, start_time):
    crossings = rising_crossings(time, wave)
    crossings = crossings[crossings >= start_time]
    if len(crossings) < 3:
        return 0.0
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def envelope(time, wave):
    crossings = rising_crossings(time, wave)
    peaks = [np.abs(wave[(time >= a) & (time < b)]).max() for a, b in zip(crossings[:-1], crossings[1:])]
    return crossings[1:], np.array(peaks)


def voltages(time, waves, oscillator, vtune):
    window = time >= time[-1] - 5e-9
    outp = waves[f"voutp{oscillator}"][window]
    outn = waves[f"voutn{oscillator}"][window]
    tail = waves[f"vtail{oscillator}"][window]
    pair_body = 0.0 if oscillator == "s" else tail
    bank_body = 0.0 if oscillator == "s" else vtune

    # pair device xm1: drain outp, gate outn, source tail; bank A device xv1: gate outp
    return {
        "f_ghz": frequency(time, waves[f"voutp{oscillator}"] - waves[f"voutn{oscillator}"], time[-1] - 5e-9) / 1e9,
        "tank_peak_v": outp.max(),
        "diff_peak_v": np.abs(outp - outn).max(),
        "tail_min_v": tail.min(),
        "tail_max_v": tail.max(),
        "pair_vgs_v": np.abs(outn - tail).max(),
        "pair_vgd_v": np.abs(outn - outp).max(),
        "pair_vds_v": np.abs(outp - tail).max(),
        "pair_vgb_v": np.abs(outn - pair_body).max(),
        "pair_vdb_v": np.abs(outp - pair_body).max(),
        "pair_vsb_v": np.abs(tail - pair_body).max(),
        "bank_a_vgs_v": np.abs(outp - vtune).max(),
        "bank_a_vgb_v": np.abs(outp - bank_body).max(),
    }


def startup(time, waves, case):
    differential = waves[f"voutp{case}"] - waves[f"voutn{case}"]
    settled = np.abs(differential[time >= time[-1] - 5e-9]).max()
    ends, peaks = envelope(time, differential)
    figures = {"settled_amplitude_v": settled, "f_ghz": frequency(time, differential, time[-1] - 5e-9) / 1e9}
    if settled < FLOOR or len(peaks) < 40:
        figures["t90_ns"] = time[-1] * 1e9
        figures["started"] = 0
        return figures
    figures["settled_change_pct"] = 100 * abs(peaks[-1] - peaks[-21]) / peaks[-1]
    figures["t90_ns"] = ends[np.argmax(peaks >= 0.9 * settled)] * 1e9
    figures["started"] = 1
    return figures


def show(prefix, figures):
    for name, value in figures.items():
        print(f"{prefix}.{name} = {value:.4g}")


def main():
    limits = kit_limits()
    print(f"soa.model_card = {MODEL_CARD}")
    show("soa", limits)

    runs = [start(deck) for deck in (*VOLTAGE_DECKS, STARTUP_DECK)]
    failed = [folder.name for folder, process in runs if process.wait() != 0]
    if failed:
        sys.exit(f"ngspice failed in {', '.join(failed)}; see ngspice.log there")

    for deck, setting in VOLTAGE_DECKS.items():
        corner = deck.removeprefix("device_voltages_")
        for run, vtune in setting["runs"].items():
            time, waves = load(BUILD / deck / f"{run}.txt")
            for oscillator, ties in OSCILLATORS.items():
                show(f"{corner}.{run}.{ties}", voltages(time, waves, oscillator, vtune))

    # amplitude bounds at fast_cold and the lowest VTUNEP, from the kit's limits
    vdd = VOLTAGE_DECKS["device_voltages_fast_cold"]["vdd"]
    bounds = {
        "substrate_bound_v": limits["vgb_max"] - vdd,
        "pair_vgd_bound_v": limits["vgd_max"] / 2,
        "bank_a_vgs_bound_v": limits["vgs_max"] - vdd + 0.3,
    }
    show("fast_cold.bounds", bounds)
    for run in ("tail_4ma", "tail_4p5ma"):
        time, waves = load(BUILD / "device_voltages_fast_cold" / f"{run}.txt")
        amplitude = voltages(time, waves, "s", 0.3)["tank_peak_v"] - vdd
        cost = 20 * math.log10(amplitude / bounds["substrate_bound_v"])
        show(f"fast_cold.{run}", {"amplitude_v": amplitude, "substrate_bound_cost_db": cost})

    for run in STARTUP_RUNS:
        time, waves = load(BUILD / STARTUP_DECK / f"{run}.txt")
        for case, name in STARTUP_CASES.items():
            show(f"slow_hot.{run}.{name}", startup(time, waves, case))


if __name__ == "__main__":
    main()
