# ---------------------------------------------------------------------------
# test_measure.py    tests of the measurement code
# ---------------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ---------------------------------------------------------------------------
# Corners of known RC responses
# ---------------------------------------------------------------------------
def band_pass(low_hz, high_hz, gain_db):
    """First-order high-pass at low_hz times first-order low-pass at high_hz."""
    frequencies = [10 ** (3 + k / 100) for k in range(0, 601)]
    gains = []
    for f in frequencies:
        high_pass = (f / low_hz) / math.sqrt(1 + (f / low_hz) ** 2)
        low_pass = 1 / math.sqrt(1 + (f / high_hz) ** 2)
        gains.append(gain_db + 20 * math.log10(high_pass * low_pass))
    return frequencies, gains


def test_rc_corners():
    frequencies, gains = band_pass(0.1e6, 1e9, 26.0)
    reference, low, high = measure.corners_3db(frequencies, gains, 10e6)
    assert reference == pytest.approx(26.0, abs=0.01)
    assert low == pytest.approx(0.1e6, rel=0.01)
    assert high == pytest.approx(1e9, rel=0.01)


def test_rc_corners_catch_factor_two():
    frequencies, gains = band_pass(0.2e6, 500e6, 20.0)
    _, low, high = measure.corners_3db(frequencies, gains, 10e6)
    assert low == pytest.approx(0.2e6, rel=0.01) and low != pytest.approx(0.1e6, rel=0.1)
    assert high == pytest.approx(500e6, rel=0.01) and high != pytest.approx(1e9, rel=0.1)


def test_rc_corner_missing_side():
    frequencies, gains = band_pass(1e3 / 100, 100e6, 20.0)
    _, low, high = measure.corners_3db(frequencies, gains, 10e6)
    assert low is None
    assert high == pytest.approx(100e6, rel=0.01)


def test_rc_corners_refuse_bad_sweep():
    with pytest.raises(measure.MeasureError):
        measure.corners_3db([1e6, 1e5], [0.0, 0.0], 5e5)
    with pytest.raises(measure.MeasureError):
        measure.corners_3db([1e6, 2e6], [0.0], 1.5e6)
    with pytest.raises(measure.MeasureError):
        measure.corners_3db([1e6, 2e6], [0.0, 0.0], 5e6)


# ---------------------------------------------------------------------------
# Worst case over corners, in both orders
# ---------------------------------------------------------------------------
ROWS = [
    {"row": "gain", "where": "tt", "value": "26.1"},
    {"row": "gain", "where": "ss_hot", "value": "25.2"},
    {"row": "noise", "where": "tt", "value": "1.9"},
    {"row": "noise", "where": "ss_hot", "value": "2.4"},
]
LIMITS = {"gain": (24.0, 28.0), "noise": (None, 3.0)}


@pytest.mark.parametrize("rows", [ROWS, list(reversed(ROWS))])
def test_worst_case_both_orders(rows):
    worst = measure.worst_cases(rows, LIMITS)
    assert worst["gain"] == (25.2, "ss_hot")
    assert worst["noise"] == (2.4, "ss_hot")


TWO_SIDED = [
    {"row": "gain", "where": "ss_cold", "value": "27.5"},
    {"row": "gain", "where": "ff_hot", "value": "24.9"},
    {"row": "gain", "where": "tt", "value": "26.0"},
]


@pytest.mark.parametrize("rows", [TWO_SIDED, list(reversed(TWO_SIDED))])
def test_worst_case_takes_the_nearer_bound(rows):
    assert measure.worst_cases(rows, {"gain": (24.0, 28.0)})["gain"] == (27.5, "ss_cold")
    assert measure.worst_cases(rows, {"gain": (24.5, 28.0)})["gain"] == (24.9, "ff_hot")


def test_worst_case_refuses_garbled_value():
    rows = ROWS + [{"row": "gain", "where": "ff_hot", "value": "n/a"}]
    with pytest.raises(measure.MeasureError):
        measure.worst_cases(rows, LIMITS)
    with pytest.raises(measure.MeasureError):
        measure.worst_cases([{"row": "gain", "value": "1"}], LIMITS)
    with pytest.raises(measure.MeasureError):
        measure.worst_cases([{"row": "gain", "where": "tt", "value": "nan"}], LIMITS)


# ---------------------------------------------------------------------------
# Noise shares from a raw file
# ---------------------------------------------------------------------------
def test_noise_shares_known_answer():
    with open(os.path.join(CASES, "noise_small_raw.txt")) as handle:
        table = measure.read_raw(handle.read())
    shares = measure.noise_shares(table, {"head": ".xhead.", "pair": ".xpair."})
    # gain^2 = 4e-16 / 1e-18 = 400; head 9e-17 V^2/Hz at the output
    assert shares["head"] == pytest.approx(math.sqrt(9e-17 / 400) * 1e9, rel=1e-6)
    assert shares["pair"] == pytest.approx(math.sqrt(1.6e-16 / 400) * 1e9, rel=1e-6)


def test_noise_shares_refuse_garbled_file():
    with open(os.path.join(CASES, "noise_small_raw.txt")) as handle:
        text = handle.read()
    with pytest.raises(measure.MeasureError):
        measure.read_raw(text.replace("No. Points: 1", "No. Points: 2"))
    with pytest.raises(measure.MeasureError):
        measure.read_raw(text.replace("4e-16", "four"))
    with pytest.raises(measure.MeasureError):
        measure.read_raw("")


# ---------------------------------------------------------------------------
# Whole-circuit record
# ---------------------------------------------------------------------------
def record(settle_time=2.0e-6, ready_time=1.5e-6, gain=20.0, drift_tau=0.2e-6, offset=3e-3):
    """pd falls at 0.2 us; rdy at ready_time; tone of 1 mV times gain after rdy."""
    step = 0.5e-9
    columns = {name: [] for name in ("time", "out", "head", "pd", "rdy", "strobe")}
    for k in range(int(6e-6 / step)):
        t = k * step
        tone_on = t >= ready_time
        tone = 1e-3 * math.sin(2 * math.pi * 20e6 * t) if tone_on else 0.0
        drift = 50e-3 * math.exp(-(t - settle_time) / drift_tau) if t > settle_time else 0.05
        columns["time"].append(t)
        columns["head"].append(tone)
        columns["out"].append(gain * tone + offset + drift)
        columns["pd"].append(1.8 if t < 0.2e-6 else 0.0)
        columns["rdy"].append(1.8 if tone_on else 0.0)
        columns["strobe"].append(1.8 if 1.3e-6 <= t < 1.32e-6 else 0.0)
    return columns


def test_wake_up_follows_the_slowest_criterion():
    figures = measure.wake_up(record(), 1.8, 20e6)
    # the 50 mV drift decays below 5 mV at 2.0 us + 0.2 us ln(10)
    assert figures["t_wake_us"] == pytest.approx(2.0 + 0.2 * math.log(10) - 0.2, abs=0.03)
    assert figures["t_rdy_us"] == pytest.approx(1.3, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(20.0), abs=0.05)


def test_wake_up_when_rdy_is_last():
    figures = measure.wake_up(record(settle_time=0.3e-6, drift_tau=0.05e-6, ready_time=2.5e-6), 1.8, 20e6)
    assert figures["t_wake_us"] == pytest.approx(2.3 + 0.05, abs=0.02)


def test_trim_offsets_sign_and_size():
    columns = record(offset=-7e-3)
    figures = measure.trim_offsets(columns, 1.8, 20e6)
    assert figures["offset_mv"] == pytest.approx(7.0, abs=0.05)
    assert figures["offset_signed_mv"] == pytest.approx(-7.0, abs=0.05)
    assert figures["offset_raw_mv"] == pytest.approx(43.0, abs=0.05)


def test_drift_after_ready_known_answer_and_sign():
    columns = record(settle_time=3.0e-6, drift_tau=0.5e-6, offset=0.0)
    # 50 mV until 3 us, then a decay to zero: the early window sits at 50 mV
    assert measure.drift_after_ready_mv(columns, 1.8, 20e6) == pytest.approx(-50.0, abs=0.2)
    columns["out"] = [-value for value in columns["out"]]
    assert measure.drift_after_ready_mv(columns, 1.8, 20e6) == pytest.approx(50.0, abs=0.2)


def test_drift_after_ready_refuses_missing_rdy_and_short_record():
    columns = record()
    columns["rdy"] = [0.0] * len(columns["rdy"])
    with pytest.raises(measure.MeasureError):
        measure.drift_after_ready_mv(columns, 1.8, 20e6)
    columns = record(ready_time=5.9e-6)
    with pytest.raises(measure.MeasureError):
        measure.drift_after_ready_mv(columns, 1.8, 20e6)


def test_wake_up_refuses_missing_edges():
    columns = record()
    columns["pd"] = [1.8] * len(columns["pd"])
    with pytest.raises(measure.MeasureError):
        measure.wake_up(columns, 1.8, 20e6)
    columns = record()
    columns["rdy"] = [0.0] * len(columns["rdy"])
    with pytest.raises(measure.MeasureError):
        measure.wake_up(columns, 1.8, 20e6)


def test_read_columns_refuses_garbled_lines():
    with pytest.raises(measure.MeasureError):
        measure.read_columns("0 1 0 2\n1e-9 1\n2e-9 1 2e-9 3\n", ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_columns("0 x 0 2\n1e-9 1 1e-9 2\n2e-9 1 2e-9 3\n", ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_columns("", ["a"])
    columns = measure.read_columns("0 1 0 2\n1e-9 1 1e-9 2\n2e-9 1 2e-9 3\n", ["a", "b"])
    assert columns["b"] == [2.0, 2.0, 3.0]


def supplies(count=2001, step=1e-9):
    columns = {"time": [k * step for k in range(count)]}
    columns["vdd"] = [1.8] * count
    columns["supply"] = [-10e-3] * count
    columns["ihead"] = [8e-3] * count
    columns["iref"] = [20e-6] * count
    return columns


def test_supply_power_leaves_out_head_and_iref():
    assert measure.supply_power_mw(supplies(), 1e-6) == pytest.approx(1.8 * 1.98, rel=1e-9)


def test_supply_power_refuses_an_empty_span():
    with pytest.raises(measure.MeasureError):
        measure.supply_power_mw(supplies(count=1), 1e-6)


def test_servo_residue_known_answer_and_sign():
    columns = record()
    # first stage: 2 mV error that ends at 1.5 us, then a 1 mV tone; output gain 4
    columns["first"] = [(2e-3 if t < 1.5e-6 else 0.0) + h for t, h in zip(columns["time"], columns["head"])]
    columns["out"] = [4 * h for h in columns["head"]]
    assert measure.servo_residue_mv(columns, 1.8, 20e6) == pytest.approx(8.0, abs=0.05)
    columns["first"] = [-value for value in columns["first"]]
    assert measure.servo_residue_mv(columns, 1.8, 20e6) == pytest.approx(-8.0, abs=0.05)


def test_servo_residue_refuses_missing_strobe():
    columns = record()
    columns["first"] = list(columns["head"])
    columns["strobe"] = [0.0] * len(columns["strobe"])
    with pytest.raises(measure.MeasureError):
        measure.servo_residue_mv(columns, 1.8, 20e6)


def test_head_current_at_hold_release():
    columns = record()
    columns["hold"] = [1.8 if t < 0.8e-6 else 0.0 for t in columns["time"]]
    columns["ihead"] = [7.9e-3 if t < 0.8e-6 else 8.1e-3 for t in columns["time"]]
    assert measure.head_current_ma(columns, 1.8) == pytest.approx((7.9, 8.1), abs=1e-6)
    columns["hold"] = [1.8] * len(columns["hold"])
    with pytest.raises(measure.MeasureError):
        measure.head_current_ma(columns, 1.8)


def test_from_release_cuts_before_the_fall():
    columns = record()
    cut = measure.from_release(columns, 0.9, 0.1e-6)
    assert cut["time"][0] == pytest.approx(0.1e-6, abs=1e-12)
    assert set(cut) == set(columns)
    assert all(len(values) == len(cut["time"]) for values in cut.values())
    assert measure.wake_up(cut, 1.8, 20e6) == pytest.approx(measure.wake_up(columns, 1.8, 20e6))


def test_from_release_cuts_before_the_last_fall():
    columns = record()
    times = columns["time"]
    columns["pd"] = [1.8 if 0.3e-6 <= t < 0.4e-6 else value for t, value in zip(times, columns["pd"])]
    first = measure.from_release(columns, 0.9, 0.1e-6)
    last = measure.from_release(columns, 0.9, 0.1e-6, last=True)
    assert first["time"][0] == pytest.approx(0.1e-6, abs=1e-12)
    assert last["time"][0] == pytest.approx(0.3e-6, abs=1e-8)


def test_from_release_refuses_missing_fall_and_short_margin():
    columns = record()
    with pytest.raises(measure.MeasureError):
        measure.from_release(columns, 0.9, 0.3e-6)
    columns["pd"] = [1.8] * len(columns["pd"])
    with pytest.raises(measure.MeasureError):
        measure.from_release(columns, 0.9, 0.1e-6)


def test_run_file_reads_the_run_folder(tmp_path, monkeypatch):
    (tmp_path / "record.txt").write_text("0 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.run_file("record.txt") == "0 1\n"
    with pytest.raises(measure.MeasureError):
        measure.run_file("missing.txt")
