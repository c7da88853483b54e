import argparse
import sys

from ovaltank import schematic


def schematics(arguments):
    for path in schematic.write(arguments.design, arguments.schematics, arguments.cells or schematic.CELLS):
        print(f"wrote {path}")
        print(f"wrote {schematic.netlist(path, arguments.netlists)}")


def layout(arguments):
    from ovaltank.layout.__main__ import main as layout_main
    return layout_main(["--design", arguments.design, "--out", arguments.out, *arguments.cells])


def spiral(arguments):
    import tomllib
    from pathlib import Path

    from ovaltank import inductor
    from ovaltank.spiral import Spiral

    design = tomllib.loads(Path(arguments.design).read_text())
    if "spiral" not in design:
        raise ValueError(f"{arguments.design} has no [spiral] section")
    drawn = Spiral(**{key: design["spiral"].get(key) for key in ("turns", "width", "spacing", "outer_diameter")})
    if not Path(arguments.gds).is_file():
        raise ValueError(f"no layout at {arguments.gds}; run `ovaltank layout vco10g_spiral` first")
    model = inductor.characterise(drawn, arguments.gds)
    source = f"{arguments.design} and the drawn vco10g_spiral"
    for path, text in ((arguments.model, inductor.model_text(drawn, model, source)),
                       (arguments.extracted, inductor.extracted_text(drawn, model, source))):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
        print(f"wrote {path}")
    print(f"L = {model.inductance * 1e12:.2f} pH, k = {model.coupling:.4f}, "
          f"R = {model.resistance:.4f} ohm and Q = {model.q():.2f} at {model.frequency / 1e9:g} GHz and 27 C, "
          f"substrate {model.substrate * 1e15:.2f} fF, windings {model.winding * 1e15:.2f} fF")


def voltages(arguments):
    from ovaltank import voltages as check
    return check.main(arguments.deck, arguments.raw, arguments.models, arguments.report, arguments.from_ns * 1e-9)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ovaltank")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("schematics", help="write xschem schematics and their netlists")
    command.add_argument("--design", default="design/vco10g.toml")
    command.add_argument("--schematics", default="xschem")
    command.add_argument("--netlists", default="netlist")
    command.add_argument("cells", nargs="*")
    command.set_defaults(run=schematics)

    command = commands.add_parser("layout", help="draw cells into GDS")
    command.add_argument("--design", default="design/vco10g.toml")
    command.add_argument("--out", default="build/gds")
    command.add_argument("cells", nargs="+")
    command.set_defaults(run=layout)

    command = commands.add_parser("spiral", help="write the spiral's inductor3 model and its own extracted netlist")
    command.add_argument("--design", default="design/vco10g.toml")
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
    command.set_defaults(run=voltages)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (ValueError, RuntimeError, OSError) as error:
        print(f"ovaltank: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
