import argparse
import os
import stat
import sys
import tempfile
from pathlib import Path

from ovaltank import characterise as unit_cells
from ovaltank import em as field
from ovaltank import calibration, inductor, prediction, running, schematic, search, sizing
from ovaltank import sizing_report as report
from ovaltank import voltages as check
from ovaltank import wells as isolated
from ovaltank.layout import cells, sizes


class OutputError(OSError):
    pass


def check_outputs(paths):
    """Refuse a set of output paths before anything is written to any of them.

    A target must not be a folder or a read-only file, the nearest existing folder above it must be a
    writable folder, and no two outputs may share a path. The mode bits are read, not os.access, because
    root may write over a read-only file.
    """
    seen = set()
    for path in map(Path, paths):
        key = path.resolve()
        if key in seen:
            raise OutputError(f"{path} is given for more than one output")
        seen.add(key)
        if path.is_dir():
            raise OutputError(f"{path} is a folder, not a file")
        if path.exists() and not path.stat().st_mode & stat.S_IWUSR:
            raise OutputError(f"{path} is read-only")
        above = path.parent
        while not above.exists() and above != above.parent:
            above = above.parent
        if not above.is_dir():
            raise OutputError(f"cannot write {path}: {above} is a file, not a folder")
        if not os.access(above, os.W_OK):
            raise OutputError(f"cannot write {path}: {above} is not writable")


def place(files):
    """Write every file whole or none of them, from {path: content} or (path, content) pairs.

    Every target is checked first. Each file is then staged beside its target and renamed over it only
    once all are staged, so that a failure part way leaves every target as it was and no staged file.
    """
    items = [(Path(path), content) for path, content in (files.items() if isinstance(files, dict) else files)]
    check_outputs(path for path, _ in items)
    staged = []
    try:
        for path, content in items:
            try:
                path.parent.mkdir(parents=True, exist_ok=True)
                handle, name = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".part")
            except OSError as error:
                raise OutputError(f"cannot write {path}: {error.strerror}") from None
            staged.append((name, path))
            with os.fdopen(handle, "wb") as stream:
                stream.write(content.encode() if isinstance(content, str) else content)
            os.chmod(name, path.stat().st_mode & 0o777 if path.exists() else 0o644)
    except BaseException:
        for name, _ in staged:
            Path(name).unlink(missing_ok=True)
        raise
    for name, path in staged:
        os.replace(name, path)
    return [path for _, path in staged]


def filled(pattern, option, cell):
    """A path pattern with {cell} filled in; any other field fails naming the option."""
    try:
        return pattern.format(cell=cell)
    except (KeyError, IndexError, ValueError):
        raise ValueError(f"{option} {pattern}: a path may hold the field {{cell}} and no other") from None


def schematics(arguments):
    files = {}
    for cell, (drawing, netlist) in schematic.views(arguments.design, arguments.cells or schematic.CELLS).items():
        files[Path(arguments.schematics) / f"{cell}.sch"] = drawing
        files[Path(arguments.netlists) / f"{cell}.spice"] = netlist
    if not arguments.cells:
        for cell, symbol in schematic.symbols(arguments.design).items():
            files[Path(arguments.schematics) / f"{cell}.sym"] = symbol
    for path in place(files):
        print(f"wrote {path}")


def layout(arguments):
    drawn = cells.draw(arguments.design, arguments.cells)
    for path in place({Path(arguments.out) / f"{name}.gds": gds for name, gds in drawn.items()}):
        print(f"wrote {path}")


def spiral(arguments):
    check_outputs([arguments.model, arguments.extracted])
    drawn = sizes.spiral(sizes.read(arguments.design)["spiral"], arguments.design)
    if not Path(arguments.gds).is_file():
        raise ValueError(f"no layout at {arguments.gds}; run `ovaltank layout vco10g_spiral` first")
    model = inductor.characterise(drawn, arguments.gds)
    source = f"{arguments.design} and the drawn vco10g_spiral"
    files = [(arguments.model, inductor.model_text(drawn, model, source)),
             (arguments.extracted, inductor.extracted_text(drawn, model, source))]
    for path in place(files):
        print(f"wrote {path}")
    print(f"L = {model.inductance * 1e12:.2f} pH, k = {model.coupling:.4f}, "
          f"R = {model.resistance:.4f} ohm and Q = {model.q():.2f} at {model.frequency / 1e9:g} GHz and 27 C, "
          f"substrate {model.substrate * 1e15:.2f} fF, windings {model.winding * 1e15:.2f} fF")


def voltages(arguments):
    if arguments.report:
        check_outputs([arguments.report])
    result = check.check(arguments.deck, arguments.raw, arguments.models, arguments.from_ns * 1e-9,
                         arguments.exempt_junctions or ())
    print(check.table(result), end="")
    if arguments.report:
        place({arguments.report: check.report_text(result)})
    return 0 if result.passed else 1


def characterise(arguments):
    check_outputs([arguments.out, arguments.about, arguments.gain])
    netlists = {"schematic": arguments.schematic, "extracted": arguments.extracted}
    pair_netlists = {view: {"pair": filled(pattern, f"--{view}", running.CELL),
                            "tail": filled(pattern, f"--{view}", "vco10g_tail")}
                     for view, pattern in netlists.items()}
    corners = unit_cells.corners(arguments.limits)
    drawn = unit_cells.drawn_sizes(arguments.design)
    trim = running.trim_current(arguments.design)
    rows = unit_cells.characterise(unit_cells.ENTRIES, corners, netlists, arguments.runs, arguments.jobs, drawn=drawn)

    # the pair running on the tail array, in its bench tank
    rows += running.characterise(corners, pair_netlists, Path(arguments.runs) / "running", arguments.jobs, trim,
                                 running.drawn_width(arguments.design))
    about = unit_cells.about_text(arguments.out, unit_cells.ENTRIES, corners, netlists, drawn, arguments.design)
    about += "\n".join(running.about(trim, pair_netlists)) + "\n"

    files = [(arguments.out, unit_cells.table_text(rows)),
             (arguments.about, about),
             (arguments.gain, unit_cells.gain_text(rows, arguments.out))]
    for path in place(files):
        print(f"wrote {path}")
    print(unit_cells.summary(rows))


def size(arguments):
    if not arguments.check:
        check_outputs([arguments.out, arguments.doc])
    outcome, model = search.size(arguments.sizing, arguments.drawn, arguments.table, arguments.tail, arguments.em,
                                 arguments.limits, arguments.calibration, arguments.em_drawn, arguments.em_far)
    conflict = "no choice meets coverage and start-up together: " + "; ".join(outcome.conflict)
    if outcome.conflict and not (arguments.nearest and outcome.chosen):
        print(report.summary(outcome.chosen) if outcome.chosen else "no choice evaluated")
        raise ValueError(conflict)
    if arguments.check:
        return check_calibration(arguments, model, outcome.chosen.design)
    sources = (arguments.sizing, arguments.drawn, arguments.table, arguments.tail, arguments.em, arguments.em_drawn,
               arguments.em_far, arguments.calibration)
    levers = search.study(model, model.drawn, model.targets, outcome)
    files = [(arguments.out, report.design_text(outcome.chosen.design, outcome.chosen.offsets, sources)),
             (arguments.doc, report.doc_text(outcome, model, sources, levers))]
    for path in place(files):
        print(f"wrote {path}")
    print(report.summary(outcome.chosen))
    if outcome.conflict:
        print(f"ovaltank: {conflict}; the nearest choice is written", file=sys.stderr)


def calibration_runs(arguments, model, design):
    """The calibration bench at a design's own tanks, extracted, at slow_hot."""
    tanks = prediction.calibration_tanks(model, design)
    corner = next(corner for corner in unit_cells.corners(arguments.limits) if corner.name == "slow_hot")
    netlists = {cell: filled(arguments.extracted, "--extracted", cell)
                for tank in tanks for cell in (tank.cell, tank.tail)}
    return calibration.run(tanks, netlists, corner, arguments.runs, arguments.jobs)


def check_calibration(arguments, model, design):
    """Fail where the ratio at the chosen design's own tank moved from the one that the search used."""
    results = calibration_runs(arguments, model, design)
    points = sorted((result.tank.width_um, result.transient / result.tank.estimate) for result in results)
    fresh = sizing.Calibration(tuple(points), "this run")
    width = design.capacitors.pair_width
    used, found = model.calibration.ratio(width), fresh.ratio(width)
    move = sizing.calibration_move(model.calibration, fresh, width)
    limit = model.targets["calibration.max_move_pct"]
    print(f"calibration ratio at the chosen {width:g} um: {used:.4f} from {model.calibration.path}, {found:.4f} at the "
          f"chosen sizes' own tank, {move:.2f} % apart against {limit:g} %")
    if move > limit:
        raise ValueError(f"the calibration ratio moved by {move:.2f} %, more than {limit:g} %; run `make calibrate` "
                         "and `make size` again")
    return 0


def calibrate(arguments):
    check_outputs([arguments.out])
    model = sizing.model_of(arguments.sizing, arguments.drawn, arguments.table, arguments.tail, arguments.em,
                            arguments.limits, em_drawn_path=arguments.em_drawn, em_far_path=arguments.em_far)
    design = sizing.read_chosen(arguments.design, model.drawn)
    results = calibration_runs(arguments, model, design)
    source = f"{arguments.design} and the extracted pairs and tail, {', '.join(sizing.SOURCES[:-1])}"
    for path in place([(arguments.out, calibration.table_text(results, source))]):
        print(f"wrote {path}")
    for result in results:
        print(f"{result.tank.cell} {result.tank.code:04b}: estimate {result.tank.estimate:.4f}, transient "
              f"{result.transient:.4f}, ratio {result.transient / result.tank.estimate:.4f} "
              f"({result.seconds:.0f} s)")


def wells(arguments):
    paths = {cell: {option: filled(getattr(arguments, option), f"--{option}", cell)
                    for option in ("gds", "schematic", "out")}
             for cell in arguments.cells or isolated.CELLS}
    check_outputs(path["out"] for path in paths.values())
    files = []
    for cell, path in paths.items():
        drawn = isolated.read(path["gds"], cell)
        ports = isolated.ports_of(path["schematic"], cell)
        files.append((path["out"], isolated.text(cell, ports, drawn, path["gds"])))
    for path in place(files):
        print(f"wrote {path}")


def em(arguments):
    check_outputs([arguments.table])

    # the GDS must be the spiral of the design file, whose sizes the table names
    section = sizes.read(arguments.design)["spiral"]
    sizes.spiral(section, arguments.design)
    expected = cells.build("vco10g_spiral", sizes.load(arguments.design))
    differing = field.differing_layers(field.read_spiral(arguments.gds), expected)
    if differing:
        raise ValueError(f"{arguments.gds} is not the spiral of [spiral] in {arguments.design}: they differ on "
                         f"{', '.join(differing)}")

    points = field.spiral_runs(arguments.gds, arguments.runs, arguments.sizes,
                               substrate_loss=not arguments.lossless_substrate)
    source = f"{arguments.gds} and the kit's typical ITF file, Palace runs in {arguments.runs}"
    geometry = field.geometry_line(section, arguments.design)
    for path in place({arguments.table: field.table_text(points, source, geometry)}):
        print(f"wrote {path}")
    for frequency, (inductance, resistance) in field.convergence(points).items():
        print(f"{frequency / 1e9:g} GHz: L moves {inductance:.2%} and R {resistance:.2%} between the mesh sizes")
    failures = field.converged(points)
    if failures:
        raise RuntimeError("the EM runs are not converged: " + ", ".join(failures))


def sizing_inputs(command):
    command.add_argument("--sizing", default="design/sizing.toml")
    command.add_argument("--drawn", default="design/drawn.toml", help="the sizes that the table's cells are drawn at")
    command.add_argument("--table", default="design/unit_cells.csv")
    command.add_argument("--tail", default="design/tail_currents.txt")
    command.add_argument("--em", default="design/spiral_em.csv", help="the chosen spiral's EM table")
    command.add_argument("--em-drawn", default=sizing.EM_DRAWN, help="the drawn spiral's EM table")
    command.add_argument("--em-far", default=sizing.EM_FAR,
                         help="the EM table of the spiral at the far end of the sizing's ranges")
    command.add_argument("--limits", default="signoff/vco10g.limits.toml")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ovaltank")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("schematics", help="write xschem schematics and their netlists")
    command.add_argument("--design", default="design/drawn.toml")
    command.add_argument("--schematics", default="xschem")
    command.add_argument("--netlists", default="netlist")
    command.add_argument("cells", nargs="*")
    command.set_defaults(run=schematics)

    command = commands.add_parser("layout", help="draw cells into GDS")
    command.add_argument("--design", default="design/drawn.toml")
    command.add_argument("--out", default="build/gds")
    command.add_argument("cells", nargs="+")
    command.set_defaults(run=layout)

    command = commands.add_parser("spiral", help="write the spiral's inductor3 model and its own extracted netlist")
    command.add_argument("--design", default="design/drawn.toml")
    command.add_argument("--gds", default="build/gds/vco10g_spiral.gds")
    command.add_argument("--model", default="build/netlist/inductor3.spice")
    command.add_argument("--extracted", default="build/spiral/vco10g_spiral.spice")
    command.set_defaults(run=spiral)

    command = commands.add_parser("voltages", help="worst device voltages of an ngspice transient against the kit's limits")
    command.add_argument("--deck", required=True, help="the simulated deck, with its includes")
    command.add_argument("--raw", required=True, help="its ngspice transient, binary or ASCII raw")
    command.add_argument("--models", help="the kit's ngspice models folder (default: under $PDK_ROOT)")
    command.add_argument("--from-ns", type=float, default=0.0, help="judge the run from this time on (default: all of it)")
    command.add_argument("--report", help="also write the table here")
    command.add_argument("--exempt-junctions", nargs=2, action="append", metavar=("NET:BODY", "REASON"),
                         help="print the junctions whose drain or source net and body net match this pattern "
                              "with the reason, and don't judge them; {MODEL.PORT OTHER=NET ...}:BODY takes the "
                              "nets on a port of the kit model's devices instead of a name")
    command.set_defaults(run=voltages)

    command = commands.add_parser("characterise", help="run ngspice on each unit cell alone and write the unit-cell table")
    command.add_argument("--schematic", default="netlist/{cell}.spice")
    command.add_argument("--extracted", default="build/extracted/{cell}.spice")
    command.add_argument("--limits", default="signoff/vco10g.limits.toml")
    command.add_argument("--design", default="design/drawn.toml", help="the sizes that the cells are drawn at")
    command.add_argument("--runs", default="build/characterise/runs")
    command.add_argument("--jobs", type=int, choices=(1, 2), default=2)
    command.add_argument("--out", default="design/unit_cells.csv")
    command.add_argument("--about", default="design/unit_cells.txt")
    command.add_argument("--gain", default="design/varactor_gain.txt", help="the varactor's predicted tuning gain")
    command.set_defaults(run=characterise)

    command = commands.add_parser("size", help="choose the core's sizes from the unit-cell table and the tank model")
    sizing_inputs(command)
    command.add_argument("--out", default="design/vco10g.toml")
    command.add_argument("--doc", default="doc/sizing.rst")
    command.add_argument("--calibration", default="design/startup_calibration.csv",
                         help="the start-up calibration that `ovaltank calibrate` writes")
    command.add_argument("--nearest", action="store_true",
                         help="where no choice meets coverage and start-up together, still write the nearest choice "
                              "and state the conflict in the document")
    command.add_argument("--check", action="store_true",
                         help="write nothing; run the calibration at the chosen sizes' own tank and fail where its "
                              "ratio moved from the one the search used")
    command.add_argument("--extracted", default="build/extracted/{cell}.spice", help="for --check")
    command.add_argument("--runs", default="build/calibration", help="for --check")
    command.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="for --check")
    command.set_defaults(run=size)

    command = commands.add_parser("calibrate", help="run the start-up calibration of the loop gain at the chosen "
                                                    "sizes' own tank")
    command.add_argument("--design", default="design/vco10g.toml", help="the sizes that `ovaltank size` chose")
    sizing_inputs(command)
    command.add_argument("--extracted", default="build/extracted/{cell}.spice")
    command.add_argument("--runs", default="build/calibration")
    command.add_argument("--jobs", type=int, choices=(1, 2), default=2)
    command.add_argument("--out", default="design/startup_calibration.csv")
    command.set_defaults(run=calibrate)

    command = commands.add_parser("wells", help="write the isolated wells of drawn cells as kit isolbox instances")
    command.add_argument("--gds", default="build/gds/{cell}.gds")
    command.add_argument("--schematic", default="netlist/{cell}.spice", help="the netlist whose ports the file takes")
    command.add_argument("--out", default="netlist/wells/{cell}.spice")
    command.add_argument("cells", nargs="*", help="default: every cell drawn with isolated wells")
    command.set_defaults(run=wells)

    command = commands.add_parser("em", help="solve a drawn spiral with gmsh and Palace and write its L, R and Q")
    command.add_argument("--design", default="design/drawn.toml",
                         help="the design file whose [spiral] the GDS was drawn from, which the table names")
    command.add_argument("--gds", default="build/gds/vco10g_spiral.gds")
    command.add_argument("--runs", default="build/em")
    command.add_argument("--table", default="design/spiral_em_drawn.csv")
    command.add_argument("--sizes", type=float, nargs="+", default=[2.0, 1.5])
    command.add_argument("--lossless-substrate", action="store_true",
                         help="a diagnostic run with the silicon's conductivity set to zero")
    command.set_defaults(run=em)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (ValueError, RuntimeError, OSError) as error:
        print(f"ovaltank: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
