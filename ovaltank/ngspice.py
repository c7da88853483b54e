import math
import os
import re
import subprocess


class NgspiceError(RuntimeError):
    pass


def run(folder, deck, timeout=900):
    """Output of ngspice -b on `deck` in `folder`, one thread; the log goes to folder/ngspice.log."""
    # the kit's .spiceinit reads $PDK, which other tools on this machine may point elsewhere
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice did not finish {deck} in {folder} within {timeout} s") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M | re.I):
        raise NgspiceError(f"ngspice failed in {folder}; see ngspice.log")
    return result.stdout


def figures(text, names):
    """The finite numbers that ngspice printed as "name = value" for each of `names`."""
    values = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)", text, re.M)
        if not match:
            raise NgspiceError(f"ngspice printed no {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise NgspiceError(f"{name} is not a number: {match.group(1)}") from None
        if not math.isfinite(values[name]):
            raise NgspiceError(f"{name} is {values[name]}")
    return values
