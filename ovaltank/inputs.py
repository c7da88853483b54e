import math
from numbers import Real
from pathlib import Path

import klayout.db as kdb


def number(name: str, value) -> float:
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def positive(name: str, value) -> float:
    value = number(name, value)
    if value <= 0.0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def not_negative(name: str, value) -> float:
    value = number(name, value)
    if value < 0.0:
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return value


def gds_layout(path):
    """The layout of a GDS file; a missing or unreadable file fails in one line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no layout at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    return layout


def text(path, error=ValueError):
    """The text of a file; bytes that are not UTF-8 fail in one line naming the file.

    An OSError passes to the caller, which names the file by its own role.
    """
    try:
        return Path(path).read_text(encoding="utf-8")
    except UnicodeDecodeError as failure:
        raise error(f"{path} is not UTF-8 text: byte 0x{failure.object[failure.start]:02x} at offset "
                    f"{failure.start}") from None


def runs_folder(path, error=ValueError):
    """Refuse a folder for runs that is a file or lies under one, before the first run."""
    above = Path(path)
    while not above.exists() and above != above.parent:
        above = above.parent
    if not above.is_dir():
        raise error(f"the runs folder {path} cannot be made: {above} is a file")
