import argparse
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ovaltank import ngspice
from ovaltank.ngspice import NgspiceError as BenchError
from ovaltank.ngspice import figures

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "coarse_unit"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
NETLISTS = {
    "schematic": ROOT / "netlist" / "vco10g_coarse_unit.spice",
    "extracted": ROOT / "build" / "extracted" / "vco10g_coarse_unit.spice",
}

# the locked corners of signoff/vco10g.limits.toml, with the kit's library sections
CORNERS = {
    "tt": {"mos": "mos_tt", "cap": "cap_typ", "res": "res_typ", "temp": 27, "vdd": 1.2},
    "slow_hot": {"mos": "mos_ss", "cap": "cap_wcs", "res": "res_wcs", "temp": 125, "vdd": 1.14},
}
AC_FIGURES = ("c_on_ff", "c_off_ff", "ratio", "q_on", "q_off")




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

    return ngspice.run(folder, deck)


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/coarse_unit/run.py")
    parser.add_argument("bench", choices=("ac",))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        ac(args.jobs)
        return 0
    except BenchError as error:
        print(f"coarse unit bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
