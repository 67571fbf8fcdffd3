# ---------------------------------------------------------------------------
# test_eye.py    tests of the eye and wander measurement
# ---------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import eye  # noqa: E402
from measure import MeasureError  # noqa: E402


def longest_run(bits, value):
    best = run = 0
    for bit in bits:
        run = run + 1 if bit == value else 0
        best = max(best, run)
    return best


def test_prbs15_period_and_balance():
    bits = eye.prbs15(2 * eye.BITS)
    assert bits[:eye.BITS] == bits[eye.BITS:]
    assert bits[:1000] != bits[1:1001]
    assert sum(bits[:eye.BITS]) == 2 ** 14
    assert longest_run(bits[:eye.BITS], 1) == 15
    assert longest_run(bits[:eye.BITS], 0) == 14


def test_prbs15_seed_zero_fails():
    with pytest.raises(MeasureError):
        eye.prbs15(10, seed=0)


def test_pwl_edges_at_transitions():
    points = eye.pwl_points([1, 1, 0, 1], 10e-9, 1e-9, 1e-3)
    assert points[0] == (0.0, 1e-3)
    assert points[1] == pytest.approx((19.5e-9, 1e-3))
    assert points[2] == pytest.approx((20.5e-9, -1e-3))
    assert points[3] == pytest.approx((29.5e-9, -1e-3))
    assert points[4] == pytest.approx((30.5e-9, 1e-3))
    assert len(points) == 5


def test_samples_on_a_ramp():
    times = [k * 1e-9 for k in range(101)]
    values = [2.0 * t for t in times]
    samples = eye.bit_samples(times, values, 10e-9, 2, 3, 0.5)
    assert samples == pytest.approx([50e-9, 70e-9, 90e-9])


def test_sample_outside_record_fails():
    times = [k * 1e-9 for k in range(11)]
    with pytest.raises(MeasureError):
        eye.bit_samples(times, [0.0] * 11, 10e-9, 1, 2, 0.5)


def test_eye_height_both_orders():
    bits = [1, 0, 1, 0]
    assert eye.eye_height([0.9, -0.7, 0.8, -0.95], bits) == pytest.approx(1.5)
    assert eye.eye_height([0.8, -0.95, 0.9, -0.7], bits) == pytest.approx(1.5)


def test_closed_eye_is_negative():
    assert eye.eye_height([0.1, 0.3], [1, 0]) == pytest.approx(-0.2)


def test_eye_needs_both_levels():
    with pytest.raises(MeasureError):
        eye.eye_height([1.0, 1.0], [1, 1])


def test_wander_against_ideal_levels():
    departures = eye.wander([1.2, -0.7, 0.9], [1, 0, 1], 1.0)
    assert departures == pytest.approx([0.2, 0.3, -0.1])


def test_moving_mean():
    assert eye.moving_mean([1.0, 3.0, 5.0, 7.0], 2) == pytest.approx([2.0, 4.0, 6.0])
    with pytest.raises(MeasureError):
        eye.moving_mean([1.0], 2)


def test_trimmed_card_has_no_offset():
    card = ".model kasgyr_fit kasgyr_read\n+ a1   = 5.2\n+ vos  = 1.037e-02\n+ vcm  = 0.577\n"
    assert "+ vos  = 0\n" in eye.trimmed(card)
    assert "+ a1   = 5.2\n" in eye.trimmed(card)
    with pytest.raises(MeasureError):
        eye.trimmed(".model kasgyr_fit kasgyr_read\n+ a1   = 5.2\n")
