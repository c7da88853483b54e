import argparse
import sys
from pathlib import Path

from . import cells, sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ovaltank.layout", description="draw cells into GDS")
    parser.add_argument("--design", default="design/vco10g.toml")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="+", choices=sorted(cells.CELLS))
    arguments = parser.parse_args(argv)

    try:
        design = sizes.load(arguments.design)
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        for name in arguments.cells:
            path = out / f"{name}.gds"
            cells.build(name, design).write(str(path))
            print(f"wrote {path}")
    except (ValueError, OSError) as error:
        print(f"ovaltank.layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
