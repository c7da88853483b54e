"""Current in the drawn straps of a cell against the kit's DC limits.

Conductors are the merged polygons of each layer, joined by the cuts between them. The current of a net enters
at its pin, the conductor under the pin's text, and leaves through the diffusion strips beside the gates. A
strip beside k gates gives at most k times the current of one gate, and no conductor carries more than its
net's whole current. A conductor other than the pin carries at most the current of the strips that it reaches
without passing the pin, since current runs downhill from the pin and can not climb back through it. The width
of a conductor is its narrowest, and a set of cuts between two conductors carries at most what the lesser of
the two carries. An rppd resistor, its body and both heads, is one conductor that contacts join to Metal1, held
to the specification's current per um of its width.
"""

from dataclasses import dataclass

import klayout.db as db

from ovaltank.kit import CURRENT_SOURCE as SOURCE
from ovaltank.kit import CUT_CURRENT as CUT_LIMITS
from ovaltank.kit import LINE_CURRENT as LINE_LIMITS
from ovaltank.kit import RESISTOR_CURRENT as RESISTOR_LIMITS

from .tech import LAYERS, TEXT_DATATYPE


METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUT_LAYERS = {"Cont": (None, "Metal1"), "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
              "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"),
              "TopVia2": ("TopMetal1", "TopMetal2")}


class StrapError(ValueError):
    pass


def line_limit(layer, width):
    """Largest DC current in mA of a `layer` line `width` um wide."""
    if layer not in LINE_LIMITS:
        raise StrapError(f"{SOURCE} gives no line current for {layer}")
    limit = LINE_LIMITS[layer]
    if width < limit["narrowest"] - 1e-9:
        raise StrapError(f"{layer} {width:.3f} um is narrower than the {limit['narrowest']} um that the limits cover")
    if width <= limit["bound"] + 1e-9:
        return limit["fixed"]
    return limit["per_um"] * width


def line_width(layer, current):
    """Least width in um of a `layer` line that carries `current` mA."""
    if layer not in LINE_LIMITS:
        raise StrapError(f"{SOURCE} gives no line current for {layer}")
    limit = LINE_LIMITS[layer]
    if current <= limit["fixed"]:
        return limit["narrowest"]
    return max(current / limit["per_um"], limit["narrowest"])


def resistor_limit(kind, width):
    """Largest DC current in mA of a `kind` resistor `width` um wide."""
    if kind not in RESISTOR_LIMITS:
        raise StrapError(f"{SOURCE} gives no current for a {kind} resistor")
    return RESISTOR_LIMITS[kind] * width


def cut_limit(layer, count):
    if layer not in CUT_LIMITS:
        raise StrapError(f"{SOURCE} gives no cut current for {layer}")
    return CUT_LIMITS[layer] * count


@dataclass
class Row:
    net: str
    layer: str
    where: db.Box
    size: float  # width in um, or a count of cuts
    current: float
    allowed: float

    @property
    def margin(self):
        return self.allowed - self.current

    def __str__(self):
        what = f"{self.size:.3f} um" if self.layer in LINE_LIMITS or self.layer in RESISTOR_LIMITS \
            else f"{self.size:.0f} cuts"
        return (f"{self.net} {self.layer} at {self.where}: {what}, {self.current:.3f} mA of "
                f"{self.allowed:.3f} mA allowed")


def _region(cell, name):
    number, datatype = LAYERS[name]
    index = cell.layout().find_layer(number, datatype)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def narrowest(polygon, dbu):
    """Narrowest width in um of a polygon: the least distance between facing inner edges."""
    box = polygon.bbox()
    reach = max(box.width(), box.height()) + 1
    pairs = db.Region(polygon).width_check(reach).each()
    distances = [pair.distance() for pair in pairs]
    return (min(distances) if distances else min(box.width(), box.height())) * dbu


def rows(cell, currents, gate_current, sinks=()):
    """A Row for every conductor and set of cuts that carries current.

    `currents` gives each pin's net name and its whole current in mA, `gate_current` the current of one gate
    in mA. Diffusion strips are Activ less GatPoly; a strip beside k gates gives at most k gate currents.
    `sinks` names other places where current leaves, such as a capacitor's plate, as (layer, box, mA): the
    conductor of that layer under the box's centre gives that current.
    """
    layout = cell.layout()
    dbu = layout.dbu
    if gate_current <= 0 or not currents or any(value <= 0 for value in currents.values()) \
            or any(value <= 0 for _, _, value in sinks):
        raise StrapError("currents must be positive")
    active, poly = _region(cell, "Activ"), _region(cell, "GatPoly")
    if active.is_empty() or poly.is_empty():
        raise StrapError(f"{cell.name} has no transistor")
    gates = active & poly

    # conductors: diffusion strips and metals
    pieces = []
    for polygon in (active - poly).each():
        beside = gates.interacting(db.Region(polygon)).count()
        pieces.append({"layer": "Diffusion", "polygon": polygon, "sink": beside * gate_current})
    by_layer = {"Diffusion": list(range(len(pieces)))}

    # rppd: PolyRes under SalBlock and pSD, joined to the GatPoly of its heads
    bodies = _region(cell, "PolyRes")
    rppd = bodies & _region(cell, "SalBlock") & _region(cell, "pSD")
    if not (other := bodies - rppd).is_empty():
        raise StrapError(f"the resistor at {other.bbox()} is no rppd, and {SOURCE} limits only rppd here")
    by_layer["rppd"] = []
    for polygon in ((poly - active) + bodies).merged().interacting(bodies).each():
        by_layer["rppd"].append(len(pieces))
        pieces.append({"layer": "rppd", "polygon": polygon, "sink": 0.0})
    for name in METALS:
        by_layer[name] = []
        for polygon in _region(cell, name).each():
            by_layer[name].append(len(pieces))
            pieces.append({"layer": name, "polygon": polygon, "sink": 0.0})
    indexes = {name: [(pieces[n]["polygon"].bbox(), n) for n in found] for name, found in by_layer.items()}

    def under(layer, box):
        for bound, n in indexes[layer]:
            if bound.overlaps(box) and pieces[n]["polygon"].inside(box.center()):
                return n
        return None

    for name, box, current in sinks:
        if name not in indexes:
            raise StrapError(f"a sink on {name}, which is no conductor here")
        found = under(name, box)
        if found is None:
            raise StrapError(f"the sink at {box} lies on no {name}")
        pieces[found]["sink"] += current

    links = {}
    for cut, (below, above) in CUT_LAYERS.items():
        below = (below,) if below else ("Diffusion", "rppd")
        for shape in _region(cell, cut).each():
            box = shape.bbox()
            low = next((found for layer in below if (found := under(layer, box)) is not None), None)
            high = under(above, box)
            if low is None or high is None:
                continue
            key = (cut, min(low, high), max(low, high))
            links[key] = links.get(key, 0) + 1
    neighbours = {n: set() for n in range(len(pieces))}
    for _, low, high in links:
        neighbours[low].add(high)
        neighbours[high].add(low)

    # pins
    roots = {}
    for name in METALS:
        number, _ = LAYERS[name]
        index = layout.find_layer(number, TEXT_DATATYPE)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string in currents:
                found = under(name, db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1))
                if found is None:
                    raise StrapError(f"the pin text {shape.text.string} lies on no {name}")
                roots[shape.text.string] = found
    if missing := sorted(set(currents) - set(roots)):
        raise StrapError(f"no pin text for {', '.join(missing)} in {cell.name}")

    def components(removed):
        """{piece: component number} of the graph less the `removed` pieces."""
        number, label = 0, {}
        for start in range(len(pieces)):
            if start in removed or start in label:
                continue
            stack = [start]
            label[start] = number
            while stack:
                for other in neighbours[stack.pop()] - removed:
                    if other not in label:
                        label[other] = number
                        stack.append(other)
            number += 1
        return label

    def sunk(label, number):
        return sum(pieces[n]["sink"] for n, found in label.items() if found == number)

    carried = {}
    for net, root in roots.items():
        carried[root] = (net, currents[net])
        apart = components({root})
        reached = {apart[n] for n in neighbours[root]}
        for n in [n for n, found in apart.items() if found in reached]:
            # On a loop the current may come round either way; off one, only what lies beyond can draw it.
            around = components({n})
            if len({around[other] for other in neighbours[n]}) < len(neighbours[n]):
                bound = sunk(apart, apart[n])
            else:
                beyond = {around[other] for other in neighbours[n]} - {around.get(root)}
                bound = pieces[n]["sink"] + sum(sunk(around, number) for number in beyond)
            carried[n] = (net, min(currents[net], bound))

    found = []
    for n, (net, current) in sorted(carried.items()):
        piece = pieces[n]
        if piece["layer"] == "Diffusion" or current <= 0:
            continue
        width = narrowest(piece["polygon"], dbu)
        limit = resistor_limit if piece["layer"] == "rppd" else line_limit
        found.append(Row(net, piece["layer"], piece["polygon"].bbox(), width, current, limit(piece["layer"], width)))
    for (cut, low, high), count in sorted(links.items()):
        if low not in carried or high not in carried:
            continue
        net = carried[low][0]
        current = min(carried[low][1], carried[high][1])
        if current > 0:
            where = pieces[low]["polygon"].bbox() & pieces[high]["polygon"].bbox()
            found.append(Row(net, cut, where, count, current, cut_limit(cut, count)))
    return found


def worst(found):
    """The row with the least margin."""
    if not found:
        raise StrapError("no strap carries current")
    return min(found, key=lambda row: row.margin)


def check(cell, currents, gate_current, sinks=()):
    """Rows of every strap; raises StrapError naming each one over its limit."""
    found = rows(cell, currents, gate_current, sinks)
    over = [row for row in found if row.margin < 0]
    if over:
        raise StrapError("over the kit's current limit: " + "; ".join(map(str, over)))
    return found
