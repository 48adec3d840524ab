"""SPICE netlists as the command benches read them: subcircuits, their elements, and kit devices found by model."""

import dataclasses
import re
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
NPN_MODELS = {"npn13g2", "npn13g2l", "npn13g2v"}
GROUND = {"0", "gnd"}
KIT_DEVICES = re.compile(r"sg13_[lh]v_\w+|npn13g2\w*|pnpmpa|rppd|rhigh|rsil|cap_(rf)?cmim|d?p?antenna|[np]tap1|schottky\w*|"
                         r"diodev\w+|nmoscl_\d|rf[np]mos\w*|bondpad\w*|rparasitic|cparasitic|inductor\d?", re.I)


class NetlistError(Exception):
    """A netlist that can't be read, or lacks what a bench needs."""


@dataclasses.dataclass
class Element:
    name: str  # as written
    nodes: list  # as written
    model: str  # subcircuit or model name as written; "" for elements that name none
    params: list  # "key=value" words as written
    source: str  # file and line, for messages

    @property
    def letter(self):
        return self.name[0].lower()

    @property
    def kind(self):
        model = self.model.lower()
        if self.letter in "xm" and model in MOS_MODELS:
            return "mos"
        if self.letter in "xq" and model in NPN_MODELS:
            return "npn"
        if self.letter == "x":
            return "instance"
        return "other"

    def param(self, key):
        """The written value of a parameter, or None."""
        for word in self.params:
            name, _, value = word.partition("=")
            if name.lower() == key.lower():
                return value
        return None

    def text(self):
        return " ".join([self.name, *self.nodes, *([self.model] if self.model else []), *self.params])


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    header_params: list
    body: list  # Element or a card's text, in order
    source: str

    @property
    def elements(self):
        return [item for item in self.body if isinstance(item, Element)]

    def text(self, name=None, ports=None, replace=None):
        """The subcircuit as SPICE, optionally renamed, with more ports, or with elements replaced (by identity)."""
        replace = replace or {}
        head = " ".join([".subckt", name or self.name, *(ports or self.ports), *self.header_params])
        lines = [head]
        for item in self.body:
            if isinstance(item, Element):
                lines.append(replace.get(id(item), item).text())
            else:
                lines.append(item)
        lines.append(f".ends {name or self.name}")
        return "\n".join(lines) + "\n"


@dataclasses.dataclass
class Netlist:
    subcircuits: dict  # by lower-case name
    top: list  # elements outside any subcircuit
    globals: set

    def subcircuit(self, name):
        try:
            return self.subcircuits[name.lower()]
        except KeyError:
            raise NetlistError(f"no .subckt {name} (has {', '.join(sorted(self.subcircuits)) or 'none'})") from None


def _logical_lines(path, seen):
    """(text, source) of each line with continuations joined and comments dropped; follows .include."""
    path = Path(path).resolve()
    if path in seen:
        raise NetlistError(f"{path} includes itself")
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    seen = seen | {path}
    current, source, in_control = None, None, False
    for number, raw in enumerate(path.read_text(errors="replace").split("\n"), start=1):
        line = re.sub(r"(;|\s\$\s|//).*", "", raw).rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lower = stripped.lower()
        if in_control:
            in_control = not lower.startswith(".endc")
            continue
        if lower.startswith(".control"):
            in_control = True
            continue
        if stripped.startswith("+"):
            if current is None:
                raise NetlistError(f"{path}:{number}: a continuation line with nothing to continue")
            current += " " + stripped[1:].strip()
            continue
        if current is not None:
            yield from _expand(current, source, path, seen)
        current, source = stripped, f"{path}:{number}"
    if current is not None:
        yield from _expand(current, source, path, seen)


def _expand(line, source, path, seen):
    words = line.split(None, 1)
    if words[0].lower() in (".include", ".inc") and len(words) == 2:
        target = Path(words[1].strip().strip("\"'"))
        yield from _logical_lines(target if target.is_absolute() else path.parent / target, seen)
    else:
        yield line, source


def _words(line):
    """Split on blanks, keeping {...} and '...' whole and joining 'key = value'."""
    words = re.findall(r"(?:\{[^}]*\}|'[^']*'|[^\s{'])+", re.sub(r"\s*=\s*", "=", line))
    return words


def read(*paths):
    """Read netlist files, following .include. A subcircuit defined twice is an error."""
    subcircuits, top, global_nets = {}, [], set()
    current = None
    for path in paths:
        for line, source in _logical_lines(path, frozenset()):
            words = _words(line)
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{source}: .subckt inside .subckt {current.name}")
                if len(words) < 2:
                    raise NetlistError(f"{source}: .subckt without a name")
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                header_params = [word for word in words[2 + len(ports):]]
                current = Subcircuit(words[1], ports, header_params, [], source)
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{source}: .ends without .subckt")
                if current.name.lower() in subcircuits:
                    raise NetlistError(f"{source}: .subckt {current.name} is defined twice")
                subcircuits[current.name.lower()] = current
                current = None
            elif keyword == ".global":
                global_nets |= {word.lower() for word in words[1:]}
            elif keyword == ".end":
                break
            elif keyword.startswith("."):
                (current.body if current else []).append(line)
            else:
                element = _element(words, source)
                if current is not None:
                    current.body.append(element)
                else:
                    top.append(element)
        if current is not None:
            raise NetlistError(f"{current.source}: .subckt {current.name} has no .ends")
    return Netlist(subcircuits, top, global_nets)


def _element(words, source):
    name, rest = words[0], words[1:]
    positional = [word for word in rest if "=" not in word]
    params = rest[len(positional):]
    if any("=" not in word for word in params):
        raise NetlistError(f"{source}: a positional word after parameters in {' '.join(words)[:80]}")
    letter = name[0].lower()
    if letter == "x":
        if not positional:
            raise NetlistError(f"{source}: {name} names no subcircuit")
        return Element(name, positional[:-1], positional[-1], params, source)
    if letter == "q":
        if len(positional) not in (4, 5):
            raise NetlistError(f"{source}: {name} needs collector, base, emitter, perhaps a substrate, and a model")
        return Element(name, positional[:-1], positional[-1], params, source)
    if letter == "m":
        if len(positional) != 5:
            raise NetlistError(f"{source}: {name} needs drain, gate, source, bulk and a model")
        return Element(name, positional[:4], positional[4], params, source)
    return Element(name, positional, "", params, source)


# Hierarchy

@dataclasses.dataclass
class Placed:
    path: tuple  # instance names from the top, lower case, ending in the element's own
    element: Element
    nets: list  # ngspice's full node names, lower case

    @property
    def name(self):
        return ".".join(self.path)

    @property
    def spice_name(self):
        """The name under which ngspice keeps the model instance, for @name[quantity]."""
        model = self.element.model.lower()
        if self.element.letter == "x" and model in MOS_MODELS:
            return f"n.{self.name}.n{model}"
        if self.element.letter == "x" and model in NPN_MODELS:
            return f"q.{self.name}.q{model}"
        if self.element.letter == "m":
            return f"m.{self.name}" if len(self.path) > 1 else self.name
        raise NetlistError(f"{self.element.source}: {self.element.name} is no kit MOS or npn")


def flatten(netlist, top_elements):
    """Every element below the given top-level elements, with hierarchical names and nets.

    Instances of kit devices are leaves; an instance of any other subcircuit that the netlist
    does not define is an error.
    """
    placed = []

    def net_name(net, path, mapping):
        lower = net.lower()
        if lower in GROUND:
            return "0"
        if lower in netlist.globals:
            return lower
        if lower in mapping:
            return mapping[lower]
        return ".".join(path + (lower,)) if path else lower

    def walk(elements, path, mapping, depth):
        if depth > 50:
            raise NetlistError("the hierarchy is deeper than 50 levels; a subcircuit may instantiate itself")
        for element in elements:
            here = path + (element.name.lower(),)
            nets = [net_name(net, path, mapping) for net in element.nodes]
            child = netlist.subcircuits.get(element.model.lower()) if element.letter == "x" else None
            if child is None:
                if element.letter == "x" and not KIT_DEVICES.fullmatch(element.model):
                    raise NetlistError(f"{element.source}: {element.name} instantiates {element.model}, which is defined nowhere")
                placed.append(Placed(here, element, nets))
                continue
            if len(child.ports) != len(element.nodes):
                raise NetlistError(f"{element.source}: {element.name} gives {len(element.nodes)} nodes to {child.name}, which has {len(child.ports)} ports")
            walk(child.elements, here, {port.lower(): net for port, net in zip(child.ports, nets)}, depth + 1)

    walk(top_elements, (), {}, 0)
    return placed


def mos_and_npn(netlist, top_elements):
    """(MOS, npn13G2) devices below the top elements, each a list of Placed."""
    placed = flatten(netlist, top_elements)
    return [one for one in placed if one.element.kind == "mos"], [one for one in placed if one.element.kind == "npn"]


# Copies per instance

def multiplier(element):
    """m and Nx of an instance as numbers; None for one that is an expression."""
    values = {}
    for key in ("m", "nx"):
        written = element.param(key)
        values[key] = 1.0 if written is None else number(written)
    return values


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(word):
    """A SPICE number with an optional scale suffix, or None."""
    text = word.strip().strip("{}'\" ").lower()
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text)
    if not found:
        return None
    return float(found[1]) * SCALES.get(found[2] or "", 1.0)


@dataclasses.dataclass
class NpnCount:
    separate: int  # instances that are one npn13G2 each
    merged: list  # messages for instances that stand for more than one
    heated: int = 0  # separate instances without selft=0


def count_npn(netlist, cell):
    """npn13G2 instances below one subcircuit, through its hierarchy.

    A separate instance has m and Nx of 1 on itself and on every instance above it within the cell.
    heated counts the separate ones that lack selft=0, since an extraction writes the kit's default.
    """
    result = NpnCount(0, [])

    def walk(subcircuit, path, depth):
        if depth > 50:
            raise NetlistError(f"the hierarchy of {cell} is deeper than 50 levels")
        for element in subcircuit.elements:
            here = path + (element.name,)
            if element.kind == "npn":
                values = multiplier(element)
                odd = [f"{key}={element.param(key)}" for key, value in values.items() if value != 1]
                if odd:
                    result.merged.append(f"{'.'.join(here)} has {' '.join(odd)}")
                else:
                    result.separate += 1
                    selft = element.param("selft")
                    if selft is None or number(selft) != 0:
                        result.heated += 1
                continue
            child = netlist.subcircuits.get(element.model.lower()) if element.letter == "x" else None
            if child is None:
                if element.letter == "x" and not KIT_DEVICES.fullmatch(element.model):
                    raise NetlistError(f"{element.source}: {element.name} instantiates {element.model}, which is defined nowhere")
                continue
            copies = element.param("m")
            if copies is not None and number(copies) != 1:
                result.merged.append(f"{'.'.join(here)} ({child.name}) has m={copies}")
                continue
            walk(child, here, depth + 1)

    walk(netlist.subcircuit(cell), (), 0)
    return result


def shorted(mos):
    """(working, dummies) of a list of Placed MOS; a dummy has its drain and source on one net."""
    working = [one for one in mos if one.nets[0] != one.nets[2]]
    return working, [one for one in mos if one.nets[0] == one.nets[2]]


def flat_cell(netlist, name, separator="_"):
    """One subcircuit as a flat one: every kit device below it, nets and names joined by separator.

    A net xcore.d1 of the hierarchy becomes xcore_d1, as an extraction of the drawn cell names it,
    so that a bench finds the same nets on the schematic and on the extraction. Element names keep
    their own letter first.
    """
    cell = netlist.subcircuit(name)
    ports = {port.lower() for port in cell.ports}
    written = {net.lower() for element in cell.elements for net in element.nodes}
    body, names = [], set()
    for one in flatten(netlist, cell.elements):
        # a two-terminal element's value stands among its nodes as read, and stays as written
        count = 2 if one.element.letter in "rclvi" else len(one.nets)
        nets = [net.replace(".", separator) for net in one.nets[:count]] + one.element.nodes[count:]
        for before, after in zip(one.nets[:count], nets):
            if before != after and (after in written or after in ports):
                raise NetlistError(f"{one.element.source}: net {before} of {name} flattens to {after}, which {name} already has")
        joined = separator.join(one.path)
        letter = one.element.name[0]
        element_name = one.element.name if len(one.path) == 1 else (
            joined if joined[0].lower() == letter.lower() else f"{letter}{separator}{joined}")
        if element_name.lower() in names:
            raise NetlistError(f"{one.element.source}: {element_name} appears twice in the flat {name}")
        names.add(element_name.lower())
        body.append(Element(element_name, nets, one.element.model, one.element.params, one.element.source))
    return Subcircuit(cell.name, list(cell.ports), list(cell.header_params), body, cell.source)
