#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_extracted.py : reduced extraction of the integrator for simulation
# ----------------------------------------------------------------------------

import argparse
import re
import sys

SIZE_KEYS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def number(text):
    """A SPICE number in plain units (no scale suffix is written by Magic)."""
    try:
        return float(text)
    except ValueError:
        raise MergeError(f"not a plain number: {text}") from None


def parse(line):
    """(name, nodes, model, {key: value}) of an X line."""
    words = line.split()
    values = {}
    while words and "=" in words[-1]:
        key, _, value = words.pop().partition("=")
        values[key.lower()] = value
    if len(words) < 3:
        raise MergeError(f"cannot read: {line.strip()}")
    values = dict(reversed(list(values.items())))
    return words[0], words[1:-1], words[-1], values


def read(text):
    """The lines before, inside and after the one .subckt of the file."""
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MergeError("the netlist must hold exactly one .subckt")
    return lines[:starts[0] + 1], lines[starts[0] + 1:ends[0]], lines[ends[0]:]


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

def is_mos(model):
    return re.search(r"__[np]fet_", model) is not None


def is_mim(model):
    return "cap_mim" in model


def oriented(member, nodes):
    """A member's junction sizes as seen from the first member's drain and source."""
    values = {size: member[3].get(size, "0") for size in SIZE_KEYS}
    if member[1][0] != nodes[0]:
        values["ad"], values["as"], values["pd"], values["ps"] = values["as"], values["ad"], values["ps"], values["pd"]
    return values


def merge(body):
    """Lines of the body with parallel transistors and MIM units each written once."""
    kept, groups, order = [], {}, []
    for line in body:
        if not line.strip() or line[0] in "*+":
            if line.startswith("+"):
                raise MergeError("continued lines are not read")
            kept.append(line)
            continue
        if line[0] not in "Xx":
            kept.append(line)
            continue
        name, nodes, model, values = parse(line)
        if is_mos(model):
            if len(nodes) != 4:
                raise MergeError(f"{name} has {len(nodes)} nodes, not 4")
            drain, gate, source, body_net = nodes
            key = ("mos", model, gate, body_net, tuple(sorted((drain, source))), values.get("l"), values.get("w"))
        elif is_mim(model):
            if len(nodes) != 2:
                raise MergeError(f"{name} has {len(nodes)} nodes, not 2")
            key = ("mim", model, tuple(nodes), values.get("w"), values.get("l"))
        else:
            kept.append(line)
            continue
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((name, nodes, model, values))

    merged = []
    for key in order:
        members = groups[key]
        name, nodes, model, values = members[0]
        count = len(members) * int(number(values.get("nf", "1"))) if key[0] == "mos" else len(members)
        values = dict(values)
        if key[0] == "mos":
            values["w"] = f"{sum(number(one[3]['w']) for one in members):.6g}"
            for size in SIZE_KEYS:
                if size in values:
                    values[size] = f"{sum(number(oriented(one, nodes)[size]) for one in members):.6g}"
            values["nf"] = str(count)
        else:
            values["m"] = str(count * int(number(values.get("m", "1"))))
        merged.append(" ".join([name, *nodes, model, *(f"{k}={v}" for k, v in values.items())]))
    return merged + kept


def drop_shorted(body):
    """Lines of the body without transistors whose drain, gate and source share one net."""
    kept = []
    for line in body:
        if line[:1] in "Xx":
            name, nodes, model, values = parse(line)
            if is_mos(model) and nodes[0] == nodes[1] == nodes[2]:
                continue
        kept.append(line)
    return kept


def is_res(model):
    return "__res_" in model


def capacitor(line):
    """(name, node, node, farads) of a C line."""
    words = line.split()
    if len(words) != 4:
        raise MergeError(f"cannot read: {line.strip()}")
    return words[0], words[1], words[2], number(words[3])


def merge_series(body, ports):
    """Lines of the body with resistor segments in series written as one resistor.

    A net joins two segments when it is no port and touches nothing but the two
    segments, of one model, and capacitors. Each of its capacitors is split in
    half between the two far ends.
    """
    lines = list(body)
    while True:
        touches = {}
        for index, line in enumerate(lines):
            if line[:1] in "Xx":
                name, nodes, model, values = parse(line)
                ends = nodes[:2] if is_res(model) else nodes
            elif line[:1] in "Cc":
                ends = capacitor(line)[1:3]
            else:
                continue
            for net in set(ends):
                touches.setdefault(net, []).append(index)
        joined = None
        for net, users in touches.items():
            if net in ports:
                continue
            segments = [i for i in users if lines[i][:1] in "Xx" and is_res(parse(lines[i])[2])]
            others = [i for i in users if i not in segments]
            if len(segments) == 2 and all(lines[i][:1] in "Cc" for i in others):
                first, second = (parse(lines[i]) for i in segments)
                if first[2] == second[2] and first[1][2:] == second[1][2:]:
                    joined = net, segments, others, first, second
                    break
        if joined is None:
            return lines
        net, segments, others, first, second = joined
        far = [next(n for n in one[1][:2] if n != net) for one in (first, second)]
        values = dict(first[3])
        values["l"] = f"{number(first[3]['l']) + number(second[3]['l']):.6g}"
        replaced = {segments[0]: " ".join([first[0], far[0], far[1], *first[1][2:], first[2],
                                            *(f"{k}={v}" for k, v in values.items())]),
                    segments[1]: None}
        for index in others:
            name, one, two, farads = capacitor(lines[index])
            other = two if one == net else one
            halves = [f"{name}_{side} {end} {other} {farads / 2:.6g}" for side, end in zip("ab", far) if end != other]
            replaced[index] = "\n".join(halves) if halves else None
        lines = [replaced.get(i, line) for i, line in enumerate(lines)]
        lines = [line for one in lines if one is not None for line in one.split("\n")]


def ground_coupling(body, floor, ground="vss"):
    """Lines of the body with every coupling capacitor under floor moved to ground at both ends."""
    kept, grounded, order = [], {}, []
    for line in body:
        if line[:1] in "Cc":
            name, one, two, farads = capacitor(line)
            if ground not in (one, two) and farads < floor:
                for net in (one, two):
                    if net not in grounded:
                        grounded[net] = 0.0
                        order.append(net)
                    grounded[net] += farads
                continue
        kept.append(line)
    return kept + [f"Cg{index} {net} {ground} {grounded[net]:.6g}" for index, net in enumerate(order)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reduce a flat extracted netlist for simulation.")
    parser.add_argument("netlist")
    parser.add_argument("--output", required=True)
    parser.add_argument("--coupling-floor", type=float, default=5e-15,
                        help="coupling capacitors under this many farads go to ground at both ends")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            head, body, tail = read(handle.read())
        ports = set(head[-1].split()[2:])
        lines = merge(drop_shorted(body))
        lines = merge_series(lines, ports)
        lines = ground_coupling(lines, args.coupling_floor)
    except (OSError, MergeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    note = (f"* parallel fingers and MIM units merged, shorted dummies dropped, resistor segments joined,"
            f" coupling under {args.coupling_floor:g} F grounded")
    with open(args.output, "w") as handle:
        handle.write("\n".join(head[:-1] + [note] + head[-1:] + lines + tail) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
