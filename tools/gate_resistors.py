#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gate_resistors.py    series resistors at chosen transistors' gates
# ---------------------------------------------------------------------------
# Neither the capacitance-only extraction nor the kit's model holds a gate
# resistance. Each matching device's gate moves to a node of its own, and a
# resistor joins that node to the net that drove the gate. Devices are found
# by model, finger size and gate net, in the first listed subcircuit that
# holds them, so that a flat extraction and a schematic serve alike.
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_fingers import NetlistError, number  # noqa: E402


def statements(lines):
    """(first, last, text) of each line with its continuation lines joined."""
    found = []
    for index, line in enumerate(lines):
        if line.startswith("+") and found:
            first, _, text = found[-1]
            found[-1] = (first, index, text + " " + line[1:].strip())
        else:
            found.append((index, index, line))
    return found


def subcircuits(lines):
    """Name: (head, end) line indices of every .subckt in the netlist."""
    found, open_name, head = {}, None, 0
    for first, last, text in statements(lines):
        words = text.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if open_name or len(words) < 2:
                raise NetlistError(f"cannot read the subcircuit line '{text}'")
            open_name, head = words[1].lower(), last
        elif keyword == ".ends":
            if not open_name:
                raise NetlistError(".ends without a .subckt")
            found[open_name] = (head, first)
            open_name = None
    if open_name:
        raise NetlistError(f"subcircuit {open_name} has no .ends")
    return found


def transistor(text):
    """Name, nodes, model and lower-case values of a four-terminal X device, or None."""
    words = text.split()
    if not words or not words[0][0] in "xX":
        return None
    plain = [word for word in words if "=" not in word]
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    if len(plain) != 6:
        return None
    return plain[0], plain[1:5], plain[5], values


def matches(text, model, width, length):
    device = transistor(text)
    if not device or device[2].lower() != model.lower():
        return None
    values = device[3]
    try:
        size = (number(values["w"]), number(values["l"]))
    except KeyError:
        raise NetlistError(f"{device[0]} has no w or l") from None
    if abs(size[0] - width) > 1e-3 * width or abs(size[1] - length) > 1e-3 * length:
        return None
    return device


def insert(text, cells, model, width, length, fingers, gates, value):
    """The netlist with a resistor of the given value at each listed gate net.

    Every device of the model and finger size whose gate is on one of the
    gates is moved to the node GATE_rgate, and the resistor Rgate_GATE joins
    GATE to it. The devices' fingers (m, or 1) must add up to fingers for
    each gate, in one subcircuit, the first of cells that holds any of them.
    """
    lines = text.splitlines()
    bodies = subcircuits(lines)
    wanted = [gate.lower() for gate in gates]
    for cell in cells:
        if cell.lower() not in bodies:
            continue
        head, end = bodies[cell.lower()]
        found = {gate: [] for gate in wanted}
        for first, last, line in statements(lines[head + 1:end]):
            device = matches(line, model, width, length)
            if device and device[1][1].lower() in found:
                found[device[1][1].lower()].append((head + 1 + first, head + 1 + last, device))
        if not any(found.values()):
            continue

        # Each gate's fingers, all of them, and fresh node names
        nets = {word.lower() for _, _, line in statements(lines[head:end])
                for word in line.split() if "=" not in word}
        for gate, devices in found.items():
            count = sum(number(device[3].get("m", "1")) for _, _, device in devices)
            if round(count) != fingers:
                raise NetlistError(f"{cell}: {count:g} fingers of {model} W={width:g} "
                                   f"L={length:g} have their gate on {gate}, not {fingers}")
            if f"{gate}_rgate" in nets or f"rgate_{gate}" in nets:
                raise NetlistError(f"{cell} already has a node or device {gate}_rgate")

        # Rewrite the devices and add the resistors after the last of them
        replaced, last_line = {}, 0
        for gate, devices in found.items():
            for first, last, (name, nodes, device_model, values) in devices:
                words = [name, nodes[0], f"{gate}_rgate", nodes[2], nodes[3], device_model]
                words += [f"{key}={word}" for key, word in values.items()]
                replaced[first] = (last, " ".join(words))
                last_line = max(last_line, last)
        output, index = [], 0
        while index < len(lines):
            if index in replaced:
                last, line = replaced[index]
                output.append(line)
                index = last + 1
            else:
                output.append(lines[index])
                index += 1
            if index - 1 == last_line:
                output += [f"Rgate_{gate} {gate} {gate}_rgate {value}" for gate in wanted]
        return "\n".join(output) + "\n"
    raise NetlistError(f"no {model} of W={width:g} L={length:g} with its gate on "
                       f"{' or '.join(gates)} in {' or '.join(cells)}")


def main():
    parser = argparse.ArgumentParser(description="Add series gate resistors to a netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", action="append", required=True)
    parser.add_argument("--model", required=True)
    parser.add_argument("--width", type=float, required=True)
    parser.add_argument("--length", type=float, required=True)
    parser.add_argument("--fingers", type=int, required=True)
    parser.add_argument("--gate", action="append", required=True)
    parser.add_argument("--value", required=True)
    arguments = parser.parse_args()
    try:
        text = insert(arguments.netlist.read_text(), arguments.cell, arguments.model,
                      arguments.width, arguments.length, arguments.fingers,
                      arguments.gate, arguments.value)
    except (OSError, NetlistError) as error:
        sys.exit(f"gate_resistors: {error}")
    arguments.output.write_text(text)


if __name__ == "__main__":
    main()
