import math
import os
import re
import subprocess
from pathlib import Path

from ovaltank.inputs import text


class NgspiceError(RuntimeError):
    pass


def run(folder, deck, timeout=900, label=None):
    """Output of ngspice -b on `deck` in `folder`, one thread; the log goes to folder/ngspice.log.

    Any line of the log that holds the word error fails the run, as does a non-zero exit.
    """
    where = f"{label}: " if label else ""
    # the kit's .spiceinit reads $PDK, which other tools on this machine may point elsewhere
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise NgspiceError(f"{where}ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{where}ngspice did not finish {deck} in {folder} within {timeout} s") from None
    log = result.stdout + result.stderr
    (Path(folder) / "ngspice.log").write_text(log)
    errors = re.findall(r"(?im)^.*\berror\b.*$", log)
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise NgspiceError(f"{where}ngspice failed ({first}); see {Path(folder) / 'ngspice.log'}")
    return result.stdout


def subcircuit_ports(path, cell):
    """The ports of `.subckt cell` in a SPICE file."""
    try:
        lines = text(path, NgspiceError).splitlines()
    except OSError:
        raise NgspiceError(f"no netlist at {path}") from None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            # ngspice joins a continuation across comment lines, so a comment does not end the port list
            for follow in lines[index + 1:]:
                if follow.startswith("*"):
                    continue
                if not follow.startswith("+"):
                    break
                ports += follow[1:].split()
            return ports
    raise NgspiceError(f"{path}: no .subckt {cell}")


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
