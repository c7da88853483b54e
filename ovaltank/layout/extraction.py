"""A cell's own extracted netlist: devices traced from the drawn GDS, its isolbox, and wiring capacitance.

signoff extracts a cell with Magic unless its schematic holds a device that Magic cannot extract, such as the
kit's isolbox; then it takes the project's netlist and requires that it match the schematic and hold at least
half of the wiring capacitance that Magic finds. Capacitance figures are the nominal section of the kit's Magic
extraction file, libs.tech/magic/ihp-sg13g2-extract.tech: area and perimeter to the well or substrate below,
overlap to a lower conductor of another net, and sidewall coupling a / (spacing + b) between nets on one layer,
in aF/um^2 and aF/um. Resistance is not extracted.

A cell that places other cells, such as vco10g_varactor with bank B, is traced from its own shapes only. Each
placed cell comes from its own extracted netlist (Magic's, from signoff extract), flattened into the text and
joined to the nets that the cell's own metal holds at the placed cell's pin labels.
"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from ovaltank.kit import CAPACITANCE_SOURCE, OVERLAP, SIDEWALL
from ovaltank.kit import SUBSTRATE_CAPACITANCE as SUBSTRATE

from .primitives import DIODE_RECOGNITION, KIT_TEXT
from .tech import LAYERS, PIN_DATATYPE, TEXT_DATATYPE

SIDEWALL_REACH = 2.0

CONDUCTORS = ("Diffusion", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4")
CUTS = (("Cont", "Metal1"), ("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"), ("Via3", "Metal3", "Metal4"))
PIN_METALS = ("Metal1", "Metal2", "Metal3", "Metal4")


class ExtractionError(ValueError):
    pass


class Traced:
    """Nets of one drawn cell, with its NMOS devices, wells and labels."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.dbu = layout.dbu
        l2n = self.l2n

        def drawn(name):
            number, datatype = LAYERS[name]
            return l2n.make_layer(layout.layer(number, datatype), name)

        def derived(region, name):
            l2n.register(region, name)
            return region

        active, poly, psd = drawn("Activ"), drawn("GatPoly"), drawn("pSD")
        self.nwell, self.buried = drawn("NWell"), drawn("nBuLay")
        self.metals = {name: drawn(name) for name in PIN_METALS}
        cuts = {name: drawn(name) for name in ("Cont", "Via1", "Via2", "Via3")}
        if self.buried.is_empty():
            raise ExtractionError(f"{cell.name} has no nBuLay")
        self.gate = derived(active & poly, "gate")
        diffusion = active - poly
        self.ndiff = derived(diffusion - psd - self.nwell, "ndiff")
        ptap = derived((diffusion & psd) - self.nwell, "ptap")
        ntap = derived((diffusion - psd) & self.nwell, "ntap")
        self.poly = poly
        self.isolated = derived(self.buried - self.nwell, "isolated")
        self.substrate = derived(db.Region(cell.bbox()) - self.buried - self.nwell, "substrate")
        self.diffusion = self.ndiff + ptap + ntap

        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_lv_nmos"),
                            {"SD": self.ndiff, "G": self.gate, "P": poly, "W": self.isolated})

        for region in (self.ndiff, ptap, ntap, poly):
            l2n.connect(region, cuts["Cont"])
        l2n.connect(cuts["Cont"], self.metals["Metal1"])
        for cut, below, above in CUTS[1:]:
            l2n.connect(self.metals[below], cuts[cut])
            l2n.connect(cuts[cut], self.metals[above])
        l2n.connect(self.gate, poly)
        l2n.connect(self.isolated, ptap)
        l2n.connect(self.nwell, ntap)
        l2n.connect(self.substrate, ptap)
        self.labels = {}
        for name in PIN_METALS:
            number, _ = LAYERS[name]
            texts = l2n.make_text_layer(layout.layer(number, TEXT_DATATYPE), f"{name}_text")
            l2n.connect(self.metals[name], texts)
        for region in (*self.metals.values(), *cuts.values(), self.ndiff, ptap, ntap, poly, self.gate,
                       self.isolated, self.nwell, self.substrate):
            l2n.connect(region)
        l2n.extract_netlist()
        self.netlist = l2n.netlist()
        self.circuit = self.netlist.circuit_by_name(cell.name)
        self.names = self._names()

    def _names(self):
        """{net cluster id: port name} from the pin texts."""
        names = {}
        for name in PIN_METALS:
            number, _ = LAYERS[name]
            for shape in self.cell.shapes(self.layout.layer(number, TEXT_DATATYPE)).each():
                if not shape.is_text():
                    continue
                point = shape.text.trans.disp
                net = self.l2n.probe_net(self.metals[name], db.DPoint(point.x * self.dbu, point.y * self.dbu))
                if net is None:
                    raise ExtractionError(f"the label {shape.text.string} is on no {name}")
                names.setdefault(net.cluster_id, shape.text.string)
        return names

    def name(self, net):
        return self.names.get(net.cluster_id, f"n{net.cluster_id}")

    def net_of(self, region):
        """Name of the net that holds the largest polygon of `region`, a registered layer.

        Device extraction adds each transistor's body terminal to the well layer, hence the largest.
        """
        polygons = sorted(region.merged().each(), key=lambda polygon: polygon.area())
        if not polygons:
            raise ExtractionError("no polygon to name a net by")
        inside = polygons[-1].decompose_trapezoids()[0].bbox().center()
        net = self.l2n.probe_net(region, db.DPoint(inside.x * self.dbu, inside.y * self.dbu))
        if net is None:
            raise ExtractionError(f"nothing to probe at {inside}")
        return self.name(net)

    def regions(self, layer_name):
        """{net name: merged Region} of one conductor."""
        layer = {"Diffusion": self.diffusion, "GatPoly": self.poly}.get(layer_name) or self.metals[layer_name]
        found = {}
        for net in self.circuit.each_net():
            shapes = self.l2n.shapes_of_net(net, layer, True)
            if not shapes.is_empty():
                found.setdefault(self.name(net), db.Region()).insert(shapes)
        return {name: region.merged() for name, region in found.items()}


def devices(traced):
    """{(drain, gate, source, bulk): (total width um, length um, fingers)} of the drawn NMOS."""
    found = {}
    for device in traced.circuit.each_device():
        nets = tuple(traced.name(device.net_for_terminal(terminal)) for terminal in (2, 1, 0, 3))
        # source and drain are interchangeable; the lower name goes first
        if nets[0] > nets[2]:
            nets = (nets[2], nets[1], nets[0], nets[3])
        width, length = device.parameter("W"), device.parameter("L")
        total, known, count = found.get(nets, (0.0, length, 0))
        if abs(known - length) > 1e-6:
            raise ExtractionError(f"gates of {nets} differ in length: {known} and {length} um")
        found[nets] = (total + width, length, count + 1)
    if not found:
        raise ExtractionError(f"no transistor in {traced.cell.name}")
    return found


def isolbox(traced):
    """(isolated well net, ring net, substrate net, l um, w um) of the marked isolbox."""
    recognition = db.Region(traced.cell.begin_shapes_rec(traced.layout.layer(*DIODE_RECOGNITION)))
    labels = [shape.text for shape in traced.cell.shapes(traced.layout.layer(*KIT_TEXT)).each()
              if shape.is_text() and shape.text.string.lower() == "isolbox"]
    buried = traced.buried.merged()
    if recognition.is_empty() or not labels:
        raise ExtractionError("the nBuLay carries no isolbox marker and label")
    if buried.count() != 1 or not recognition.inside(buried).count():
        raise ExtractionError("the isolbox must be one nBuLay with its marker on it")
    box = buried.bbox()
    if any(region.is_empty() for region in (traced.isolated, traced.nwell, traced.substrate)):
        raise ExtractionError("the isolbox needs an isolated well, its NWell ring and substrate around it")
    nets = [traced.net_of(region) for region in (traced.isolated, traced.nwell, traced.substrate)]
    return (*nets, box.width() * traced.dbu, box.height() * traced.dbu)


def _below(traced, region):
    """(area in um^2, perimeter in um) of `region` over each of the isolated well, the NWell and the substrate."""
    dbu = traced.dbu
    parts = []
    for under in (traced.isolated, traced.nwell, traced.substrate):
        inside = region & under
        edges = region.edges().inside_part(under)
        parts.append((inside.area() * dbu**2, edges.length() * dbu))
    return parts


def capacitances(traced):
    """{(net, net): F} of the wiring, the well and substrate nets named as the nets that tie them."""
    dbu = traced.dbu
    wells = [traced.net_of(region) for region in (traced.isolated, traced.nwell, traced.substrate)]
    nets = {name: traced.regions(name) for name in CONDUCTORS}
    found = {}

    def add(first, second, attofarads):
        if first != second and attofarads > 0:
            key = tuple(sorted((first, second)))
            found[key] = found.get(key, 0.0) + attofarads * 1e-18

    for upper in CONDUCTORS[1:]:
        lowers = [name for name in CONDUCTORS[:CONDUCTORS.index(upper)]][::-1]
        for net, region in nets[upper].items():
            # The gate over its channel is the transistor's own capacitance, which the model holds.
            open_area = region - traced.gate if upper == "GatPoly" else region.dup()
            for lower in lowers:
                for other, shape in nets[lower].items():
                    overlap = open_area & shape
                    if other != net and (upper, lower) in OVERLAP:
                        add(net, other, OVERLAP[upper, lower] * overlap.area() * dbu**2)
                for shape in nets[lower].values():
                    open_area -= shape
            area, perimeter = SUBSTRATE[upper]
            for well, (under_area, under_edges) in zip(wells, _below(traced, open_area)):
                add(net, well, area * under_area)
            for well, (_, under_edges) in zip(wells, _below(traced, region)):
                add(net, well, perimeter * under_edges)
        a, b = SIDEWALL[upper]
        names = sorted(nets[upper])
        for index, net in enumerate(names):
            for other in names[index + 1:]:
                pairs = nets[upper][net].separation_check(nets[upper][other], round(SIDEWALL_REACH / dbu))
                for pair in pairs.each():
                    length = min(pair.first.length(), pair.second.length()) * dbu
                    add(net, other, a / (pair.distance() * dbu + b) * length)
    return found


def own_shapes(layout, cell):
    """A copy of `cell` with its own shapes and none of the cells it places."""
    copy = db.Layout()
    copy.dbu = layout.dbu
    target = copy.create_cell(cell.name)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.shapes(index)
        if not shapes.is_empty():
            target.shapes(copy.layer(info)).insert(shapes)
    return copy, target


def placed(layout, cell):
    """[(cell name, {pin name: (metal, point)})] of the cells that `cell` places, points in its own frame."""
    found = []
    for instance in cell.each_inst():
        if instance.is_regular_array():
            raise ExtractionError(f"{cell.name} places {instance.cell.name} as an array")
        child = instance.cell
        if child.child_cells():
            raise ExtractionError(f"{child.name} places cells of its own")
        pins = {}
        for name in PIN_METALS:
            number, _ = LAYERS[name]
            for shape in child.shapes(layout.layer(number, TEXT_DATATYPE)).each():
                if shape.is_text():
                    pins[shape.text.string] = (name, shape.text.transformed(instance.trans).trans.disp)
        found.append((child.name, pins))
    return found


def subcircuit(path, name):
    """(ports, element lines) of the .subckt `name` in a SPICE file, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise ExtractionError(f"no netlist of {name} at {path}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    start = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(start) != 1:
        raise ExtractionError(f"{path} holds {len(start)} .subckt {name}")
    ports = lines[start[0]].split()[2:]
    body = []
    for line in lines[start[0] + 1:]:
        if line.lower().startswith(".ends"):
            return ports, body
        body.append(line)
    raise ExtractionError(f"{path}: .subckt {name} has no .ends")


def flattened(path, name, nets, prefix):
    """The element lines of a placed cell's netlist, its ports on `nets` and everything else under `prefix`.

    A node that Magic names after a port, such as VSS__label3xt2, keeps the top net's name before its "__",
    so that it stays a piece of that net.
    """
    ports, body = subcircuit(path, name)
    if sorted(ports) != sorted(nets):
        raise ExtractionError(f"{path}: the ports {' '.join(ports)} of {name} differ from its labelled pins "
                              f"{' '.join(sorted(nets))}")

    def node(word):
        if word in nets:
            return nets[word]
        head, joint, tail = word.partition("__")
        if joint and head in ports:
            return f"{nets[head]}__{prefix}_{tail}"
        return f"{prefix}_{word}"

    lines = []
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind in "RC":
            count = 2
        elif kind == "X":
            count = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 2
        else:
            raise ExtractionError(f"{path}: no rule to flatten the element {words[0]}")
        if count < 1 or len(words) < count + 2:
            raise ExtractionError(f"{path}: {line!r} is too short")
        renamed = [f"{words[0][0]}{prefix}_{words[0][1:]}"] + [node(word) for word in words[1:count + 1]]
        lines.append(" ".join(renamed + words[count + 1:]))
    return lines


def prefix_of(parent, child):
    return child[len(parent) + 1:] if child.startswith(parent + "_") else child


def netlist_text(traced, ports, source, subcells=None):
    lines = [f"* {traced.cell.name}, extracted by ovaltank.layout.extraction from {source}",
             f"* capacitance from {CAPACITANCE_SOURCE}",
             f".subckt {traced.cell.name} {' '.join(ports)}"]
    for index, ((drain, gate, source_net, bulk), (width, length, count)) in enumerate(sorted(devices(traced).items())):
        lines.append(f"XM{index + 1} {drain} {gate} {source_net} {bulk} sg13_lv_nmos w={width:.6g}u l={length:.6g}u "
                     f"ng={count} m=1 pre_layout=0")
    well, ring, outside, length, width = isolbox(traced)
    lines.append(f"XDW {well} {ring} {outside} isolbox l={length:.6g}u w={width:.6g}u")
    for index, ((first, second), farads) in enumerate(sorted(capacitances(traced).items())):
        lines.append(f"C{index + 1} {first} {second} {farads:.6g}")
    for child, pins, path in subcells or ():
        nets = {}
        for pin, (metal, point) in pins.items():
            net = traced.l2n.probe_net(traced.metals[metal], db.DPoint(point.x * traced.dbu, point.y * traced.dbu))
            if net is None:
                raise ExtractionError(f"the pin {pin} of {child} is on no {metal} of {traced.cell.name}")
            nets[pin] = traced.name(net)
        lines.insert(2, f"* {child} from {path}")
        lines += flattened(path, child, nets, prefix_of(traced.cell.name, child))
    lines.append(f".ends {traced.cell.name}")
    body = [line for line in lines if not line.startswith(("*", ".subckt"))]
    missing = [port for port in ports if not any(f" {port} " in f" {line} " for line in body)]
    if missing:
        raise ExtractionError(f"the ports {', '.join(missing)} are on no extracted net")
    return "\n".join(lines) + "\n"


def extract(gds, cell_name, ports, netlists=None):
    """The cell's own extracted netlist; `netlists` maps each cell it places to that cell's extracted netlist."""
    path = Path(gds)
    if not path.is_file():
        raise ExtractionError(f"no layout at {path}")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ExtractionError(f"{path} has no cell {cell_name}")
    netlists = netlists or {}
    children = placed(layout, cell)
    if not children:
        return netlist_text(Traced(layout, cell), ports, path.name)
    subcells = []
    for child, pins in children:
        if child not in netlists:
            raise ExtractionError(f"{cell_name} places {child}; give its extracted netlist with --subcell")
        subcells.append((child, pins, netlists[child]))
    own, top = own_shapes(layout, cell)
    return netlist_text(Traced(own, top), ports, path.name, subcells)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ovaltank.layout.extraction",
                                     description="write a cell's own extracted netlist from its GDS")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", default="vco10g_pair")
    parser.add_argument("--ports", default="OUTP OUTN TAIL VDD VSS")
    parser.add_argument("--subcell", action="append", default=[], metavar="CELL=NETLIST",
                        help="the extracted netlist of a cell that the cell places")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        netlists = {}
        for item in arguments.subcell:
            name, equals, netlist = item.partition("=")
            if not equals or not name or not netlist:
                raise ExtractionError(f"--subcell {item!r} is not CELL=NETLIST")
            netlists[name] = netlist
        text = extract(arguments.gds, arguments.cell, arguments.ports.split(), netlists)
        out = Path(arguments.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except (ExtractionError, OSError, RuntimeError) as error:
        print(f"ovaltank.layout.extraction: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
