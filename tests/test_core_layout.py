# ---------------------------------------------------------------------------
# test_core_layout.py    gate contacts of the drawn input pair
# ---------------------------------------------------------------------------
import os
import sys

import gdstk
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import kasgyr_core  # noqa: E402


def pair_strip():
    group = next(entry for entry in kasgyr_core.GROUPS if entry[0] == "pair")
    (strip,) = kasgyr_core.Group(*group).strips
    return strip


def test_pair_gates_reach_a_contact_row_at_both_ends():
    # The noise bench's gate resistance takes 0.4 um of finger to the near
    # row and 0.98 um to the far bar at each end, three bar licons a finger
    strip = pair_strip()
    for net in ("x", "hn"):
        rows = sorted((y, kind) for row_net, kind, y in strip.rows if row_net == net)
        assert [kind for _, kind in rows] in (["bar", "heads"], ["heads", "bar"])
        (low, _), (high, _) = rows
        bottom, top = strip.reach(net)
        assert bottom == pytest.approx(low) and top == pytest.approx(high + kasgyr_core.STRAP)
        near = min(-(low + kasgyr_core.STRAP), high - strip.w)
        far = max(-(low + kasgyr_core.STRAP), high - strip.w)
        assert near == pytest.approx(0.4) and far == pytest.approx(0.98)

    cell = gdstk.Cell("pair")
    strip.draw(kasgyr_core.Canvas(cell), 0, 0, 0, strip.width)
    licons = [polygon.bounding_box() for polygon in cell.polygons if polygon.layer == 66
              and polygon.datatype == 44]
    for net, kind, y in strip.rows:
        count = sum(1 for (x0, y0), (x1, y1) in licons if y <= y0 and y1 <= y + kasgyr_core.STRAP)
        assert count >= (60 if kind == "heads" else 180)


def test_single_gate_strips_follow_the_both_ends_list():
    cascode = next(entry for entry in kasgyr_core.GROUPS if entry[0] == "cascode_b")
    (strip,) = kasgyr_core.Group(*cascode).strips
    assert sorted(kind for net, kind, y in strip.rows if net == "vcg") == ["bar", "bar"]
    tail = next(entry for entry in kasgyr_core.GROUPS if entry[0] == "tail")
    assert all(len(strip.rows) == 1 for strip in kasgyr_core.Group(*tail).strips)
