"""The cross-coupled pair's wiring capacitance, from the unit-cell bench's tail_off entry.

Both drawn pairs run in the bench of ovaltank.characterise with TAIL held at VDD, schematic and
extracted, at the locked corners. The wiring capacitance is the extracted differential C at 8.5 GHz less
the schematic one, as the unit-cell table defines it, and it is also given for each 100 um of device
width. A third run at tt takes the extracted netlist with every wire's resistor shorted and every wire's
capacitor left out, so that it holds the devices alone as Magic lists them; the table's wiring figure
counts their difference from the schematic devices too. Last, the wire capacitors of each extracted
netlist are summed for each pair of nets.

The table goes to benches/pair/wiring.txt, and the run fails where a pair's wiring passes 25 fF for each
100 um of device width, the redraw's target.
"""

import argparse
import re
import sys
from pathlib import Path

from ovaltank import characterise as bench

CELLS = ("vco10g_pair", "vco10g_pair_second")
FREQUENCY_GHZ = 8.5
PER_UM = 100.0
LIMIT_FF = 25.0
REPORT = Path(__file__).with_name("wiring.txt")


class WiringError(RuntimeError):
    pass


def entries(cells=CELLS):
    found = [entry for entry in bench.ENTRIES if entry.cell in cells and entry.state == "tail_off"]
    missing = [cell for cell in cells if cell not in {entry.cell for entry in found}]
    if missing:
        raise WiringError(f"the unit-cell bench has no tail_off entry for {', '.join(missing)}")
    return found


def width_um(drawn, cell):
    match = re.fullmatch(r"width_um=(\S+)", drawn.strip())
    if not match:
        raise WiringError(f"{cell}: drawn size {drawn!r} is not width_um=VALUE")
    return float(match[1])


def wiring(rows, frequency=FREQUENCY_GHZ):
    """{(cell, corner): figures} of the schematic and extracted rows at `frequency`."""
    found = {}
    for row in rows:
        if float(row["frequency_ghz"]) != frequency:
            continue
        key = (row["cell"], row["corner"])
        found.setdefault(key, {"width_um": width_um(row["drawn"], row["cell"])})[row["view"]] = row
    figures = {}
    for (cell, corner), views in found.items():
        missing = [view for view in bench.VIEWS if view not in views]
        if missing:
            raise WiringError(f"{cell} {corner}: no {' or '.join(missing)} row at {frequency:g} GHz")
        schematic = float(views["schematic"]["c_diff_ff"])
        extracted = float(views["extracted"]["c_diff_ff"])
        figures[cell, corner] = {
            "width_um": views["width_um"], "schematic_ff": schematic, "extracted_ff": extracted,
            "wiring_ff": extracted - schematic, "per_100um_ff": (extracted - schematic) * PER_UM / views["width_um"],
            "schematic_q": float(views["schematic"]["q"]), "extracted_q": float(views["extracted"]["q"])}
    return figures


def misses(figures, limit=LIMIT_FF):
    """The (cell, corner) keys whose wiring passes `limit` fF for each 100 um of device width."""
    return [key for key, values in figures.items() if values["per_100um_ff"] > limit]


def net_of(node, nets):
    """The net of an extracted node, named NET or NET__PIECE by Magic."""
    net = node.split("__")[0]
    if net not in nets:
        raise WiringError(f"the node {node} is on none of the nets {', '.join(nets)}")
    return net


def devices_alone(text, cell):
    """The extracted subcircuit with its wire resistors shorted and its wire capacitors left out."""
    lines = text.splitlines()
    header = next((line for line in lines if line.lower().startswith(f".subckt {cell.lower()} ")), None)
    if header is None:
        raise WiringError(f"no subcircuit {cell} in the extracted netlist")
    nets = header.split()[2:]
    kept, devices = [], 0
    for line in lines:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            kept.append(line)
        elif words[0][0] in "RrCc":
            for node in words[1:3]:
                net_of(node, nets)
        elif words[0][0] in "Xx" and len(words) > 5:
            terminals = [net_of(node, nets) for node in words[1:5]]
            kept.append(" ".join([words[0], *terminals, *words[5:]]))
            devices += 1
        else:
            raise WiringError(f"an extracted line that is neither a wire nor a device: {line!r}")
    if not devices:
        raise WiringError(f"the extracted {cell} holds no device")
    return "\n".join(kept) + "\n"


def couplings(text, cell):
    """{(net, net): fF} of the wire capacitors of an extracted netlist."""
    header = next((line for line in text.splitlines() if line.lower().startswith(f".subckt {cell.lower()} ")), None)
    if header is None:
        raise WiringError(f"no subcircuit {cell} in the extracted netlist")
    nets = header.split()[2:]
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise WiringError(f"a capacitor without a value: {line!r}")
        pair = tuple(sorted(net_of(node, nets) for node in words[1:3]))
        try:
            farads = float(words[3])
        except ValueError:
            raise WiringError(f"the capacitor value {words[3]!r} is not a number") from None
        found[pair] = found.get(pair, 0.0) + farads * 1e15
    return found


def table(figures, alone, coupled):
    lines = ["generated by benches/pair/wiring.py; make pair-wiring writes it again",
             f"differential C and Q at {FREQUENCY_GHZ:g} GHz with TAIL at VDD (the unit-cell bench's tail_off entry); "
             "wiring is extracted less schematic",
             "",
             "cell corner width_um schematic_c_ff extracted_c_ff wiring_ff wiring_per_100um_ff "
             "schematic_q extracted_q"]
    for (cell, corner), values in figures.items():
        lines.append(f"{cell} {corner} {values['width_um']:g} {values['schematic_ff']:.3f} {values['extracted_ff']:.3f} "
                     f"{values['wiring_ff']:.2f} {values['per_100um_ff']:.2f} {values['schematic_q']:.1f} "
                     f"{values['extracted_q']:.1f}")
    lines.append("")
    lines.append("cell devices_alone_c_ff devices_alone_q (tt, extracted devices without their wires)")
    for cell, (capacitance, q) in alone.items():
        lines.append(f"{cell} {capacitance:.3f} {q:.1f}")
    lines.append("")
    lines.append("cell nets wire_c_ff (the extracted netlist's wire capacitors)")
    for cell, pairs in coupled.items():
        for (first, second), value in sorted(pairs.items()):
            lines.append(f"{cell} {first}-{second} {value:.2f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", default="netlist/{cell}.spice")
    parser.add_argument("--extracted", default="build/extracted/{cell}.spice")
    parser.add_argument("--limits", default="signoff/vco10g.limits.toml")
    parser.add_argument("--design", default="design/drawn.toml")
    parser.add_argument("--runs", default="build/pair_wiring")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2)
    arguments = parser.parse_args(argv)
    try:
        chosen = entries()
        corners = bench.corners(arguments.limits)
        drawn = bench.drawn_sizes(arguments.design, CELLS)
        netlists = {"schematic": arguments.schematic, "extracted": arguments.extracted}
        rows = bench.characterise(chosen, corners, netlists, Path(arguments.runs) / "runs", arguments.jobs,
                                  drawn=drawn)
        figures = wiring(rows)

        # devices alone and the wire capacitors, from each extracted netlist
        typical = next((corner for corner in corners if corner.name == "tt"), None)
        if typical is None:
            raise WiringError(f"{arguments.limits} has no tt corner for the devices alone")
        alone, coupled = {}, {}
        for entry in chosen:
            extracted = Path(arguments.extracted.format(cell=entry.cell))
            text = extracted.read_text()
            stripped = Path(arguments.runs) / f"{entry.cell}_devices.spice"
            stripped.parent.mkdir(parents=True, exist_ok=True)
            stripped.write_text(devices_alone(text, entry.cell))
            values = bench.simulate(entry, "extracted", stripped, typical,
                                    Path(arguments.runs) / "runs" / f"{entry.cell}-devices-tt")
            name = bench.frequency_name(FREQUENCY_GHZ)
            alone[entry.cell] = (values[f"c_diff_ff_{name}"], values[f"q_{name}"])
            coupled[entry.cell] = couplings(text, entry.cell)
    except (WiringError, bench.CharacteriseError, OSError) as error:
        print(f"pair wiring: {error}", file=sys.stderr)
        return 1
    text = table(figures, alone, coupled)
    Path(arguments.report).write_text(text)
    print(text, end="")
    missed = misses(figures)
    for cell, corner in missed:
        print(f"pair wiring: {cell} at {corner} has {figures[cell, corner]['per_100um_ff']:.2f} fF of wiring for each "
              f"100 um, over {LIMIT_FF:g} fF", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
