# ---------------------------------------------------------------------------
# test_dips.py    datasheet table of the supply dips
# ---------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import dips  # noqa: E402
from measure import MeasureError  # noqa: E402


def full_log(caught_below_mv):
    lines = []
    for depth in dips.DEPTHS_MV:
        for length in dips.LENGTHS_NS:
            if depth <= caught_below_mv:
                lines += [f"caught_{depth}mv_{length}ns = 1", f"delay_{depth}mv_{length}ns_us = 0.5"]
            else:
                lines += [f"caught_{depth}mv_{length}ns = 0"]
    return "\n".join(lines) + "\n"


def test_caught_and_missed_dips():
    result = dips.dips(full_log(800), "log")
    assert result[(700, 200)] == 0.5
    assert result[(1200, 2000)] is None


def test_missing_dip_fails():
    text = full_log(800).replace("caught_900mv_500ns = 0\n", "")
    with pytest.raises(MeasureError):
        dips.dips(text, "log")


def test_caught_without_delay_fails():
    text = full_log(800).replace("delay_700mv_200ns_us = 0.5\n", "")
    with pytest.raises(MeasureError):
        dips.dips(text, "log")


def test_ngspice_error_fails():
    with pytest.raises(MeasureError):
        dips.dips("Error: no such vector\n" + full_log(800), "log")
