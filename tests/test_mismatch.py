# ---------------------------------------------------------------------------
# test_mismatch.py    offset distribution of a long mismatch run
# ---------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402
import mismatch  # noqa: E402


def rows(values, corner="ss_cold", name="offset"):
    return [{"row": name, "where": f"{corner} sample {k + 1}", "value": str(v), "unit": "mV",
             "netlist": "schematic"} for k, v in enumerate(values)]


def test_distribution_known_answer():
    table = mismatch.distribution(rows([2.0, 4.0, 6.0, 24.0]) + rows([30.0, 10.0], name="offset_raw"), 20.0)
    entry = table[("offset", "ss_cold")]
    assert entry["worst"] == 24.0
    assert entry["mean"] == pytest.approx(9.0)
    assert entry["sigma"] == pytest.approx((308.0 / 3) ** 0.5)
    assert entry["count"] == 4
    assert entry["misses"] == 1
    assert table[("offset_raw", "ss_cold")]["worst"] == 30.0


def test_distribution_worst_in_both_orders():
    first = mismatch.distribution(rows([3.0, 17.0, 5.0]), 20.0)[("offset", "ss_cold")]["worst"]
    second = mismatch.distribution(rows([17.0, 5.0, 3.0]), 20.0)[("offset", "ss_cold")]["worst"]
    assert first == second == 17.0


def test_distribution_keeps_corners_apart():
    table = mismatch.distribution(rows([1.0, 2.0]) + rows([8.0, 9.0], corner="ff_hot"), 20.0)
    assert table[("offset", "ss_cold")]["worst"] == 2.0
    assert table[("offset", "ff_hot")]["worst"] == 9.0


def test_distribution_refuses_garbled_input():
    garbled = rows([1.0, 2.0])
    garbled[1]["value"] = "two"
    with pytest.raises(measure.MeasureError):
        mismatch.distribution(garbled, 20.0)
    garbled = rows([1.0, 2.0])
    garbled[0]["where"] = "ss_cold"
    with pytest.raises(measure.MeasureError):
        mismatch.distribution(garbled, 20.0)
    with pytest.raises(measure.MeasureError):
        mismatch.distribution(rows([1.0]), 20.0)
    with pytest.raises(measure.MeasureError):
        mismatch.distribution([], 20.0)


def test_document_names_the_command():
    table = mismatch.distribution(rows([1.0, 2.0]) + rows([5.0, 7.0], name="offset_raw")
                                  + rows([3.0, 4.0], corner="ff_hot gain_high=1", name="offset_high"),
                                  20.0)
    text = mismatch.document(table, "make mismatch", 20.0)
    assert "make mismatch" in text
    assert "ff_hot gain_high=1" in text
    assert "offset_raw" in text


def test_document_needs_every_row():
    table = mismatch.distribution(rows([1.0, 2.0]) + rows([5.0, 7.0], name="offset_raw"), 20.0)
    with pytest.raises(measure.MeasureError):
        mismatch.document(table, "make mismatch", 20.0)
