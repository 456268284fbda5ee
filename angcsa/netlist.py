"""SPICE netlist reader and flattener"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
GROUND = "0"
GROUND_NAMES = {"0", "gnd"}

# Nodes a primitive takes, by first letter; X, M, D and Q are read apart
PRIMITIVE_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4, "f": 2, "h": 2}

# Dot cards that carry no device and no connection
IGNORED_CARDS = {".param", ".option", ".options", ".temp", ".model", ".title", ".save", ".ic",
                 ".nodeset", ".tran", ".ac", ".dc", ".op", ".noise", ".meas", ".measure",
                 ".print", ".plot", ".probe", ".csparam", ".func", ".end"}


class NetlistError(ValueError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)
    source: str = ""


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)
    source: str = ""

    def signature(self):
        return (tuple(self.ports),
                tuple((item.name, tuple(item.nodes), item.model, tuple(sorted(item.params.items())))
                      for item in self.elements))


@dataclass
class Instance:
    """One instance of a subcircuit that the netlist defines, with its ports' nets."""

    path: str
    cell: str
    ports: dict


@dataclass
class Flat:
    devices: list
    instances: list

    def cells(self, name):
        return [instance for instance in self.instances if instance.cell == name]

    def under(self, instance):
        return [device for device in self.devices if device.path.startswith(instance.path + ".")]


@dataclass
class Device:
    """One leaf device of the flattened netlist, under the path ngspice gives it."""

    path: str
    kind: str
    model: str
    terminals: dict
    params: dict
    inner: str = ""

    @property
    def nets(self):
        return set(self.terminals.values())

    @property
    def channel(self):
        return {self.terminals["d"], self.terminals["s"]}

    @property
    def element_path(self):
        """Path of the simulated element, the kit subcircuit's own device included."""
        return f"{self.path}.{self.inner}" if self.inner else self.path

    @property
    def spice_name(self):
        """Name that ngspice's @name[parameter] takes."""
        path = self.element_path
        if "." not in path:
            return path
        return f"{path.rsplit('.', 1)[1][0]}.{path}"


# Kit subcircuits: kind, terminal names and the name of the device inside
def kit_device(model):
    if "fet_" in model:
        kind = "pfet" if "pfet" in model else "nfet"
        return kind, ("d", "g", "s", "b"), "m" + model
    if "__res_" in model:
        return "res", ("a", "b", "body"), ""
    if "__cap_mim" in model:
        return "cap", ("a", "b"), "c1"
    if "__diode_" in model:
        return "diode", ("a", "c"), "d" + model
    raise NetlistError(f"kit device {model} has no known terminals")


def primitive_device(element):
    letter = element.name[0]
    if letter == "m":
        model = element.model
        kind = "pfet" if "pfet" in model or "pmos" in model else "nfet"
        return kind, ("d", "g", "s", "b")
    if letter == "d":
        return "diode", ("a", "c")
    if letter == "r":
        return "res", ("a", "b")
    if letter == "c":
        return "cap", ("a", "b")
    return "source" if letter in "vi" else "other", tuple(f"n{index}" for index in range(len(element.nodes)))


def tokens(line):
    """Split a card on blanks outside braces, brackets and quotes."""
    result, current, depth, quote = [], "", 0, False
    for char in line:
        if char == "'":
            quote = not quote
        elif not quote and char in "({":
            depth += 1
        elif not quote and char in ")}":
            depth -= 1
        if char.isspace() and depth == 0 and not quote:
            if current:
                result.append(current)
            current = ""
        else:
            current += char
    if depth != 0 or quote:
        raise NetlistError(f"unbalanced braces or quotes in '{line}'")
    if current:
        result.append(current)
    return result


def logical_lines(text, source, title):
    """Cards with continuations joined and comments dropped, each with its file and line."""
    cards = []
    for number, raw in enumerate(text.splitlines(), 1):
        if title and number == 1:
            continue
        line = re.split(r"\s\$|\s;|^\$|^;", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"{source}:{number}: continuation with nothing to continue")
            cards[-1] = (cards[-1][0] + " " + line[1:].strip(), cards[-1][1])
            continue
        cards.append((line, f"{source}:{number}"))
    return cards


def parse_element(card, where):
    card = re.sub(r"\s*=\s*", "=", card.lower())
    fields = tokens(card)
    name, letter = fields[0], fields[0][0]
    params = {}
    plain = []
    for item in fields[1:]:
        if "=" in item and not item.startswith("{"):
            key, value = item.split("=", 1)
            params[key] = value
        elif params and letter in "xmdq":
            raise NetlistError(f"{where}: '{item}' after the parameters of {name}")
        else:
            plain.append(item)
    if letter == "x":
        if len(plain) < 2:
            raise NetlistError(f"{where}: instance {name} needs nodes and a subcircuit")
        return Element(name, plain[:-1], plain[-1], params, where)
    if letter == "m":
        if len(plain) < 5:
            raise NetlistError(f"{where}: MOS {name} needs four nodes and a model")
        return Element(name, plain[:4], plain[4], params, where)
    if letter == "d":
        if len(plain) < 3:
            raise NetlistError(f"{where}: diode {name} needs two nodes and a model")
        return Element(name, plain[:2], plain[2], params, where)
    if letter in PRIMITIVE_NODES:
        count = PRIMITIVE_NODES[letter]
        if letter in "eg" and len(plain) > 1 and plain[1].startswith(("poly", "value", "table", "vol", "cur")):
            count = 2
        if len(plain) < count:
            raise NetlistError(f"{where}: {name} needs {count} nodes")
        value = " ".join(plain[count:])
        return Element(name, plain[:count], "", {"value": value, **params} if value else params, where)
    if letter == "k":
        return None
    raise NetlistError(f"{where}: element {name} is of a kind the reader does not know")


@dataclass
class Netlist:
    subcircuits: dict = field(default_factory=dict)
    replaced: list = field(default_factory=list)
    top: list = field(default_factory=list)

    def read(self, path, skip=(), title=False, text=None):
        """Add a file's cards, following .include except for the files in skip."""
        path = Path(path)
        if text is None:
            if not path.is_file():
                raise NetlistError(f"{path} does not exist")
            text = path.read_text(errors="replace")
        skip = {Path(item).resolve() for item in skip}
        cards = logical_lines(text, path.name, title)
        current = None
        in_control = False
        for card, where in cards:
            word = card.split()[0].lower()
            if in_control:
                in_control = word != ".endc"
                continue
            if word == ".control":
                in_control = True
            elif word in (".include", ".inc"):
                fields = card.split(None, 1)
                if len(fields) != 2:
                    raise NetlistError(f"{where}: .include without a file")
                target = Path(fields[1].strip().strip("'\""))
                if not target.is_absolute():
                    target = path.parent / target
                if target.resolve() not in skip:
                    if current is not None:
                        raise NetlistError(f"{where}: .include inside subcircuit {current.name}")
                    self.read(target, skip)
            elif word == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: .subckt inside subcircuit {current.name}")
                fields = tokens(re.sub(r"\s*=\s*", "=", card.lower()))
                if len(fields) < 2:
                    raise NetlistError(f"{where}: .subckt without a name")
                ports = [item for item in fields[2:] if "=" not in item and item != "params:"]
                current = Subcircuit(fields[1], ports, source=where)
            elif word == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends outside a subcircuit")
                fields = card.lower().split()
                if len(fields) > 1 and fields[1] != current.name:
                    raise NetlistError(f"{where}: .ends {fields[1]} closes {current.name}")
                self.add(current)
                current = None
            elif word == ".endc":
                raise NetlistError(f"{where}: .endc without .control")
            elif word.startswith("."):
                if word not in IGNORED_CARDS:
                    raise NetlistError(f"{where}: card {word} is not read")
            else:
                element = parse_element(card, where)
                if element is not None:
                    (current.elements if current is not None else self.top).append(element)
        if current is not None:
            raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
        if in_control:
            raise NetlistError(f"{path}: .control has no .endc")
        return self

    def add(self, subcircuit):
        # The sign-off netlist repeats a cell for every parent that uses it, and puts a
        # drawn cell's extraction ahead of its schematic. Keep the first definition, as
        # ngspice does ("redefinition of .subckt, ignored").
        known = self.subcircuits.get(subcircuit.name)
        if known is not None and known.signature() != subcircuit.signature():
            self.replaced.append(f"{subcircuit.name} at {subcircuit.source} (first at {known.source})")
        self.subcircuits.setdefault(subcircuit.name, subcircuit)

    def flatten(self):
        """Every leaf device under its ngspice path, with the nets it touches."""
        flat = Flat([], [])
        self._expand(self.top, "", {}, flat, ())
        return flat

    def _expand(self, elements, prefix, ports, flat, stack):
        def net(name):
            if name in GROUND_NAMES:
                return GROUND
            if name in ports:
                return ports[name]
            return f"{prefix}.{name}" if prefix else name

        for element in elements:
            path = f"{prefix}.{element.name}" if prefix else element.name
            nodes = [net(node) for node in element.nodes]
            if element.name[0] == "x" and element.model in self.subcircuits:
                child = self.subcircuits[element.model]
                if child.name in stack:
                    raise NetlistError(f"{element.source}: {child.name} instantiates itself")
                if len(child.ports) != len(nodes):
                    raise NetlistError(f"{element.source}: {element.name} gives {len(nodes)} nodes "
                                       f"to {child.name}, which has {len(child.ports)} ports")
                flat.instances.append(Instance(path, child.name, dict(zip(child.ports, nodes))))
                self._expand(child.elements, path, dict(zip(child.ports, nodes)), flat,
                             stack + (child.name,))
            elif element.name[0] == "x":
                if not element.model.startswith(KIT_PREFIX):
                    raise NetlistError(f"{element.source}: subcircuit {element.model} is not defined")
                kind, names, inner = kit_device(element.model)
                if len(names) != len(nodes):
                    raise NetlistError(f"{element.source}: {element.name} gives {len(nodes)} nodes "
                                       f"to {element.model}, which has {len(names)}")
                flat.devices.append(Device(path, kind, element.model, dict(zip(names, nodes)),
                                      dict(element.params), inner))
            else:
                kind, names = primitive_device(element)
                flat.devices.append(Device(path, kind, element.model, dict(zip(names, nodes)),
                                      dict(element.params)))


def read_deck(deck_text, deck_path, skip=()):
    """Flattened devices of a deck, read as ngspice reads it but without the model files."""
    netlist = Netlist().read(deck_path, skip, title=True, text=deck_text)
    for note in netlist.replaced:
        print(f"netlist: later definition of {note} ignored, as ngspice does", file=sys.stderr)
    return netlist.flatten()

