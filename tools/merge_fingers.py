#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_fingers.py    parallel fingers of an extracted netlist as m devices
# ---------------------------------------------------------------------------
# Magic writes one device a finger, which ngspice evaluates one by one. Fingers
# of one size on the same nets become one line with m and mult equal to their
# count, so the kit scales their mismatch by the whole area. Junction areas
# and perimeters are given per finger, as m multiplies them. Poly resistors
# stay as drawn, since the kit's resistors ignore m. Wiring is kept as it is.
import re
import sys
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", word.lower())
    if not match:
        raise NetlistError(f"cannot read the number {word}")
    return float(match[1]) * SCALES[match[2]]


def parse_device(line):
    words = line.split()
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3:
        raise NetlistError(f"cannot read the device line '{line}'")
    return plain[0], plain[1:-1], plain[-1], values


def merge(text):
    lines = text.splitlines()
    heads = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise NetlistError("the netlist must hold exactly one .subckt")

    # Devices grouped by model, size and nets
    groups, order, rest = {}, [], []
    for line in lines[heads[0] + 1:ends[0]]:
        if not re.match(r"(?i)x", line):
            rest.append(line)
            continue
        name, nodes, model, values = parse_device(line)
        if "res_" in model or "m" in values:
            rest.append(line)
            continue
        if "fet" in model:
            if len(nodes) != 4:
                raise NetlistError(f"{name} has {len(nodes)} nodes, not 4")
            if nodes[2] < nodes[0]:
                nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
                values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
                values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
        key = (model, tuple(nodes), values.get("w"), values.get("l"))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((name, values))

    # One line for each group
    merged = []
    for key in order:
        model, nodes, width, length = key
        members = groups[key]
        name, values = members[0]
        count = len(members)
        sizes = {k: v for k, v in values.items() if k not in JUNCTIONS}
        if "fet" in model:
            for junction in JUNCTIONS:
                total = sum(number(member[1].get(junction, "0")) for member in members)
                sizes[junction] = f"{total / count:.6g}"
        if count > 1:
            sizes["m"] = sizes["mult"] = str(count)
        words = " ".join(f"{k}={v}" for k, v in sizes.items())
        merged.append(f"{name} {' '.join(nodes)} {model} {words}")
    return "\n".join(lines[:heads[0] + 1] + merged + rest + lines[ends[0]:]) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = map(Path, sys.argv[1:])
    try:
        text = merge(source.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    target.write_text(text)


if __name__ == "__main__":
    main()
