"""Worst terminal voltages of every kit device over an ngspice transient, against the kit's limits.

The limits are read from the kit's model card, as the simulated deck loads it. For sg13_lv_nmos and
sg13_lv_pmos the deck's ``.lib cornerMOSlv.lib mos_ff`` (or any other section of that file) includes
sg13g2_moslv_mod.lib, whose subcircuits instantiate the PSP models sg13g2_lv_nmos_psp and
sg13g2_lv_nmos_psp_rf (sg13g2_lv_pmos_psp and sg13g2_lv_pmos_psp_rf). Those models are defined in
sg13g2_moslv_parm.lib under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models, and each ends with its
safe-operating limits VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX, 1.6 V in this kit.
The same file sets SWSOA = 0, so ngspice itself never reports a breach. cap_cmim, from cornerCAP.lib
through capacitors_mod.lib, is a resistor and the C model cmim_core, which carry no limit; devices like
it are listed as having none.

Each limit applies to the magnitude of the voltage between the two named terminals. A device takes
the smallest limit of the models its subcircuit may instantiate for that pair. A voltage equal to its
limit passes and one above it fails, without any tolerance. The worst value is that of the waveform's
own samples, so the transient needs a step small against the signal period.

The devices and their terminal nodes come from the deck that was simulated: its X lines of kit
subcircuits, with the project's subcircuits flattened to ngspice's node names (xdut.bp1).

The drain-to-body and source-to-body junctions of every MOS device must stay reverse-biased: for a
model of TYPE +1 (sg13_lv_nmos) V(D) - V(B) >= 0 and V(S) - V(B) >= 0, for TYPE -1 (sg13_lv_pmos)
V(B) - V(D) >= 0 and V(B) - V(S) >= 0, with no tolerance. The sense is read from the model's TYPE.
A drain or source on the body's own net is tied and not judged. Magic names the pieces of an "rc"
extraction NET__*, which differ only by wire drops, so a node is taken as part of the net named
before its first "__". Junctions whose drain or source net and body net the caller exempts, with a
reason, are printed but not judged. An exemption names the drain or source net either by a shell-style
pattern of its name or by the device terminals it sits on, for nets that an extraction names by position.
"""

import fnmatch
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# terminal order of the kit's compiled models, from their Verilog-A port lists
TERMINALS = {"psp103va": "dgsb", "pspnqs103va": "dgsb"}

LIMIT = re.compile(r"\bv([dgsb])([dgsb])_max\s*=\s*'?([-+0-9.eE]+)'?", re.IGNORECASE)
PAIRS = ("vgs", "vgd", "vgb", "vds", "vdb", "vsb")
TYPE = re.compile(r"\btype\s*=\s*'?([-+0-9.eE]+)'?", re.IGNORECASE)
GROUND = "0"


class VoltageError(ValueError):
    pass


@dataclass
class Limit:
    first: int
    second: int
    volts: float
    models: list = field(default_factory=list)


@dataclass
class Junction:
    end: str
    terminal: int
    body: int
    sense: int
    models: list = field(default_factory=list)


@dataclass
class KitDevice:
    name: str
    ports: list
    lines: list
    source: Path
    limits: dict = field(default_factory=dict)
    models: list = field(default_factory=list)
    junctions: list = None


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    nets: list = None


@dataclass
class Row:
    device: str
    model: str
    pair: str
    nodes: tuple
    worst: float
    limit: float
    time: float

    @property
    def margin(self):
        return self.limit - self.worst

    @property
    def passed(self):
        return self.worst <= self.limit


@dataclass
class JunctionRow:
    device: str
    model: str
    end: str
    sense: int
    nodes: tuple
    least: float = None
    time: float = None
    tied: bool = False
    reason: str = None
    exemption: str = None

    @property
    def pair(self):
        """The voltage that must stay at or above 0 V, as VDB for an NMOS and VBD for a PMOS."""
        return f"v{self.end}b" if self.sense > 0 else f"vb{self.end}"

    @property
    def judged(self):
        return not self.tied and self.reason is None

    @property
    def passed(self):
        return self.least >= 0.0

    @property
    def status(self):
        if self.tied:
            return "tied"
        if self.reason is not None:
            return "not judged"
        return "pass" if self.passed else "FAIL"


@dataclass
class Result:
    rows: list
    unlimited: list
    header: list
    early: list = field(default_factory=list)
    start: float = 0.0
    junctions: list = field(default_factory=list)
    early_junctions: list = field(default_factory=list)
    exempt: list = field(default_factory=list)
    unjoined: list = field(default_factory=list)

    @property
    def failures(self):
        return [row for row in self.rows if not row.passed]

    @property
    def forward(self):
        return [row for row in self.junctions if row.judged and not row.passed]

    @property
    def passed(self):
        return not self.failures and not self.forward


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise VoltageError("PDK_ROOT is not set; the kit's model card gives the limits")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def logical_lines(path):
    """The cards of a SPICE file, continuations joined and comments removed."""
    path = Path(path)
    if not path.is_file():
        raise VoltageError(f"no netlist or model file at {path}")
    cards = []
    for line in path.read_text(errors="replace").splitlines():
        line = re.split(r"\s\$|;", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise VoltageError(f"{path}: a continuation line opens the file")
            cards[-1] += " " + stripped[1:].strip()
        else:
            cards.append(stripped)
    return cards


def words(card):
    return re.sub(r"\s*=\s*", "=", card).split()


def instance(card):
    """Name, nodes and subcircuit of an X card."""
    tokens = []
    for word in words(card):
        if "=" in word or word.lower() == "params:":
            break
        tokens.append(word.lower())
    if len(tokens) < 3:
        raise VoltageError(f"can't read the instance '{card}'")
    return tokens[0], tokens[1:-1], tokens[-1]


def lib_section(path, section):
    cards = logical_lines(path)
    inside, found = False, []
    for card in cards:
        head = card.split()
        if head[0].lower() == ".lib" and len(head) == 2 and head[1].lower() == section.lower():
            inside = True
        elif head[0].lower() == ".endl" and inside:
            return found
        elif inside:
            found.append(card)
    raise VoltageError(f"{path} has no section {section}")


class ModelCard:
    """Subcircuits and models that the deck's .lib sections reach, with their limits."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.subcircuits = {}
        self.models = {}
        self.read = set()
        self.sections = []

    def load_section(self, path, section):
        self.sections.append((path, section))
        self.take(lib_section(path, section), path.parent)

    def locate(self, name, folder):
        name = name.strip("\"'")
        for candidate in (folder / name, self.folder / name):
            if candidate.is_file():
                return candidate
        raise VoltageError(f"no model file {name} (looked in {folder} and {self.folder})")

    def take(self, cards, folder):
        index = 0
        while index < len(cards):
            head = cards[index].split()
            keyword = head[0].lower()
            if keyword == ".include":
                self.include(self.locate(head[1], folder))
            elif keyword == ".lib" and len(head) == 3:
                self.load_section(self.locate(head[1], folder), head[2])
            elif keyword == ".model" and len(head) >= 3:
                self.models[head[1].lower()] = (head[2].lower(), cards[index])
            elif keyword == ".subckt":
                end = index + 1
                while end < len(cards) and cards[end].split()[0].lower() != ".ends":
                    end += 1
                if end == len(cards):
                    raise VoltageError(f"subcircuit {head[1]} under {folder} has no .ends")
                name = head[1].lower()
                ports = [word.lower() for word in words(cards[index])[2:] if "=" not in word]
                self.subcircuits[name] = KitDevice(name, ports, cards[index + 1:end], folder)
                for card in cards[index + 1:end]:
                    if card.split()[0].lower() == ".include":
                        self.include(self.locate(card.split()[1], folder))
                index = end
            index += 1

    def include(self, path):
        if path.resolve() in self.read:
            return
        self.read.add(path.resolve())
        self.take(logical_lines(path), path.parent)

    def limits(self, name, seen=()):
        """Limits of a kit subcircuit by terminal pair, as port indices."""
        device = self.subcircuits[name]
        if device.limits or device.models:
            return device.limits
        if name in seen:
            raise VoltageError(f"kit subcircuit {name} calls itself")
        for card in device.lines:
            if card.startswith("."):
                continue
            letter = card[0].lower()
            if letter == "x":
                _, nodes, inner = instance(card)
                if inner in self.subcircuits:
                    for pair, limit in self.limits(inner, (*seen, name)).items():
                        self.merge(device, pair, [nodes[limit.first], nodes[limit.second]], limit.volts, limit.models, card)
                continue
            tokens = [word.lower() for word in words(card) if "=" not in word]
            model = next((token for token in tokens[1:] if token in self.models), None)
            if model is None:
                continue
            kind, text = self.models[model]
            if model not in device.models:
                device.models.append(model)
            found = LIMIT.findall(text)
            if not found:
                continue
            if kind not in TERMINALS:
                raise VoltageError(f"model {model} ({kind}) carries limits, but its terminal order is not known here")
            named = {f"v{first}{second}".lower() for first, second, _ in found}
            missing = [pair for pair in PAIRS if pair not in named]
            if missing:
                raise VoltageError(f"model {model} limits some terminal pairs but sets no "
                                   f"{', '.join(pair.upper() + '_MAX' for pair in missing)}")
            nodes = tokens[1:tokens.index(model)]
            for first, second, volts in found:
                order = TERMINALS[kind]
                terminals = [nodes[order.index(first.lower())], nodes[order.index(second.lower())]]
                self.merge(device, f"v{first}{second}".lower(), terminals, float(volts), [model], card)
        return device.limits

    def junctions(self, name, seen=()):
        """Drain-to-body and source-to-body junctions of a kit subcircuit, as port indices and sense."""
        device = self.subcircuits[name]
        if device.junctions is not None:
            return device.junctions
        if name in seen:
            raise VoltageError(f"kit subcircuit {name} calls itself")
        found = {}
        for card in device.lines:
            if card.startswith("."):
                continue
            if card[0].lower() == "x":
                _, nodes, inner = instance(card)
                if inner in self.subcircuits:
                    for junction in self.junctions(inner, (*seen, name)):
                        self.join(device, found, junction.end, nodes[junction.terminal], nodes[junction.body],
                                  junction.sense, junction.models, card)
                continue
            tokens = [word.lower() for word in words(card) if "=" not in word]
            model = next((token for token in tokens[1:] if token in self.models), None)
            if model is None:
                continue
            kind, text = self.models[model]
            if kind not in TERMINALS:
                continue
            sense = TYPE.findall(text)
            if len(sense) != 1 or float(sense[0]) not in (1.0, -1.0):
                raise VoltageError(f"model {model} ({kind}) sets no single TYPE of +1 or -1, so the sense of its "
                                   f"junctions is not known")
            nodes = tokens[1:tokens.index(model)]
            order = TERMINALS[kind]
            for end in "ds":
                self.join(device, found, end, nodes[order.index(end)], nodes[order.index("b")], int(float(sense[0])),
                          [model], card)
        device.junctions = list(found.values())
        return device.junctions

    @staticmethod
    def join(device, found, end, terminal, body, sense, models, card):
        for node in (terminal, body):
            if node not in device.ports:
                raise VoltageError(f"the junction {end}b of {device.name} falls on its inner node {node} ({card})")
        junction = Junction(end, device.ports.index(terminal), device.ports.index(body), sense, list(models))
        known = found.get(end)
        if known is None:
            found[end] = junction
        elif (known.terminal, known.body, known.sense) != (junction.terminal, junction.body, junction.sense):
            raise VoltageError(f"the models of {device.name} put the junction {end}b on different terminals or senses")
        else:
            known.models = sorted(set(known.models) | set(models))

    @staticmethod
    def merge(device, pair, terminals, volts, models, card):
        for terminal in terminals:
            if terminal not in device.ports:
                raise VoltageError(f"the limit {pair} of {device.name} falls on its inner node {terminal} ({card})")
        first, second = (device.ports.index(terminal) for terminal in terminals)
        known = device.limits.get(pair)
        if known and (known.first, known.second) != (first, second):
            raise VoltageError(f"the models of {device.name} put {pair} on different terminals")
        if known is None or volts < known.volts:
            device.limits[pair] = Limit(first, second, volts, sorted(set(models) | set(known.models if known else [])))
        else:
            known.models = sorted(set(known.models) | set(models))


class Deck:
    """The simulated deck with its own includes: top-level cards, subcircuits and kit sections."""

    def __init__(self, path):
        self.path = Path(path)
        self.top = []
        self.subcircuits = {}
        self.sections = []
        self.files = []
        self.globals = {GROUND}
        self.temperature = None
        self.title = None
        self.read(self.path, first=True)

    def read(self, path, first=False):
        if not Path(path).is_file():
            raise VoltageError(f"no netlist at {path}")
        self.files.append(Path(path))
        cards = logical_lines(path)
        if first:
            lines = Path(path).read_text(errors="replace").splitlines()
            if not lines:
                raise VoltageError(f"{path} is empty")
            self.title = lines[0].strip()
            if cards and cards[0].strip() == self.title:
                cards = cards[1:]
        index, control = 0, False
        while index < len(cards):
            card = cards[index]
            head = card.split()
            keyword = head[0].lower()
            if keyword == ".control":
                control = True
            elif keyword == ".endc":
                control = False
            elif control:
                pass
            elif keyword == ".end":
                break
            elif keyword == ".include":
                self.read(Path(path).parent / head[1].strip("\"'"))
            elif keyword == ".lib":
                if len(head) != 3:
                    raise VoltageError(f"{path}: can't read '{card}'")
                self.sections.append((Path(path).parent, head[1].strip("\"'"), head[2]))
            elif keyword == ".global":
                self.globals.update(word.lower() for word in head[1:])
            elif keyword == ".temp":
                self.temperature = float(head[1])
            elif keyword == ".subckt":
                end = index + 1
                while end < len(cards) and cards[end].split()[0].lower() != ".ends":
                    end += 1
                if end == len(cards):
                    raise VoltageError(f"{path}: subcircuit {head[1]} has no .ends")
                ports = [word.lower() for word in words(card)[2:] if "=" not in word and word.lower() != "params:"]
                self.subcircuits[head[1].lower()] = (ports, cards[index + 1:end])
                index = end
            else:
                self.top.append(card)
            index += 1

    def devices(self, model_card):
        found = []
        self.flatten(self.top, "", {}, model_card, found, ())
        return found

    @staticmethod
    def piece(node):
        """The net of a node, without the NET__* suffix of an rc extraction's wire pieces."""
        return node.split("__", 1)[0] or node

    def flatten(self, cards, prefix, ports, model_card, found, stack):
        for card in cards:
            letter = card[0].lower()
            if card.startswith("."):
                if card.split()[0].lower() in (".param", ".ic", ".nodeset", ".save", ".options", ".option", ".tran", ".op"):
                    continue
                raise VoltageError(f"can't read '{card}' inside a subcircuit")
            if letter in "mnqdjz":
                raise VoltageError(f"'{card}' names a device model directly; only X cards of kit subcircuits are checked")
            if letter != "x":
                continue
            name, local, subcircuit = instance(card)
            nodes = [self.node(node, prefix, ports) for node in local]
            nets = [self.node(self.piece(node), prefix, ports, net=True) for node in local]
            path = prefix + name
            if subcircuit in self.subcircuits:
                if subcircuit in stack:
                    raise VoltageError(f"subcircuit {subcircuit} calls itself")
                inner, body = self.subcircuits[subcircuit]
                if len(inner) != len(nodes):
                    raise VoltageError(f"{path} gives {len(nodes)} nodes to {subcircuit}, which has {len(inner)} ports")
                self.flatten(body, path + ".", dict(zip(inner, zip(nodes, nets))), model_card, found,
                             (*stack, subcircuit))
            elif subcircuit in model_card.subcircuits:
                if len(model_card.subcircuits[subcircuit].ports) != len(nodes):
                    raise VoltageError(f"{path} gives {len(nodes)} nodes to the kit's {subcircuit}")
                found.append(Device(path, subcircuit, nodes, nets))
            else:
                raise VoltageError(f"{path} calls {subcircuit}, which neither the netlist nor the kit's sections define")

    def node(self, node, prefix, ports, net=False):
        if node in ports:
            return ports[node][1 if net else 0]
        if not prefix and net:
            return self.piece(node)
        if node in self.globals or not prefix:
            return node
        return prefix + node


class Waveform:
    """Node voltages of an ngspice transient raw file, binary or ASCII."""

    def __init__(self, path):
        from spicelib import RawRead

        self.path = Path(path)
        if not self.path.is_file():
            raise VoltageError(f"no waveform at {path}")
        if self.path.stat().st_size == 0:
            raise VoltageError(f"the waveform {path} is empty")
        try:
            raw = RawRead(str(self.path), traces_to_read="*", dialect="ngspice", verbose=False)
            names = raw.get_trace_names()
            plot = raw.get_raw_property("Plotname")
            voltages = {}
            for name in names:
                match = re.fullmatch(r"v\((.+)\)", name.lower())
                if match:
                    voltages[match[1]] = np.asarray(raw.get_trace(name).get_wave(), dtype=float)
            time = np.asarray(raw.get_axis(), dtype=float)
        except VoltageError:
            raise
        except Exception as error:
            raise VoltageError(f"can't read the waveform {path}: {error}") from error
        if "transient" not in str(plot).lower() or not names or names[0].lower() != "time":
            raise VoltageError(f"{path} holds '{plot}', not a transient")
        if len(time) < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
            raise VoltageError(f"{path}: its time axis is garbled")
        for name, wave in voltages.items():
            if len(wave) != len(time) or not np.all(np.isfinite(wave)):
                raise VoltageError(f"{path}: v({name}) is garbled")
        self.time = time
        self.voltages = voltages
        self.plot = plot

    def voltage(self, node):
        if node == GROUND:
            return np.zeros_like(self.time)
        if node not in self.voltages:
            raise VoltageError(f"node {node} is not in the waveform {self.path}")
        return self.voltages[node]


def shown(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(Path.cwd())
    except ValueError:
        return path


def terminal_nets(pattern, devices, model_card):
    """The nets that an exemption {MODEL.PORT OTHER=NET ...}:BODY picks, and its BODY.

    These are the nets on the port PORT of every device of the model MODEL whose ports OTHER sit on
    the nets NET. Each part is a shell-style pattern but OTHER, which must be a port of the model.
    """
    match = re.fullmatch(r"\{([^{}]*)\}:([^:{}]+)", pattern)
    terms = match[1].split() if match else []
    model, _, port = terms[0].partition(".") if terms else ("", "", "")
    conditions = [term.partition("=")[::2] for term in terms[1:]]
    if not model or not port or any(not other or not net for other, net in conditions):
        raise VoltageError(f"can't read the exemption {pattern}; it takes NET:BODY or {{MODEL.PORT OTHER=NET ...}}:BODY")
    nets = set()
    for device in devices:
        if not fnmatch.fnmatchcase(device.model, model):
            continue
        ports = model_card.subcircuits[device.model].ports
        for other, _ in conditions:
            if other not in ports:
                raise VoltageError(f"the exemption {pattern} names {other}, which is no port of {device.model}")
        if not any(fnmatch.fnmatchcase(name, port) for name in ports):
            raise VoltageError(f"the exemption {pattern} names {port}, which matches no port of {device.model}")
        if all(fnmatch.fnmatchcase(device.nets[ports.index(other)], net) for other, net in conditions):
            nets.update(device.nets[index] for index, name in enumerate(ports) if fnmatch.fnmatchcase(name, port))
    return nets, match[2]


def check(deck_path, raw_path, folder=None, start=0.0, exempt=()):
    """Worst voltage of every limited pair and least reverse bias of every junction, from time start on.

    exempt holds (pattern, reason) pairs. A junction whose drain or source net and body net, written
    NET:BODY, match the pattern is printed with the reason and not judged. The pattern
    {MODEL.PORT OTHER=NET ...}:BODY takes the nets of terminal_nets instead of a name. A junction
    that several patterns match takes the first. A pattern that takes no junction is an error, so
    that a stale exemption can't stand unseen.
    """
    if not math.isfinite(start) or start < 0:
        raise VoltageError(f"the judged window must start at a finite time of 0 ns or more, not {start * 1e9:g} ns")
    deck = Deck(deck_path)
    model_card = ModelCard(folder or models_folder())
    if not model_card.folder.is_dir():
        raise VoltageError(f"no model card: {model_card.folder} does not exist")
    if not deck.sections:
        raise VoltageError(f"{deck_path} loads no .lib section of the kit, so no model card gives limits")
    for base, name, section in deck.sections:
        model_card.load_section(model_card.locate(name, base), section)
    devices = deck.devices(model_card)
    if not devices:
        raise VoltageError(f"{deck_path} holds no kit device")
    waveform = Waveform(raw_path)
    judged = waveform.time >= start
    if judged.sum() < 2:
        raise VoltageError(f"{raw_path} ends at {waveform.time[-1] * 1e9:g} ns, before a window from {start * 1e9:g} ns")

    rows, early, unlimited = [], [], []
    for device in devices:
        limits = model_card.limits(device.model)
        if not limits:
            unlimited.append(device)
            continue
        for pair, limit in limits.items():
            first, second = device.nodes[limit.first], device.nodes[limit.second]
            difference = np.abs(waveform.voltage(first) - waveform.voltage(second))
            for part, kept in ((judged, rows), (~judged, early)):
                if part.any():
                    index = int(np.flatnonzero(part)[np.argmax(difference[part])])
                    kept.append(Row(device.name, device.model, pair, (first, second), float(difference[index]),
                                    limit.volts, float(waveform.time[index])))

    # junctions
    exempt = [(pattern.lower(), reason) for pattern, reason in exempt]
    selected = {pattern: terminal_nets(pattern, devices, model_card) for pattern, _ in exempt if pattern.startswith("{")}

    def matches(pattern, net, body):
        if pattern not in selected:
            return fnmatch.fnmatchcase(f"{net}:{body}", pattern)
        nets, bodies = selected[pattern]
        return net in nets and fnmatch.fnmatchcase(body, bodies)

    used = set()
    junctions, early_junctions = [], []
    for device in devices:
        for junction in model_card.junctions(device.model):
            nodes = (device.nodes[junction.terminal], device.nodes[junction.body])
            net, body = device.nets[junction.terminal], device.nets[junction.body]
            if junction.sense < 0:
                nodes = nodes[::-1]
            entry = dict(device=device.name, model=device.model, end=junction.end, sense=junction.sense, nodes=nodes)
            if net == body:
                junctions.append(JunctionRow(**entry, tied=True))
                continue
            pattern, reason = next(((pattern, reason) for pattern, reason in exempt if matches(pattern, net, body)),
                                   (None, None))
            used.add(pattern)
            reverse = waveform.voltage(nodes[0]) - waveform.voltage(nodes[1])
            for part, kept in ((judged, junctions), (~judged, early_junctions)):
                if part.any():
                    index = int(np.flatnonzero(part)[np.argmin(reverse[part])])
                    kept.append(JunctionRow(**entry, least=float(reverse[index]), time=float(waveform.time[index]),
                                            reason=reason, exemption=pattern))
    unused = [pattern for pattern, _ in exempt if pattern not in used]
    if unused:
        raise VoltageError(f"the exemption {', '.join(unused)} matches no junction's NET:BODY, or only those of an "
                           f"earlier exemption")

    steps = np.diff(waveform.time)
    header = [
        f"deck         {shown(deck.path)}: {deck.title}",
        *[f"netlist      {shown(path)}" for path in deck.files[1:]],
        *[f"models       {path.name} {section}" for path, section in model_card.sections],
        f"temperature  {deck.temperature:g} C" if deck.temperature is not None else "temperature  not set in the deck",
        f"waveform     {shown(waveform.path)}, {len(waveform.time)} points from {waveform.time[0] * 1e9:g} to "
        f"{waveform.time[-1] * 1e9:g} ns, largest step {steps.max() * 1e12:.3g} ps",
        f"judged       from {waveform.time[judged][0] * 1e9:g} ns to the end, {judged.sum()} points",
    ]
    for name in sorted({device.model for device in devices}):
        limits = model_card.limits(name)
        if limits:
            models = sorted({model for limit in limits.values() for model in limit.models})
            figures = ", ".join(f"{pair.upper()}_MAX {limit.volts:g} V" for pair, limit in limits.items())
            header.append(f"limits       {name}: {figures}, from the models {', '.join(models)}")
        else:
            models = model_card.subcircuits[name].models
            header.append(f"limits       {name}: none in the model card (its models: {', '.join(models) or 'none'})")
    unjoined = [device for device in devices if not model_card.junctions(device.model)]
    return Result(rows, unlimited, header, early, start, junctions, early_junctions, exempt, unjoined)


def table(result):
    lines = list(result.header)
    lines.append("")
    columns = ("device", "model", "pair", "nodes", "worst V", "limit V", "margin V", "at ns", "")
    cells = [(row.device, row.model, row.pair.upper(), f"{row.nodes[0]} - {row.nodes[1]}", f"{row.worst:.4f}",
              f"{row.limit:g}", f"{row.margin:+.4f}", f"{row.time * 1e9:.3f}", "pass" if row.passed else "FAIL")
             for row in result.rows]
    widths = [max(len(text) for text in column) for column in zip(columns, *cells)]
    for entry in (columns, *cells):
        lines.append("  ".join(text.ljust(width) for text, width in zip(entry, widths)).rstrip())
    lines.append("")
    for device in result.unlimited:
        lines.append(f"no limit in the model card: {device.name} ({device.model}), not checked")
    for row in result.failures:
        lines.append(f"past the limit: {row.device} ({row.model}) {row.pair.upper()} {row.worst:.4f} V "
                     f"against {row.limit:g} V, between {row.nodes[0]} and {row.nodes[1]} at {row.time * 1e9:.3f} ns")
    if result.early:
        early = min(result.early, key=lambda row: row.margin)
        lines.append(f"not judged, before {result.start * 1e9:g} ns: least margin {early.margin:+.4f} V at {early.device} "
                     f"{early.pair.upper()}, {early.worst:.4f} V at {early.time * 1e9:.3f} ns")
    lines.append("")
    lines += junction_table(result)
    lines.append("")

    worst = min(result.rows, key=lambda row: row.margin)
    verdict = "FAIL" if result.failures else "PASS"
    lines.append(f"{verdict}: {len(result.failures)} of {len(result.rows)} limited pairs past their limit, "
                 f"least margin {worst.margin:+.4f} V at {worst.device} {worst.pair.upper()}")
    judged = [row for row in result.junctions if row.judged]
    tied = sum(row.tied for row in result.junctions)
    verdict = "FAIL" if result.forward else "PASS"
    least = ""
    if judged:
        row = min(judged, key=lambda row: row.least)
        least = f", least reverse bias {row.least:+.4f} V at {row.device} {row.pair.upper()}"
    lines.append(f"{verdict}: {len(result.forward)} of {len(judged)} judged junctions forward-biased{least}, "
                 f"{tied} tied, {len(result.junctions) - len(judged) - tied} not judged by exemption")
    return "\n".join(lines) + "\n"


def junction_table(result):
    lines = []
    columns = ("device", "model", "junction", "nodes", "least V", "at ns", "")
    cells = []
    for row in result.junctions:
        value = "" if row.tied else f"{row.least:+.4f}"
        at = "" if row.tied else f"{row.time * 1e9:.3f}"
        cells.append((row.device, row.model, row.pair.upper(), f"{row.nodes[0]} - {row.nodes[1]}", value, at,
                      row.status))
    widths = [max(len(text) for text in column) for column in zip(columns, *cells)]
    for entry in (columns, *cells):
        lines.append("  ".join(text.ljust(width) for text, width in zip(entry, widths)).rstrip())
    lines.append("")
    lines.append("reverse bias is the first node less the second and passes at or above 0 V; a drain or source on "
                 "its body's net is tied")
    for device in result.unjoined:
        lines.append(f"no MOS junction: {device.name} ({device.model}), not judged")
    for pattern, reason in result.exempt:
        rows = [row for row in result.junctions if row.exemption == pattern]
        least = min(rows, key=lambda row: row.least)
        count = f"{len(rows)} junction{'s' if len(rows) > 1 else ''}"
        lines.append(f"not judged, {reason}: {count} matching {pattern}, least reverse bias "
                     f"{least.least:+.4f} V at {least.device} {least.pair.upper()}")
    for row in result.forward:
        lines.append(f"forward-biased: {row.device} ({row.model}) {row.pair.upper()} {row.least:+.4f} V, "
                     f"between {row.nodes[0]} and {row.nodes[1]} at {row.time * 1e9:.3f} ns")
    early = [row for row in result.early_junctions if row.reason is None]
    if early:
        early = min(early, key=lambda row: row.least)
        lines.append(f"not judged, before {result.start * 1e9:g} ns: least reverse bias {early.least:+.4f} V at "
                     f"{early.device} {early.pair.upper()}, at {early.time * 1e9:.3f} ns")
    return lines


def report_text(result):
    return "generated by ovaltank voltages; make voltages runs it again\n" + table(result)
