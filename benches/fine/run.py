import argparse
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ovaltank import ngspice
from ovaltank.layout import sizes
from ovaltank.ngspice import NgspiceError as BenchError
from ovaltank.ngspice import figures

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "fine"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
NETLISTS = {
    "schematic": ROOT / "netlist" / "vco10g_fine.spice",
    "extracted": ROOT / "build" / "extracted" / "vco10g_fine.spice",
}

# the locked corners of signoff/vco10g.limits.toml, with the kit's library sections
CORNERS = {
    "tt": {"mos": "mos_tt", "cap": "cap_typ", "res": "res_typ", "temp": 27, "vdd": 1.2},
    "slow_hot": {"mos": "mos_ss", "cap": "cap_wcs", "res": "res_wcs", "temp": 125, "vdd": 1.14},
    "fast_cold": {"mos": "mos_ff", "cap": "cap_bcs", "res": "res_bcs", "temp": -40, "vdd": 1.26},
}
STATES = ("clear", "bit0", "bit1", "bit2", "bit3", "bit4", "set")
AC_FIGURES = tuple(f"c_{state}_ff" for state in STATES) + tuple(f"q_{state}" for state in STATES)
LEVEL_FIGURES = ("high_v", "low_v", "idd_clear_ua", "idd_set_ua", "low_set_v")
STEP_FIGURES = ("set_ns", "clear_ns", "low_step_mv", "high_step_mv")
DEVICE_FIGURES = ("c_zero_ff", "c_low_ff", "c_low_up_ff", "c_high_ff", "c_vdd_ff")




def corner_text(name):
    corner = CORNERS[name]
    return (f".lib cornerMOSlv.lib {corner['mos']}\n"
            f".lib cornerCAP.lib {corner['cap']}\n"
            f".lib cornerRES.lib {corner['res']}\n"
            f".temp {corner['temp']}\n"
            f".param vdd={corner['vdd']}\n")


def run_deck(deck, folder, netlist, corner, extra=None):
    if not Path(netlist).is_file():
        raise BenchError(f"no netlist at {netlist}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(HERE / deck, folder)
    shutil.copy(netlist, folder / "bank.spice")
    (folder / "corner.inc").write_text(corner_text(corner))
    for name, text in (extra or {}).items():
        (folder / name).write_text(text)
    shutil.copy(KIT / ".spiceinit", folder)

    return ngspice.run(folder, deck)


def steps(values):
    """Capacitance that each bit adds alone, in fF, from bit 0 up."""
    return [values[f"c_bit{bit}_ff"] - values["c_clear_ff"] for bit in range(5)]


def ratios(added):
    """Each bit's step over the step of the bit below it."""
    for bit, step in enumerate(added):
        if not step > 0:
            raise BenchError(f"bit {bit} adds {step:.4f} fF; a set bit must add capacitance")
    return [upper / lower for lower, upper in zip(added, added[1:])]


def ac(netlist, corner, folder=None):
    folder = folder or BUILD / f"ac_{netlist}_{corner}"
    return figures(run_deck("ac.cir", folder, NETLISTS[netlist], corner), AC_FIGURES)


def levels(corner, folder=None):
    folder = folder or BUILD / f"levels_{corner}"
    return figures(run_deck("levels.cir", folder, NETLISTS["schematic"], corner), LEVEL_FIGURES)


def device(corner, unit, folder=None):
    """One capacitor alone at the schematic's levels of `corner`, and at 0 V and VDD for comparison."""
    folder = folder or BUILD / f"device_{corner}"
    found = levels(corner, folder.with_name(folder.name + "_levels"))
    text = (f".param low={found['low_v']} high={found['high_v']}\n"
            f".param cap_width={unit['cap_width']}u cap_length={unit['cap_length']}u\n")
    values = figures(run_deck("device.cir", folder, NETLISTS["schematic"], corner, {"levels.inc": text}),
                     DEVICE_FIGURES)
    return found, values


def device_table(design):
    unit = sizes.read(design)["fine_unit"]
    print("one capacitor alone at 10 GHz, gate at VDD (benches/fine/device.cir); unit steps are half, two in series")
    print(f"{'corner':9} {'C 0 V':>7} {'C LOW':>7} {'C HIGH':>7} {'C VDD':>7} {'step LOW/HIGH':>13} "
          f"{'step 0/VDD':>10} {'kept':>5} {'dC/dLOW fF/V':>12}")
    for corner in CORNERS:
        _, values = device(corner, unit)
        step = (values["c_low_ff"] - values["c_high_ff"]) / 2
        rail = (values["c_zero_ff"] - values["c_vdd_ff"]) / 2
        slope = (values["c_low_up_ff"] - values["c_low_ff"]) / 0.01 / 2
        print(f"{corner:9} {values['c_zero_ff']:7.3f} {values['c_low_ff']:7.3f} {values['c_high_ff']:7.3f} "
              f"{values['c_vdd_ff']:7.3f} {step:13.4f} {rail:10.4f} {step / rail:5.2f} {slope:12.3f}")


def step_table(jobs):
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda corner: figures(run_deck("step.cir", BUILD / f"step_{corner}",
                                                                NETLISTS["schematic"], corner), STEP_FIGURES),
                                CORNERS))
    print("MSB channel node within 5 mV of its end value, schematic, other bits set (benches/fine/step.cir)")
    print(f"{'corner':9} {'set ns':>7} {'clear ns':>8} {'LOW rise mV':>11} {'HIGH dip mV':>11}")
    for corner, values in zip(CORNERS, results):
        print(f"{corner:9} {values['set_ns']:7.2f} {values['clear_ns']:8.2f} {values['low_step_mv']:11.1f} "
              f"{values['high_step_mv']:11.1f}")
    return results


def ac_table(jobs, netlists):
    runs = [(netlist, corner) for netlist in netlists for corner in CORNERS]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda run: ac(*run), runs))
    print("differential C at 10 GHz, common mode at VDD (benches/fine/ac.cir)")
    print(f"{'netlist':10} {'corner':9} {'clear fF':>9} {'set fF':>8} "
          + " ".join(f"{'bit' + str(bit) + ' fF':>9}" for bit in range(5))
          + " " + " ".join(f"{str(bit) + '/' + str(bit - 1):>5}" for bit in range(1, 5))
          + f" {'Q clear':>8} {'Q set':>6}")
    for (netlist, corner), values in zip(runs, results):
        added = steps(values)
        print(f"{netlist:10} {corner:9} {values['c_clear_ff']:9.3f} {values['c_set_ff']:8.3f} "
              + " ".join(f"{step:9.4f}" for step in added) + " "
              + " ".join(f"{ratio:5.3f}" for ratio in ratios(added))
              + f" {values['q_clear']:8.0f} {values['q_set']:6.0f}")
    return results


def level_table(jobs):
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(levels, CORNERS))
    print("channel levels and supply current, schematic (benches/fine/levels.cir)")
    print(f"{'corner':9} {'VDD V':>6} {'HIGH V':>7} {'VDD-HIGH V':>10} {'LOW V':>6} {'LOW set V':>9} "
          f"{'IDD clear uA':>12} {'IDD set uA':>10}")
    for corner, values in zip(CORNERS, results):
        vdd = CORNERS[corner]["vdd"]
        print(f"{corner:9} {vdd:6.2f} {values['high_v']:7.4f} {vdd - values['high_v']:10.4f} {values['low_v']:6.4f} "
              f"{values['low_set_v']:9.4f} {values['idd_clear_ua']:12.2f} {values['idd_set_ua']:10.2f}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/fine/run.py")
    parser.add_argument("bench", choices=("ac", "levels", "device", "step"))
    parser.add_argument("--netlists", nargs="+", choices=tuple(NETLISTS), default=list(NETLISTS))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        if args.bench == "ac":
            ac_table(args.jobs, args.netlists)
        elif args.bench == "step":
            step_table(args.jobs)
        elif args.bench == "device":
            device_table(ROOT / "design" / "drawn.toml")
        else:
            level_table(args.jobs)
        return 0
    except BenchError as error:
        print(f"fine bank bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
