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

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (ValueError, RuntimeError, OSError) as error:
        print(f"ovaltank: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
