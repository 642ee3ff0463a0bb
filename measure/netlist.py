"""Flattening a SPICE netlist far enough to list every MOS and the nets on its terminals."""

import os
import re
from dataclasses import dataclass, field

MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+$")
KIT_MODELS = re.compile(r"/libs\.tech/")
KIT_DEVICE = "sky130_fd_pr__"
GROUNDS = {"0", "gnd", "vss!"}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    path: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str


@dataclass
class Part:
    path: str
    model: str
    nodes: list
    parameters: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


def statements(path, seen=()):
    """The netlist's statements in lower case, includes read in, kit model libraries left out."""
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    joined = []
    for line in text.split("\n"):
        line = line.strip()
        if not line or line[0] == "*":
            continue
        if line[0] == "+":
            if not joined:
                raise NetlistError(f"{path}: a continuation line with nothing before it")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    control = False
    for line in joined:
        line = re.split(r"\s\$\s|\s;|^;", line)[0].strip()
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif control or words[0] == ".lib":
            continue
        elif words[0].startswith(".inc"):
            name = os.path.expandvars(line.split(None, 1)[1].strip().strip("'\""))
            if not KIT_MODELS.search(name):
                other = name if os.path.isabs(name) else os.path.join(os.path.dirname(path), name)
                if other not in seen:
                    yield from statements(other, (*seen, path))
        else:
            yield words


def read(path):
    """(top-level statements, {name: Subcircuit})."""
    top, definitions, inside = [], {}, []
    for words in statements(path):
        if words[0] == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: a .subckt with no name")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            inside.append(Subcircuit(words[1], ports, []))
        elif words[0] == ".ends":
            if not inside:
                raise NetlistError(f"{path}: .ends without .subckt")
            done = inside.pop()
            definitions.setdefault(done.name, done)
        elif inside:
            inside[-1].lines.append(words)
        else:
            top.append(words)
    if inside:
        raise NetlistError(f"{path}: .subckt {inside[-1].name} has no .ends")
    return top, definitions


def _instance(words):
    """(nodes, subcircuit name) of an X line."""
    names = []
    for word in words[1:]:
        if "=" in word or word == "params:":
            break
        names.append(word)
    if len(names) < 2:
        raise NetlistError(f"the instance {words[0]} names no subcircuit")
    return names[:-1], names[-1]


def devices(path, under="", top_cell=None, extra=()):
    """Every MOS below the top-level instance named under (or the whole netlist), with flat net names.

    With top_cell, the netlist is taken as a library and one instance of that cell, named under, is the top,
    its ports on nets of their own names and vss on ground.
    """
    found, _ = _flatten(path, under, top_cell, extra)
    if not found:
        raise NetlistError(f"{path}: no MOS was found" + f" under {under}" * bool(under))
    return found


def parts(path, under="", top_cell=None, extra=()):
    """Every instance of a kit device (MOS, capacitor, resistor) below under, with its model and flat nodes."""
    _, kit = _flatten(path, under, top_cell, extra)
    if not kit:
        raise NetlistError(f"{path}: no kit device was found" + f" under {under}" * bool(under))
    return kit


def _flatten(path, under, top_cell, extra):
    top, definitions = read(path)
    for other in extra:
        definitions = read(other)[1] | definitions
    if top_cell:
        if top_cell not in definitions:
            raise NetlistError(f"{path}: there is no subcircuit {top_cell}")
        top = [[under, *["0" if port == "vss" else port for port in definitions[top_cell].ports], top_cell]]
    found, kit = [], []

    def walk(lines, prefix, nets, depth):
        if depth > 30:
            raise NetlistError("the subcircuits nest more than 30 deep; a subcircuit may hold itself")
        for words in lines:
            first = words[0]
            if first[0] == "x":
                nodes, name = _instance(words)
                flat = [nets(node) for node in nodes]
                path_here = prefix + first
                kind = MOS.match(name)
                if kind and name not in definitions:
                    if len(flat) != 4:
                        raise NetlistError(f"{path_here}: a MOS needs four nodes")
                    found.append(Device(path_here, kind[1], *flat))
                    kit.append(Part(path_here, name, flat, _parameters(words)))
                    continue
                if name.startswith(KIT_DEVICE) and name not in definitions:
                    kit.append(Part(path_here, name, flat, _parameters(words)))
                    continue
                if name not in definitions:
                    raise NetlistError(f"{path_here}: there is no subcircuit {name}")
                inner = definitions[name]
                if len(inner.ports) != len(flat):
                    raise NetlistError(f"{path_here}: {len(flat)} nodes for the {len(inner.ports)} ports of {name}")
                table = dict(zip(inner.ports, flat))
                walk(inner.lines, path_here + ".", lambda node, table=table, here=path_here: _net(node, table, here), depth + 1)
            elif first[0] == "m":
                if len(words) < 6:
                    raise NetlistError(f"{prefix}{first}: a MOS line needs four nodes and a model")
                kind = "p" if "pfet" in words[5] or "pmos" in words[5] else "n"
                found.append(Device(prefix + first, kind, *[nets(node) for node in words[1:5]]))

    chosen = [words for words in top if not under or words[0] == under.lower()]
    if under and not chosen:
        raise NetlistError(f"{path}: there is no top-level instance {under}")
    walk(chosen, "", lambda node: "0" if node in GROUNDS else node, 0)
    return found, kit


def _parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def _net(node, table, prefix):
    if node in GROUNDS:
        return "0"
    return table.get(node, f"{prefix}.{node}")
