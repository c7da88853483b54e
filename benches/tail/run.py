import argparse
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from ovaltank import ngspice  # noqa: E402
from ovaltank.characterise import CharacteriseError, corners, kit_models  # noqa: E402
from ovaltank.tail import CODES, TAILS, TailError, read_table, table_text, trim_corner  # noqa: E402,F401

LIMITS = ROOT / "signoff" / "vco10g.limits.toml"
# the pair's isolated well is in neither view, so both take its wells file
PAIR_WELLS = ROOT / "netlist" / "wells" / "vco10g_pair.spice"
FOLDERS = {"schematic": ROOT / "netlist", "extracted": ROOT / "build" / "extracted"}
TIMEOUT = 300

# The isolbox leaks picoamps; anything near a microamp through it is a false operating point.
WELL_CURRENT_LIMIT_UA = 1.0

# The kit's isolbox has a false DC solution with its inner diode in breakdown, which the default relative
# tolerance of 1e-3 accepts (14 mA through the well at 1010, tt, with the extracted pair). A tolerance of
# 1e-5 rejects it at every code and corner, and the bench still checks the current through the well.
OPERATING_POINT = ".option reltol=1e-5"


BenchError = TailError


def netlists(view, cell=TAILS[0]):
    """The pair's, its wells' and the tail's netlist of a view."""
    folder = FOLDERS[view]
    return {"pair": folder / "vco10g_pair.spice", "pair_wells": PAIR_WELLS, "tail": folder / f"{cell}.spice"}


def deck_text(corner, vdd, cell=TAILS[0]):
    lines = [f"{cell} with the pair, tank nodes at VDD, every code at {corner}",
             ".include corner.inc", ".include pair.spice", ".include pair_wells.spice", ".include tail.spice",
             OPERATING_POINT,
             "vdd vdd 0 dc {vdd}",
             "* the tail's own current, through a source of 0 V between the pair's common source and TAIL",
             "vsense tail tail_array 0",
             "xpair vdd vdd tail vdd 0 vco10g_pair",
             "* the current through the pair's isolated well, through a source of 0 V",
             "vwells tail tail_wells 0",
             "xpairwells vdd vdd tail_wells vdd 0 vco10g_pair_wells"]
    lines += [f"vbit{bit} b{bit} 0 0" for bit in range(4)]
    lines += [f"xtail tail_array b3 b2 b1 b0 0 {cell}", ".control", "set num_threads=1"]
    for code in CODES:
        for bit in range(4):
            lines.append(f"alter vbit{bit} dc = {vdd if code >> bit & 1 else 0:g}")
        lines += ["op",
                  f'echo "i_tail_ua_{code} = $&i(vsense)"', f'echo "v_tail_v_{code} = $&v(tail)"',
                  f'echo "i_vdd_ua_{code} = $&i(vdd)"', f'echo "i_wells_ua_{code} = $&i(vwells)"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(text, run):
    """{code: (i_tail_ua, v_tail_v, i_vdd_ua)} from what ngspice printed; currents positive into the cells.

    A current through the pair's isolated well past WELL_CURRENT_LIMIT_UA fails the run.
    """
    values = {}
    for code in CODES:
        found = []
        for name, scale in ((f"i_tail_ua_{code}", 1e6), (f"v_tail_v_{code}", 1.0), (f"i_vdd_ua_{code}", -1e6),
                            (f"i_wells_ua_{code}", 1e6)):
            printed = re.findall(rf"(?m)^{name} = (.*)$", text)
            if len(printed) != 1:
                raise BenchError(f"{run}: ngspice printed {name} {len(printed)} times, not once")
            try:
                value = float(printed[0]) * scale
            except ValueError:
                raise BenchError(f"{run}: {name} is not a number: {printed[0].strip()!r}") from None
            if not math.isfinite(value):
                raise BenchError(f"{run}: {name} is {value}")
            found.append(value)
        *kept, well = found
        if abs(well) > WELL_CURRENT_LIMIT_UA:
            raise BenchError(f"{run}: {well:.4g} uA through the pair's isolated well at {code:04b}, more than "
                             f"{WELL_CURRENT_LIMIT_UA:g} uA; the operating point is a false one")
        values[code] = tuple(kept)
    return values


def simulate(view, corner, folder, cell=TAILS[0], models=None):
    run = f"{cell} {view} {corner.name}"
    paths = netlists(view, cell)
    for name, path in paths.items():
        if not Path(path).is_file():
            raise BenchError(f"{run}: no {name} netlist at {path}")
    spiceinit = Path(models or kit_models()) / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"{run}: no kit .spiceinit at {spiceinit}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name, path in paths.items():
        shutil.copy(path, folder / f"{name}.spice")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "corner.inc").write_text(corner.text())
    (folder / "bench.cir").write_text(deck_text(corner.name, corner.vdd, cell))

    try:
        printed = ngspice.run(folder, "bench.cir", TIMEOUT, run)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None
    return figures(printed, run)


def monotonic(codes, floor_ua=1.0):
    """Faults of one view and corner: a current at 0000 past floor_ua, or a code whose current is not above the last."""
    faults = []
    if abs(codes[0][0]) > floor_ua:
        faults.append(f"0000 draws {codes[0][0]:.4f} uA, more than {floor_ua:g} uA")
    for code in list(CODES)[1:]:
        if not codes[code][0] > codes[code - 1][0]:
            faults.append(f"{code:04b} draws {codes[code][0]:.4f} uA, not more than {codes[code - 1][0]:.4f} uA "
                          f"at {code - 1:04b}")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/tail/run.py")
    parser.add_argument("--out", required=True)
    parser.add_argument("--runs", default=str(ROOT / "build" / "tail"))
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)
    try:
        # each tail and view at each locked corner, then at its process at the trim's temperature and supply
        chosen = corners(LIMITS)
        chosen += [trim_corner(corner) for corner in chosen]
        plan = [(cell, view, corner) for cell in TAILS for view in FOLDERS for corner in chosen]

        def one(item):
            cell, view, corner = item
            try:
                return simulate(view, corner, Path(args.runs) / f"{cell}-{view}-{corner.name}", cell)
            except BenchError as error:
                return error

        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(one, plan))
        failures = [str(result) for result in results if isinstance(result, BenchError)]
        if failures:
            raise BenchError("\n".join(failures))
        made = [((cell, view, corner.name), values) for (cell, view, corner), values in zip(plan, results)]
        faults = [f"{' '.join(key)}: {fault}" for key, values in made for fault in monotonic(values)]
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(table_text(made))
        print(f"wrote {out}")
        if faults:
            raise BenchError("\n".join(faults))
        return 0
    except (BenchError, CharacteriseError) as error:
        print(f"tail bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
