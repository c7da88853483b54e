"""3D EM solve of drawn metal with gmsh and Palace, the second simulation of the spiral's L and Q.

The drawn TopMetal2, TopVia2 and TopMetal1 are extruded into the kit's back
end, meshed as volumes with gmsh and solved by Palace in a driven run. The
impedance at the lumped port comes from S11, Z = R0 (1 + S11) / (1 - S11).
Lengths are in um, frequency in Hz.

Heights, thicknesses and permittivities of the back end are read from the
kit's typical ITF file, libs.tech/parasitics/itf/sg13g2_typ.itf. Metal
conductivity is 1 / (R_sheet t) from the figures of ovaltank.resistance
(SG13G2 Process Specification Rev. 1.2, sections 2.13 and 2.16), and a
TopVia2 cut carries the resistance per cut of section 2.14. The substrate is
that of Fig. 1.1.2 of the same specification.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ovaltank.inductor import read_spiral
from ovaltank.inputs import positive
from ovaltank.resistance import METAL_THICKNESS, SHEET_RESISTANCE, VIA_RESISTANCE

ITF = Path("libs.tech/parasitics/itf/sg13g2_typ.itf")
SPECIFICATION = "SG13G2 Process Specification Rev. 1.2"

# substrate below the back end, SPECIFICATION section 1.1, Fig. 1.1.2
EPI_THICKNESS = 3.75
EPI_CONDUCTIVITY = 1.0 / 0.20
BULK_THICKNESS = 750.0
BULK_CONDUCTIVITY = 1.0 / 0.50
SILICON_PERMITTIVITY = 11.9

LAYERS = {"TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
PIN_DATATYPE = 2
VIA_METALS = ("TopMetal1", "TopMetal2")

FREQUENCIES = (1e9, 8.5e9, 10e9, 11.7e9)
MESH_SIZES = (2.0, 1.5)
PORT_RESISTANCE = 50.0
RANKS = 2

# spiral domain around the cell, and the size limits away from the metal
LATERAL_MARGIN = 200.0
AIR_HEIGHT = 300.0
GROWTH = 0.4
SIZE_LIMIT = {"epi": 15.0, "dielectric": 20.0, "air": 80.0, "bulk": 80.0}

# convergence between the two mesh sizes
L_AGREEMENT = 0.01
R_AGREEMENT = 0.03

PORT_ATTRIBUTE = 101
PEC_ATTRIBUTE = 102
OUTER_ATTRIBUTE = 103


@dataclass(frozen=True)
class Material:
    """Relative permittivity and conductivity in S/m; conductivity None is a perfect conductor."""

    permittivity: float = 1.0
    conductivity: float | None = 0.0


@dataclass(frozen=True)
class Block:
    """Polygons (outer ring and holes, points in um) extruded from bottom to top.

    metal marks the blocks that the mesh resolves at the fine size; a later
    block takes the space it shares with an earlier one.
    """

    name: str
    material: Material
    polygons: tuple
    bottom: float
    top: float
    metal: bool = False


@dataclass(frozen=True)
class Port:
    """A lumped port on the rectangle corner, corner + first, corner + first + second, corner + second.

    Its field runs along direction, "+X", "-Y" and so on, from one conductor
    to the other.
    """

    corner: tuple[float, float, float]
    first: tuple[float, float, float]
    second: tuple[float, float, float]
    direction: str


@dataclass(frozen=True)
class Structure:
    blocks: tuple
    port: Port
    outer: str = "Absorbing"
    size_limit: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Point:
    """One frequency of one run: impedance at the port and what the run cost."""

    frequency: float
    impedance: complex
    mesh: float
    elements: int
    seconds: float
    memory: float
    run: str

    @property
    def inductance(self):
        return self.impedance.imag / (2.0 * math.pi * self.frequency)

    @property
    def resistance(self):
        return self.impedance.real

    @property
    def q(self):
        return self.impedance.imag / self.impedance.real


# back end


@dataclass(frozen=True)
class Stack:
    """Bottoms and thicknesses of the metals in um above the substrate, and the dielectric up to TopMetal2's top."""

    bottom: dict
    thickness: dict
    dielectric_top: float
    permittivity: float
    source: str


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; the EM stack is read from the kit's ITF file")
    return Path(root) / "ihp-sg13g2"


def read_itf(path):
    """Layers of an ITF file from top to bottom as (kind, name, thickness, permittivity)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no ITF file at {path}")
    layers = []
    pattern = re.compile(r"^(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{(.*)\}\s*$")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("$") or line.startswith("TECHNOLOGY") or line.startswith("VIA"):
            continue
        match = pattern.match(line)
        if not match:
            raise ValueError(f"{path.name} line {number} is not a layer: {line!r}")
        kind, name, body = match.groups()
        values = dict(re.findall(r"(\w+)\s*=\s*([^\s}]+)", body))
        try:
            thickness = float(values["THICKNESS"])
            permittivity = float(values["ER"]) if kind == "DIELECTRIC" else None
        except (KeyError, ValueError):
            raise ValueError(f"{path.name} line {number} has no THICKNESS or ER: {line!r}") from None
        layers.append((kind, name, thickness, permittivity))
    if not layers:
        raise ValueError(f"{path.name} holds no layers")
    return layers


def stack(itf=None):
    """Heights from the ITF file, where a conductor sits at the bottom of the dielectric listed above it.

    The dielectrics from the substrate up to TopMetal2's top are merged into
    one layer of the same thickness whose permittivity is their series
    combination, the figure that the metal's capacitance to the substrate
    sees. Layers of 0.04 and 0.4 um would otherwise force elements of that
    size under the whole spiral. The passivation nitride above TopMetal2
    (nitTop) and the ITF's air are left out, because they hold only the
    fringe field above the metal.
    """
    path = Path(itf) if itf is not None else kit_root() / ITF
    layers = read_itf(path)
    height = 0.0
    bottom, thickness = {}, {}
    dielectrics = []
    for kind, name, size, permittivity in reversed(layers):
        if kind == "DIELECTRIC":
            dielectrics.append((height, size, permittivity, name))
            height += size
        else:
            bottom[name] = height
            thickness[name] = size
    for metal in VIA_METALS:
        if metal not in bottom:
            raise ValueError(f"{path.name} has no CONDUCTOR {metal}")
    top = bottom["TopMetal2"] + thickness["TopMetal2"]
    inverse = 0.0
    for start, size, permittivity, name in dielectrics:
        inside = max(0.0, min(start + size, top) - start)
        inverse += inside / permittivity
    if inverse <= 0.0:
        raise ValueError(f"{path.name} has no dielectric below TopMetal2")
    for metal in VIA_METALS:
        if not math.isclose(thickness[metal], METAL_THICKNESS[metal], rel_tol=1e-6):
            raise ValueError(f"{path.name} gives {metal} {thickness[metal]} um, "
                             f"the process specification {METAL_THICKNESS[metal]} um")
    return Stack(bottom, thickness, top, top / inverse, f"{path.name}, typical")


def metal_conductivity(layer):
    """1 / (R_sheet t) in S/m."""
    return 1.0 / (SHEET_RESISTANCE[layer] * METAL_THICKNESS[layer] * 1e-6)


def via_conductivity(area, height):
    """Conductivity in S/m of a cut of area um^2 and height um that carries RTV2."""
    return height * 1e-6 / (VIA_RESISTANCE["TopVia2"] * area * 1e-12)


# the drawn spiral


def _region(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*LAYERS[name])
    region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()
    if region.is_empty():
        raise ValueError(f"{cell.name} has no {name} ({LAYERS[name][0]}/{LAYERS[name][1]}) shapes")
    return region


def _pin(cell, layer, label):
    layout = cell.layout()
    gds_layer, _ = LAYERS[layer]
    spots = []
    for datatype in (0, 1, 2, 25):
        index = layout.find_layer(gds_layer, datatype)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = kdb.Shapes.STexts
        while not shapes.at_end():
            if shapes.shape().text_string == label:
                spots.append(shapes.trans() * shapes.shape().text.trans.disp.to_p())
            shapes.next()
    if len(spots) != 1:
        raise ValueError(f"{cell.name} has {len(spots)} {label} labels on {layer}, not one")
    index = layout.find_layer(gds_layer, PIN_DATATYPE)
    pins = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()
    under = pins.interacting(kdb.Region(kdb.Box(spots[0], spots[0]).enlarged(1)))
    if under.count() != 1:
        raise ValueError(f"{cell.name} has no {layer} pin shape ({gds_layer}/{PIN_DATATYPE}) under {label}")
    return under.bbox()


def _polygons(region, dbu):
    shapes = []
    for polygon in region.each():
        rings = [[(p.x * dbu, p.y * dbu) for p in polygon.each_point_hull()]]
        for hole in range(polygon.holes()):
            rings.append([(p.x * dbu, p.y * dbu) for p in polygon.each_point_hole(hole)])
        shapes.append(tuple(tuple(ring) for ring in rings))
    return tuple(shapes)


def spiral_structure(layout, itf=None, substrate_loss=True):
    """Blocks and port of the drawn spiral over the kit's back end and substrate.

    The port spans the gap between the LA and LB pins of TopMetal1 where the
    leads end, across TopMetal1's thickness. LC is left floating. Without
    substrate_loss the silicon keeps its permittivity but conducts nothing,
    which leaves the metal as the only loss; that run is a diagnostic, never
    the spiral's figure.
    """
    kit = stack(itf)
    cell = layout.top_cell()
    dbu = layout.dbu
    regions = {name: _region(cell, name) for name in LAYERS}
    first, second = (_pin(cell, "TopMetal1", label) for label in ("LA", "LB"))
    if first.bottom != second.bottom or first.top != second.top:
        raise ValueError("the LA and LB pins of TopMetal1 do not lie on one edge")
    left, right = sorted((first, second), key=lambda box: box.left)
    if left.right >= right.left:
        raise ValueError("the LA and LB pins of TopMetal1 overlap")
    edge = left.bottom * dbu
    for box in (first, second):
        under = regions["TopMetal1"] & kdb.Region(box)
        if under.is_empty() or under.bbox().bottom != box.bottom:
            raise ValueError("a TopMetal1 lead does not end at its pin's bottom edge")

    bounds = cell.bbox()
    x1, y1 = bounds.left * dbu - LATERAL_MARGIN, bounds.bottom * dbu - LATERAL_MARGIN
    x2, y2 = bounds.right * dbu + LATERAL_MARGIN, bounds.top * dbu + LATERAL_MARGIN
    domain = ((((x1, y1), (x2, y1), (x2, y2), (x1, y2)),),)
    top = kit.dielectric_top
    blocks = [
        Block("bulk", Material(SILICON_PERMITTIVITY, BULK_CONDUCTIVITY if substrate_loss else 0.0), domain,
              -EPI_THICKNESS - BULK_THICKNESS, -EPI_THICKNESS),
        Block("epi", Material(SILICON_PERMITTIVITY, EPI_CONDUCTIVITY if substrate_loss else 0.0), domain,
              -EPI_THICKNESS, 0.0),
        Block("dielectric", Material(kit.permittivity), domain, 0.0, top),
        Block("air", Material(1.0), domain, top, top + AIR_HEIGHT),
    ]
    for metal in VIA_METALS:
        bottom = kit.bottom[metal]
        blocks.append(Block(metal, Material(1.0, metal_conductivity(metal)), _polygons(regions[metal], dbu),
                            bottom, bottom + kit.thickness[metal], metal=True))
    lower = kit.bottom["TopMetal1"] + kit.thickness["TopMetal1"]
    upper = kit.bottom["TopMetal2"]
    cuts = regions["TopVia2"] & regions["TopMetal1"] & regions["TopMetal2"]
    if cuts.is_empty():
        raise ValueError(f"{cell.name} has no TopVia2 cut between TopMetal1 and TopMetal2")
    for index, cut in enumerate(cuts.each()):
        area = cut.area() * dbu * dbu
        blocks.append(Block(f"TopVia2_{index}", Material(1.0, via_conductivity(area, upper - lower)),
                            _polygons(kdb.Region(cut), dbu), lower, upper, metal=True))

    bottom = kit.bottom["TopMetal1"]
    port = Port((left.right * dbu, edge, bottom), ((right.left - left.right) * dbu, 0.0, 0.0),
                (0.0, 0.0, kit.thickness["TopMetal1"]), "+X")
    return Structure(tuple(blocks), port, "Absorbing", dict(SIZE_LIMIT)), kit


# mesh


def _gmsh():
    try:
        import gmsh
    except ImportError:
        raise RuntimeError("gmsh is not installed; install the em extra, pip install -e '.[em]'") from None
    return gmsh


def _surface(gmsh, rings, z):
    loops = []
    for ring in rings:
        points = [gmsh.model.occ.addPoint(x, y, z) for x, y in ring]
        lines = [gmsh.model.occ.addLine(a, b) for a, b in zip(points, points[1:] + points[:1])]
        loops.append(gmsh.model.occ.addCurveLoop(lines))
    return gmsh.model.occ.addPlaneSurface(loops)


def mesh(structure, path, size):
    """Write a Gmsh 2.2 mesh of the structure with metal elements of about size um; return the tetrahedra."""
    gmsh = _gmsh()
    size = positive("mesh size", size)
    gmsh.initialize(interruptible=False)
    try:
        gmsh.option.setNumber("General.Terminal", 0)
        gmsh.option.setNumber("General.NumThreads", 1)
        gmsh.model.add("em")
        occ = gmsh.model.occ

        # blocks and port
        volumes = []
        for block in structure.blocks:
            tags = []
            for rings in block.polygons:
                face = _surface(gmsh, rings, block.bottom)
                extruded = occ.extrude([(2, face)], 0.0, 0.0, block.top - block.bottom)
                tags.extend(tag for dim, tag in extruded if dim == 3)
            volumes.append(tags)
        port = structure.port
        corners = [port.corner,
                   tuple(c + a for c, a in zip(port.corner, port.first)),
                   tuple(c + a + b for c, a, b in zip(port.corner, port.first, port.second)),
                   tuple(c + b for c, b in zip(port.corner, port.second))]
        points = [occ.addPoint(*corner) for corner in corners]
        lines = [occ.addLine(a, b) for a, b in zip(points, points[1:] + points[:1])]
        port_face = occ.addPlaneSurface([occ.addCurveLoop(lines)])

        # fragment, the later block taking shared space
        objects = [(3, tag) for tags in volumes for tag in tags] + [(2, port_face)]
        _, parts = occ.fragment(objects, [])
        occ.synchronize()
        owner = {}
        position = 0
        for index, tags in enumerate(volumes):
            for _ in tags:
                for dim, tag in parts[position]:
                    if dim == 3:
                        owner[tag] = index
                position += 1
        port_faces = [tag for dim, tag in parts[position] if dim == 2]
        if not port_faces:
            raise RuntimeError("the port rectangle vanished in the fragment")

        # volumes kept and the faces around them
        kept = {tag: index for tag, index in owner.items()
                if structure.blocks[index].material.conductivity is not None}
        perfect = set(owner) - set(kept)
        sides = {}
        for tag in owner:
            for dim, face in gmsh.model.getBoundary([(3, tag)], oriented=False):
                sides.setdefault(face, []).append(tag)
        pec, outer = [], []
        for face, around in sides.items():
            inside = [tag for tag in around if tag in kept]
            if not inside:
                continue
            if any(tag in perfect for tag in around):
                pec.append(face)
            elif len(around) == 1:
                outer.append(face)
        embedded = {tag for volume in kept for dim, tag in gmsh.model.mesh.getEmbedded(3, volume) if dim == 2}
        for face in port_faces:
            if face not in embedded and len([tag for tag in sides.get(face, []) if tag in kept]) != 2:
                raise RuntimeError("the port rectangle does not lie inside the meshed volume")

        for index, block in enumerate(structure.blocks):
            tags = [tag for tag, owned in kept.items() if owned == index]
            if tags:
                gmsh.model.addPhysicalGroup(3, tags, index + 1, block.name)
        gmsh.model.addPhysicalGroup(2, port_faces, PORT_ATTRIBUTE, "port")
        if pec:
            gmsh.model.addPhysicalGroup(2, pec, PEC_ATTRIBUTE, "pec")
        if outer:
            gmsh.model.addPhysicalGroup(2, outer, OUTER_ATTRIBUTE, "outer")

        # sizes: fine in and near the metal, growing away from its edges
        metal = [tag for tag, index in owner.items() if structure.blocks[index].metal]
        faces = gmsh.model.getBoundary([(3, tag) for tag in metal], combined=False, oriented=False)
        edges = sorted({tag for _, tag in gmsh.model.getBoundary(faces, combined=False, oriented=False)})
        field_distance = gmsh.model.mesh.field.add("Distance")
        gmsh.model.mesh.field.setNumbers(field_distance, "CurvesList", edges)
        gmsh.model.mesh.field.setNumber(field_distance, "Sampling", 200)
        limit = max(structure.size_limit.values(), default=40.0 * size)
        field_threshold = gmsh.model.mesh.field.add("Threshold")
        gmsh.model.mesh.field.setNumber(field_threshold, "InField", field_distance)
        gmsh.model.mesh.field.setNumber(field_threshold, "SizeMin", size)
        gmsh.model.mesh.field.setNumber(field_threshold, "SizeMax", limit)
        gmsh.model.mesh.field.setNumber(field_threshold, "DistMin", 0.0)
        gmsh.model.mesh.field.setNumber(field_threshold, "DistMax", (limit - size) / GROWTH)
        fields = [field_threshold]
        inner = gmsh.model.mesh.field.add("Constant")
        gmsh.model.mesh.field.setNumbers(inner, "VolumesList", metal)
        gmsh.model.mesh.field.setNumber(inner, "VIn", size)
        gmsh.model.mesh.field.setNumber(inner, "VOut", 1e22)
        gmsh.model.mesh.field.setNumber(inner, "IncludeBoundary", 1)
        fields.append(inner)
        for name, cap in structure.size_limit.items():
            tags = [tag for tag, index in owner.items() if structure.blocks[index].name == name]
            if tags:
                constant = gmsh.model.mesh.field.add("Constant")
                gmsh.model.mesh.field.setNumbers(constant, "VolumesList", tags)
                gmsh.model.mesh.field.setNumber(constant, "VIn", cap)
                gmsh.model.mesh.field.setNumber(constant, "VOut", 1e22)
                fields.append(constant)
        smallest = gmsh.model.mesh.field.add("Min")
        gmsh.model.mesh.field.setNumbers(smallest, "FieldsList", fields)
        gmsh.model.mesh.field.setAsBackgroundMesh(smallest)
        gmsh.option.setNumber("Mesh.MeshSizeExtendFromBoundary", 0)
        gmsh.option.setNumber("Mesh.MeshSizeFromPoints", 0)
        gmsh.option.setNumber("Mesh.MeshSizeFromCurvature", 0)

        # HXT followed by the Netgen optimiser crashed on this machine; Delaunay on one thread does not
        gmsh.option.setNumber("Mesh.Algorithm3D", 1)
        gmsh.option.setNumber("Mesh.Optimize", 1)
        gmsh.option.setNumber("Mesh.OptimizeNetgen", 0)
        gmsh.option.setNumber("Mesh.MshFileVersion", 2.2)
        gmsh.option.setNumber("Mesh.SaveAll", 0)
        gmsh.model.mesh.generate(3)
        elements = len(gmsh.model.mesh.getElementsByType(4)[0])
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        gmsh.write(str(path))
    finally:
        gmsh.finalize()
    if elements == 0:
        raise RuntimeError("gmsh made no tetrahedra")
    return elements


# solve


def palace_command():
    found = shutil.which("palace") or shutil.which("palace", path=str(Path(sys.executable).parent))
    if found is None:
        raise RuntimeError("palace is not installed; install the em extra, pip install -e '.[em]'")
    return found


def config(structure, mesh_path, output, frequencies):
    materials = []
    for index, block in enumerate(structure.blocks):
        if block.material.conductivity is None:
            continue
        materials.append({"Attributes": [index + 1], "Permeability": 1.0,
                          "Permittivity": block.material.permittivity,
                          "Conductivity": block.material.conductivity})
    boundaries = {"LumpedPort": [{"Index": 1, "R": PORT_RESISTANCE, "Excitation": True,
                                  "Attributes": [PORT_ATTRIBUTE], "Direction": structure.port.direction}]}
    if any(block.material.conductivity is None for block in structure.blocks):
        boundaries["PEC"] = {"Attributes": [PEC_ATTRIBUTE]}
    if structure.outer == "PEC":
        boundaries.setdefault("PEC", {"Attributes": []})["Attributes"].append(OUTER_ATTRIBUTE)
    else:
        boundaries["Absorbing"] = {"Attributes": [OUTER_ATTRIBUTE], "Order": 1}
    return {
        "Problem": {"Type": "Driven", "Verbose": 2, "Output": str(output)},
        "Model": {"Mesh": str(mesh_path), "L0": 1e-6},
        "Domains": {"Materials": materials},
        "Boundaries": boundaries,
        "Solver": {
            "Order": 2,
            "Device": "CPU",
            "Driven": {"Samples": [{"Type": "Point", "Freq": [f / 1e9 for f in frequencies]}],
                       "AdaptiveTol": 0.0},
            "Linear": {"Type": "Default", "KSPType": "GMRES", "Tol": 1e-6, "MaxIts": 500},
        },
    }


def _tree_memory(pid):
    """Resident memory in bytes of a process and all its descendants."""
    children = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        children.setdefault(int(fields[1]), []).append(int(entry.name))
    total, pending = 0, [pid]
    while pending:
        current = pending.pop()
        pending.extend(children.get(current, []))
        try:
            for line in Path(f"/proc/{current}/status").read_text().splitlines():
                if line.startswith("VmRSS:"):
                    total += int(line.split()[1]) * 1024
        except OSError:
            pass
    return total


def read_s11(path):
    """(frequency in Hz, S11) rows of Palace's port-S.csv."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"Palace wrote no {path.name} in {path.parent}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RuntimeError(f"{path} holds no frequency")
    header = [name.strip() for name in lines[0].split(",")]
    try:
        columns = (header.index("f (GHz)"), header.index("|S[1][1]| (dB)"), header.index("arg(S[1][1]) (deg.)"))
    except ValueError:
        raise RuntimeError(f"{path} has no f, |S[1][1]| and arg(S[1][1]) columns: {lines[0]!r}") from None
    rows = []
    for line in lines[1:]:
        values = line.split(",")
        try:
            frequency, magnitude, angle = (float(values[c]) for c in columns)
        except (IndexError, ValueError):
            raise RuntimeError(f"{path} has an unparsed line: {line!r}") from None
        if not all(math.isfinite(v) for v in (frequency, magnitude, angle)):
            raise RuntimeError(f"{path} holds a non-finite S11 at {frequency} GHz")
        s11 = 10.0 ** (magnitude / 20.0) * complex(math.cos(math.radians(angle)), math.sin(math.radians(angle)))
        rows.append((frequency * 1e9, s11))
    return rows


def impedance(s11, reference=PORT_RESISTANCE):
    if abs(1.0 - s11) == 0.0:
        raise RuntimeError("S11 is 1; the port sees an open circuit")
    return reference * (1.0 + s11) / (1.0 - s11)


def solve(structure, folder, size, frequencies=FREQUENCIES, ranks=RANKS):
    """Mesh and solve the structure in folder; one Point per frequency."""
    frequencies = tuple(positive("frequency", f) for f in frequencies)
    if not frequencies:
        raise ValueError("no frequency given")
    command = palace_command()
    _gmsh()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    mesh_path = folder / "mesh.msh"
    output = folder / "postpro"
    shutil.rmtree(output, ignore_errors=True)
    elements = mesh(structure, mesh_path, size)
    (folder / "config.json").write_text(json.dumps(config(structure, mesh_path.resolve(), output.resolve(),
                                                          frequencies), indent=2))

    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    peak = 0
    start = time.monotonic()
    with open(folder / "palace.log", "w") as log:
        process = subprocess.Popen([command, "--np", str(ranks), str((folder / "config.json").resolve())],
                                   stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=folder)
        done = threading.Event()

        def watch():
            nonlocal peak
            while not done.wait(0.5):
                peak = max(peak, _tree_memory(process.pid))

        watcher = threading.Thread(target=watch, daemon=True)
        watcher.start()
        code = process.wait()
        done.set()
        watcher.join()
    seconds = time.monotonic() - start
    text = (folder / "palace.log").read_text(errors="replace")
    if code != 0:
        tail = " | ".join(text.strip().splitlines()[-5:])
        raise RuntimeError(f"Palace failed with exit code {code} in {folder}: {tail}")
    if "did not converge" in text or "did NOT converge" in text:
        raise RuntimeError(f"Palace's linear solver did not converge in {folder}; see palace.log")
    rows = read_s11(output / "port-S.csv")
    found = sorted(f for f, _ in rows)
    if len(found) != len(frequencies) or any(not math.isclose(a, b, rel_tol=1e-6)
                                             for a, b in zip(found, sorted(frequencies))):
        asked = [f / 1e9 for f in frequencies]
        raise RuntimeError(f"Palace solved {[f / 1e9 for f in found]} GHz, not {asked} GHz")
    points = []
    for frequency, s11 in rows:
        if abs(s11) > 1.0 + 1e-9:
            raise RuntimeError(f"|S11| = {abs(s11):.6f} above 1 at {frequency / 1e9:g} GHz; the solve is not passive")
        z = impedance(s11)
        points.append(Point(frequency, z, size, elements, seconds, peak / 1e9, folder.name))
    return points


# spiral runs and their table


def spiral_runs(gds, folder, sizes=MESH_SIZES, frequencies=FREQUENCIES, itf=None, substrate_loss=True,
                report=print):
    structure, _ = spiral_structure(read_spiral(gds), itf, substrate_loss)
    points = []
    for size in sizes:
        run = Path(folder) / f"spiral{'' if substrate_loss else '_lossless'}_h{size:g}"
        report(f"meshing and solving {run} at {size:g} um")
        found = solve(structure, run, size, frequencies)
        for point in found:
            report(f"  {point.frequency / 1e9:g} GHz: L {point.inductance * 1e12:.2f} pH, "
                   f"R {point.resistance:.4f} ohm, Q {point.q:.2f}")
        report(f"  {found[0].elements} tetrahedra, {found[0].seconds:.0f} s, {found[0].memory:.2f} GB")
        points.extend(found)
    return points


def convergence(points):
    """Relative change of L and R from the coarser to the finer mesh at each frequency."""
    sizes = sorted({p.mesh for p in points})
    if len(sizes) < 2:
        raise ValueError("convergence needs runs at two mesh sizes")
    coarse, fine = sizes[-1], sizes[0]
    table = {}
    for frequency in sorted({p.frequency for p in points}):
        at = {p.mesh: p for p in points if p.frequency == frequency}
        if coarse not in at or fine not in at:
            raise ValueError(f"{frequency / 1e9:g} GHz lacks a run at {coarse:g} or {fine:g} um")
        a, b = at[coarse], at[fine]
        table[frequency] = (abs(a.inductance / b.inductance - 1.0), abs(a.resistance / b.resistance - 1.0))
    return table


def converged(points):
    failures = []
    for frequency, (inductance, resistance) in convergence(points).items():
        if inductance > L_AGREEMENT:
            failures.append(f"L moves {inductance:.2%} at {frequency / 1e9:g} GHz")
        if resistance > R_AGREEMENT:
            failures.append(f"R moves {resistance:.2%} at {frequency / 1e9:g} GHz")
    return failures


HEADER = ("frequency_ghz", "mesh_um", "elements", "inductance_ph", "resistance_ohm", "q",
          "impedance_real_ohm", "impedance_imaginary_ohm", "run_s", "memory_gb", "run")


GEOMETRY = ("turns", "width", "spacing", "outer_diameter", "lead_length")


def geometry_line(section, design):
    """The comment line that names the solved spiral's sizes, from the [spiral] section of its design file."""
    values = ", ".join(f"{name.replace('_', ' ')} {section[name]:g}{'' if name == 'turns' else ' um'}"
                       for name in GEOMETRY)
    return f"# spiral: {values}, drawn from the [spiral] of {design}"


def differing_layers(layout, expected):
    """The layers of LAYERS on which two layouts' top cells differ."""
    differing = []
    for name, (layer, datatype) in LAYERS.items():
        regions = []
        for each in (layout, expected):
            index = each.find_layer(layer, datatype)
            cell = each.top_cell()
            regions.append(kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged())
        if not (regions[0] ^ regions[1]).is_empty():
            differing.append(name)
    return differing


def table_text(points, source, geometry=None):
    lines = [f"# generated by ovaltank.em (ovaltank em) from {source}; do not edit"]
    if geometry is not None:
        lines.append(geometry)
    lines.append(",".join(HEADER))
    for p in sorted(points, key=lambda p: (-p.mesh, p.frequency)):
        lines.append(",".join([f"{p.frequency / 1e9:g}", f"{p.mesh:g}", str(p.elements),
                               f"{p.inductance * 1e12:.2f}", f"{p.resistance:.4f}", f"{p.q:.2f}",
                               f"{p.impedance.real:.4f}", f"{p.impedance.imag:.4f}",
                               f"{p.seconds:.0f}", f"{p.memory:.2f}", p.run]))
    return "\n".join(lines) + "\n"


def read_table(path):
    """Points of a table written by table_text."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no EM table at {path}; run `make em` first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != HEADER:
        raise ValueError(f"{path} does not start with the header {','.join(HEADER)}")
    points = []
    for line in lines[1:]:
        values = line.split(",")
        try:
            row = dict(zip(HEADER, values, strict=True))
            points.append(Point(float(row["frequency_ghz"]) * 1e9,
                                complex(float(row["impedance_real_ohm"]), float(row["impedance_imaginary_ohm"])),
                                float(row["mesh_um"]), int(row["elements"]), float(row["run_s"]),
                                float(row["memory_gb"]), row["run"]))
        except ValueError:
            raise ValueError(f"{path} has an unparsed line: {line!r}") from None
    if not points:
        raise ValueError(f"{path} holds no run")
    return points
