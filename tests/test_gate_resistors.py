# ---------------------------------------------------------------------------
# test_gate_resistors.py    tests of the series gate resistor tool
# ---------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import gate_resistors  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PAIR = {"cells": ["core", "inpair"], "model": "sky130_fd_pr__pfet_01v8", "width": 20.0,
        "length": 0.2, "fingers": 2, "gates": ["x", "hn"], "value": "{rgate}"}


def small():
    with open(os.path.join(CASES, "gate_small.spice")) as handle:
        return handle.read()


def body(text, cell):
    lines = text.splitlines()
    head = next(n for n, line in enumerate(lines) if line.startswith(f".subckt {cell} "))
    end = next(n for n, line in enumerate(lines) if line == f".ends {cell}")
    return lines[head + 1:end]


def test_flat_core_gates_move_behind_resistors():
    text = gate_resistors.insert(small(), **PAIR)
    core = body(text, "core")
    assert core[0].split()[:6] == ["X0", "c1a", "x_rgate", "src", "src", "sky130_fd_pr__pfet_01v8"]
    assert core[2].split()[:3] == ["X2", "c1b", "hn_rgate"]
    assert core[3:5] == ["Rgate_x x x_rgate {rgate}", "Rgate_hn hn hn_rgate {rgate}"]
    assert "m=2" in core[0] and "ad=3.3" in core[0]

    # The dummy, the cascode, the hold switch and Cc keep x and hn
    assert core[1] == body(small(), "core")[1]
    assert [line.split()[2] for line in core[5:7]] == ["vcg", "hold"]
    assert core[7].split()[1] == "x"
    assert sum(line.startswith("Rgate") for line in text.splitlines()) == 2

    # The schematic pair is left alone once the core held the devices
    assert body(text, "inpair") == body(small(), "inpair")


def test_schematic_pair_with_continuation_lines():
    text = gate_resistors.insert(small(), **(PAIR | {"cells": ["missing", "inpair"]}))
    pair = body(text, "inpair")
    assert pair[0].split()[:3] == ["XM1", "c1a", "x_rgate"]
    assert "ps=40.58" in pair[0] and not pair[1].startswith("+")
    assert pair[2:] == ["Rgate_x x x_rgate {rgate}", "Rgate_hn hn hn_rgate {rgate}"]
    assert body(text, "core") == body(small(), "core")


def test_missing_or_wrong_devices_fail():
    with pytest.raises(gate_resistors.NetlistError):
        gate_resistors.insert(small(), **(PAIR | {"cells": ["missing"]}))
    with pytest.raises(gate_resistors.NetlistError):
        gate_resistors.insert(small(), **(PAIR | {"width": 10.0}))
    with pytest.raises(gate_resistors.NetlistError):
        gate_resistors.insert(small(), **(PAIR | {"fingers": 4}))
    with pytest.raises(gate_resistors.NetlistError):
        gate_resistors.insert(small(), **(PAIR | {"gates": ["x", "o1a"]}))
    with pytest.raises(gate_resistors.NetlistError):
        gate_resistors.insert(small().replace("X2 c1b hn", "X2 c1b hn2"), **PAIR)

    # A node of the new name already in the core
    with pytest.raises(gate_resistors.NetlistError):
        gate_resistors.insert(small().replace("Cw0 x", "Cw0 x_rgate"), **PAIR)


def test_garbled_netlists_fail():
    with pytest.raises(gate_resistors.NetlistError):
        gate_resistors.insert(small().replace(".ends core", "* no end"), **PAIR)
    with pytest.raises(gate_resistors.NetlistError):
        gate_resistors.insert(small().replace("w=20 l=0.2 ad=3.3", "w=wide l=0.2 ad=3.3", 1), **PAIR)
    with pytest.raises(gate_resistors.NetlistError):
        gate_resistors.insert(small().replace("m=2 mult=2", "m=two mult=2", 1), **PAIR)
    with pytest.raises(gate_resistors.NetlistError):
        gate_resistors.insert("", **PAIR)
