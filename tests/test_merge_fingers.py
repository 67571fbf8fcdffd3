# ---------------------------------------------------------------------------
# test_merge_fingers.py    tests of the extracted netlist's finger merge
# ---------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import merge_fingers  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def small():
    with open(os.path.join(CASES, "extracted_small.spice")) as handle:
        return handle.read()


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, nodes, model, values = merge_fingers.parse_device(line)
            found[name] = (nodes, model, values)
    return found


def test_fingers_in_either_orientation_become_one_device():
    merged = devices(merge_fingers.merge(small()))
    nodes, model, values = merged["X0"]
    assert nodes == ["a", "g", "vdd", "vdd"]
    assert values["m"] == values["mult"] == "2"
    # X1 is written source first, so its areas swap before they are averaged
    assert float(values["ad"]) == pytest.approx((0.66 + 1.2) / 2)
    assert float(values["as"]) == pytest.approx((0.66 + 0.3) / 2)
    assert float(values["ps"]) == pytest.approx((4.33 + 2.3) / 2)
    assert "X1" not in merged


def test_single_devices_resistors_and_wiring_stay():
    text = merge_fingers.merge(small())
    merged = devices(text)
    assert "m" not in merged["X2"][2]
    assert float(merged["X3"][2]["as"]) == pytest.approx(1500)
    assert "X4" in merged and "X5" in merged
    assert merged["X6"][2]["m"] == "2" and "X7" not in merged
    assert "Cw0 a vss 1.5e-15" in text and "Cw1 a b 2e-16" in text
    assert text.rstrip().endswith(".ends small")


def test_garbled_netlists_fail():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(small().replace(".subckt small", "* no subcircuit"))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(small().replace("as=0.66 ps=4.33 w=4", "as=lots ps=4.33 w=4", 1))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(small().replace("X2 b g vdd vdd", "X2 b g vdd"))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("")
