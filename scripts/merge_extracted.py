#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_extracted.py : parallel fingers and MIM units of an extraction merged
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers and MIM units of a flat extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            head, body, tail = read(handle.read())
        lines = merge(body)
    except (OSError, MergeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write("\n".join(head[:-1] + ["* parallel fingers and MIM units merged"] + head[-1:] + lines + tail) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
