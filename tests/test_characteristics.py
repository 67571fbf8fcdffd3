# ---------------------------------------------------------------------------
# test_characteristics.py    datasheet min, typical and max table
# ---------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import characteristics  # noqa: E402
from measure import MeasureError  # noqa: E402

SPECS = [{"name": "gain", "figure": "ac.gain_db", "min": 24.0, "max": 28.0, "unit": "dB",
          "about": "Midband gain"},
         {"name": "offset", "figure": "trim.offset_mv", "max": 20.0, "samples": 5, "unit": "mV",
          "about": "Offset"},
         {"name": "gain_low_supply", "figure": "ac.gain_db", "corners": ["ff_hot"],
          "at": {"vdd": 1.62}, "about": "Gain at 1.62 V"}]
CROSSINGS = {"ff_lowv", "ss_highv"}


def row(name, where, value):
    return {"row": name, "where": where, "value": str(value), "unit": "", "netlist": "schematic"}


def test_extremes_over_both_runs_in_either_order():
    signoff = [row("gain", "tt", 26.0), row("gain", "ss_cold", 25.5), row("gain", "ff_hot", 26.4)]
    crossing = [row("gain", "ss_highv", 27.2), row("gain", "ff_lowv", 25.0)]
    for first, second in ((signoff, crossing), (signoff[::-1], crossing[::-1])):
        found = characteristics.gather(SPECS, first, second, CROSSINGS)
        assert min(found["gain"])[0] == 25.0
        assert max(found["gain"])[0] == 27.2
        assert characteristics.typical(found["gain"]) == 26.0


def test_typical_of_samples_is_their_median():
    signoff = [row("offset", "tt sample 1", 3.0), row("offset", "tt sample 2", 9.0),
               row("offset", "tt sample 3", 4.0), row("offset", "ss_cold sample 1", 15.0)]
    found = characteristics.gather(SPECS, signoff, [], CROSSINGS)
    assert characteristics.typical(found["offset"]) == 4.0


def test_rows_with_own_conditions_skip_crossings():
    signoff = [row("gain_low_supply", "ff_hot vdd=1.62", 24.97)]
    crossing = [row("gain_low_supply", "ff_lowv vdd=1.62", 23.0),
                row("gain", "ff_lowv vdd=1.62", 23.0), row("gain", "nocorner", 1.0)]
    found = characteristics.gather(SPECS, signoff, crossing, CROSSINGS)
    assert found["gain_low_supply"] == [(24.97, "ff_hot vdd=1.62")]
    assert found["gain"] == []


def test_table_marks_model_and_extraction():
    specs = SPECS[:1] + [{"name": "model_f_low", "figure": "model.f_low_error_pct", "max": 15.0,
                          "about": "Model error"}]
    found = {"gain": [(26.0, "tt")], "model_f_low": [(1.1, "tt")]}
    text = characteristics.table(specs, found, {"gain": "schematic", "model_f_low": "schematic"},
                                 {"gain": "kasgyr_core", "model_f_low": "kasgyr_core"},
                                 {"model_f_low"})
    assert "     - extraction" in text
    assert "     - model" in text
    assert "26 (tt)" in text


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        characteristics.gather(SPECS, [row("gain", "tt", "26,0")], [], CROSSINGS)


def test_not_a_number_fails():
    with pytest.raises(MeasureError):
        characteristics.gather(SPECS, [row("gain", "tt", "nan")], [], CROSSINGS)


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["characteristics.py", str(tmp_path / "none.csv"),
                                      str(tmp_path / "none.csv"), str(tmp_path / "out.inc"),
                                      "signoff/kasgyr.toml", "--signoff-run", "a",
                                      "--crossings-run", "b"])
    with pytest.raises(SystemExit):
        characteristics.main()
    assert not (tmp_path / "out.inc").exists()
