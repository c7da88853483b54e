import os
import sys
from pathlib import Path

import klayout.db as db

from . import cells, sizes


def kit():
    """The kit whose rules the layout is drawn to."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; the layout rules are those of the kit at $PDK_ROOT/ihp-sg13g2")
    folder = Path(root) / "ihp-sg13g2"
    if not folder.is_dir():
        raise RuntimeError(f"no kit at {folder}; the layout rules are those of ihp-sg13g2")
    return folder


def draw(design_path, names):
    """GDS of each named cell, all drawn before any is written."""
    unknown = [name for name in names if name not in cells.CELLS]
    if unknown:
        raise ValueError(f"no layout for {', '.join(unknown)}; the cells are {', '.join(cells.CELLS)}")
    kit()
    design = sizes.load(design_path)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    drawn = {}
    for name in names:
        try:
            drawn[name] = cells.build(name, design).write_bytes(options)
        except ValueError as error:
            raise ValueError(f"{design_path}: {name}: {error}") from None
    return drawn


def main(argv=None):
    from ovaltank import cli

    return cli.main(["layout", *(sys.argv[1:] if argv is None else argv)])


if __name__ == "__main__":
    sys.exit(main())
