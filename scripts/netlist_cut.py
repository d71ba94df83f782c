#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist_cut.py : Tian probes cut into a block's own netlist
# ----------------------------------------------------------------------------

import dataclasses
import os
import re

MOS_MODEL = re.compile(r"(?i)(^|_)[np]fet")
PROBE_PREFIX = "tian_"


class CutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    params: str
    lines: list


@dataclasses.dataclass
class Circuit:
    subcircuits: dict
    cards: list
    order: list

    def find(self, name):
        return self.subcircuits.get(name.lower())

    def text(self):
        parts = list(self.cards)
        for key in self.order:
            parts.append(subcircuit_text(self.subcircuits[key]))
        return "\n".join(parts) + "\n"


def words(line):
    """Whitespace-separated words, with braces and quotes kept whole and 'k = v' joined."""
    found, current, depth, quote = [], "", 0, ""
    for char in line:
        if quote:
            current += char
            quote = "" if char == quote else quote
        elif char in "'\"":
            current += char
            quote = char
        elif char == "{":
            depth += 1
            current += char
        elif char == "}":
            depth -= 1
            current += char
        elif char.isspace() and depth == 0:
            if current:
                found.append(current)
            current = ""
        else:
            current += char
    if depth or quote:
        raise CutError(f"unbalanced braces or quotes: {line}")
    if current:
        found.append(current)
    joined = []
    for word in found:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def logical_lines(path, parents=()):
    """Lines of a SPICE file with continuations joined, comments dropped and .include files read in."""
    path = os.path.abspath(path)
    if path in parents:
        raise CutError(f"{path} includes itself")
    try:
        with open(path, errors="replace") as handle:
            raw = handle.read().split("\n")
    except OSError as error:
        raise CutError(f"cannot read {path}: {error.strerror}") from None
    joined = []
    for line in raw:
        line = re.sub(r"(\s\$(\s.*)?|;.*)$", "", line).rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise CutError(f"{path}: a continuation line with nothing before it")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    for line in joined:
        match = re.match(r"""(?i)\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if match:
            name = os.path.expandvars(match[1])
            other = name if os.path.isabs(name) else os.path.join(os.path.dirname(path), name)
            yield from logical_lines(other, (*parents, path))
        else:
            yield line


def read_circuit(path, skip_title=False):
    """Every subcircuit of a file, and its other cards in order."""
    lines = list(logical_lines(path))
    if skip_title and lines:
        lines = lines[1:]
    subcircuits, cards, order, current = {}, [], [], None
    for line in lines:
        first = line.split()[0].lower()
        if first == ".subckt":
            if current:
                raise CutError(f"{path}: .subckt {line.split()[1]} inside .subckt {current.name}")
            head = words(line)
            if len(head) < 2:
                raise CutError(f"{path}: a .subckt line without a name")
            ports = [word for word in head[2:] if "=" not in word and word.lower() != "params:"]
            params = " ".join(word for word in head[2 + len(ports):])
            current = Subcircuit(head[1], ports, params, [])
        elif first == ".ends":
            if not current:
                raise CutError(f"{path}: .ends without .subckt")
            key = current.name.lower()
            if key not in subcircuits:
                subcircuits[key] = current
                order.append(key)
            current = None
        elif first == ".end":
            break
        elif current:
            current.lines.append(line)
        else:
            cards.append(line)
    if current:
        raise CutError(f"{path}: .subckt {current.name} has no .ends")
    return Circuit(subcircuits, cards, order)


def subcircuit_text(subcircuit):
    head = " ".join([".subckt", subcircuit.name, *subcircuit.ports, *([subcircuit.params] if subcircuit.params else [])])
    return "\n".join([head, *subcircuit.lines, f".ends {subcircuit.name}"])


# ----------------------------------------------------------------------------
# Elements
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str
    rest: list

    def text(self):
        return " ".join([self.name, *self.nodes, self.model, *self.rest])


def element(line):
    """An X or M line split into name, nodes, model and parameters; None for any other element."""
    found = words(line)
    kind = found[0][0].lower()
    if kind == "m":
        if len(found) < 6:
            raise CutError(f"a MOSFET line with too few nodes: {line}")
        return Element(found[0], found[1:5], found[5], found[6:])
    if kind != "x":
        return None
    ends = next((index for index, word in enumerate(found) if "=" in word or word.lower() == "params:"), len(found))
    if ends < 3:
        raise CutError(f"an instance line without nodes or a cell: {line}")
    return Element(found[0], found[1:ends - 1], found[ends - 1], found[ends:])


def is_mos(item, circuit):
    return item.name[0].lower() == "m" or (not circuit.find(item.model) and bool(MOS_MODEL.search(item.model)))


def on_net(node, nets):
    """Whether a node is one of the nets, or one of their pieces (NET__n) in an RC extraction."""
    lower = node.lower()
    return any(lower == net or lower.startswith(net + "__") for net in nets)


def probe_name(net):
    return PROBE_PREFIX + re.sub(r"\W", "_", net)


# ----------------------------------------------------------------------------
# Cut
# ----------------------------------------------------------------------------

class Cutter:
    """Moves the chosen MOS gates off each cut net onto a net of its own, copying subcircuits as needed.

    A gate is moved when it sits on a cut net. With spare_diodes a device whose drain is on the
    same net stays, so the diode that drives the net is kept on the driving side. An extraction
    may write drain and source in either order, so both are looked at.
    """

    def __init__(self, circuit, spare_diodes):
        self.circuit = circuit
        self.spare_diodes = spare_diodes
        self.copies = {}
        self.moved = []

    def cut(self, subcircuit, nets, path=""):
        """A copy of the subcircuit with its gates moved, or None if none moved.

        nets maps each cut net, in lower case, to its new net and the name of the cut it belongs to.
        """
        lines, changed = [], False
        for line in subcircuit.lines:
            item = element(line)
            if item is None:
                lines.append(line)
                continue
            if is_mos(item, self.circuit):
                drain, gate, source = item.nodes[:3]
                hit = next((net for net in nets if on_net(gate, [net])), None)
                if hit and not (self.spare_diodes and (on_net(drain, [hit]) or on_net(source, [hit]))):
                    item.nodes[1] = nets[hit][0]
                    self.moved.append((nets[hit][1], f"{path}{item.name}"))
                    lines.append(item.text())
                    changed = True
                else:
                    lines.append(line)
                continue
            inner = self.circuit.find(item.model)
            if inner is None:
                lines.append(line)
                continue
            if len(inner.ports) != len(item.nodes):
                raise CutError(f"{item.name} gives {len(item.nodes)} nodes to {inner.name}, which has {len(inner.ports)} ports")
            reached = {}
            for port, node in zip(inner.ports, item.nodes):
                hit = next((net for net in nets if on_net(node, [net])), None)
                if hit:
                    reached[port.lower()] = (probe_name(port), nets[hit][1], nets[hit][0])
            if not reached:
                lines.append(line)
                continue
            copy = self.copy(inner, reached, f"{path}{item.name}.")
            if copy is None:
                lines.append(line)
                continue
            item.nodes += [reached[port.lower()][2] for port in inner.ports if port.lower() in reached]
            item.model = copy.name
            lines.append(item.text())
            changed = True
        if not changed:
            return None
        return Subcircuit(subcircuit.name, list(subcircuit.ports), subcircuit.params, lines)

    def copy(self, inner, reached, path):
        """A copy of inner with a new port for each reached port, shared by every instance cut alike."""
        taken = {word.lower() for line in inner.lines for word in words(line)} | {port.lower() for port in inner.ports}
        if taken & {new.lower() for new, _, _ in reached.values()}:
            raise CutError(f"{inner.name} already has a net named like a probe")
        changed = self.cut(inner, {port: (new, label) for port, (new, label, _) in reached.items()}, path)
        if changed is None:
            return None
        key = (inner.name.lower(), tuple(sorted((port, label) for port, (_, label, _) in reached.items())))
        if key not in self.copies:
            changed.name = f"{inner.name}_{PROBE_PREFIX}{len(self.copies) + 1}"
            changed.ports += [reached[port.lower()][0] for port in inner.ports if port.lower() in reached]
            self.copies[key] = changed
        return self.copies[key]


def probed(circuit, cell, nets, spare_diodes=False):
    """The circuit with cell cut on each net and a Tian probe in every cut, inert until altered.

    The probe of net N is a 0 V source vtian_N from the gate side tian_N (+) to N (-), and a
    current source itian_N from ground into tian_N. Returns the new circuit and, for each net,
    the devices whose gates were moved.
    """
    top = circuit.find(cell)
    if top is None:
        raise CutError(f"the netlist holds no subcircuit {cell}")
    known = {word.lower() for line in top.lines for word in words(line)} | {port.lower() for port in top.ports}
    for net in nets:
        if net.lower() not in known:
            raise CutError(f"{cell} has no net {net}")
        if probe_name(net).lower() in known:
            raise CutError(f"{cell} already has a net {probe_name(net)}")

    cutter = Cutter(circuit, spare_diodes)
    cut = cutter.cut(top, {net.lower(): (probe_name(net), net) for net in nets})
    moved = {net: [name for label, name in cutter.moved if label == net] for net in nets}
    for net in nets:
        if not moved[net]:
            raise CutError(f"no MOS gate of {cell} on {net} to cut" + (" other than a diode's" if spare_diodes else ""))

    for net in nets:
        new = probe_name(net)
        cut.lines += [f"v{new} {new} {net} dc 0 ac 0", f"i{new} 0 {new} dc 0 ac 0"]
    subcircuits = dict(circuit.subcircuits)
    subcircuits[top.name.lower()] = cut
    order = list(circuit.order)
    place = order.index(top.name.lower())
    for copy in cutter.copies.values():
        subcircuits[copy.name.lower()] = copy
        order.insert(place, copy.name.lower())
        place += 1
    return Circuit(subcircuits, list(circuit.cards), order), moved

