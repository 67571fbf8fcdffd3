# ---------------------------------------------------------------------------
# test_modelfit.py    tests of the model's parameter fits
# ---------------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import modelfit  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQUENCIES = [10 ** (3 + k / 20) for k in range(0, 121)]


def omega(f):
    return 2 * math.pi * f


# ---------------------------------------------------------------------------
# Known responses
# ---------------------------------------------------------------------------
def test_parallel_rc():
    admittance = [1 / 8.2e3 + 1j * omega(f) * 32e-12 for f in FREQUENCIES]
    conductance, capacitance = modelfit.conductance_capacitance(
        FREQUENCIES, admittance, 5e4, 5e5)
    assert 1 / conductance == pytest.approx(8.2e3, rel=1e-6)
    assert capacitance == pytest.approx(32e-12, rel=1e-6)


def test_parallel_rc_catches_factor_two():
    admittance = [1 / 4.1e3 + 1j * omega(f) * 64e-12 for f in FREQUENCIES]
    conductance, capacitance = modelfit.conductance_capacitance(
        FREQUENCIES, admittance, 5e4, 5e5)
    assert 1 / conductance != pytest.approx(8.2e3, rel=0.1)
    assert capacitance != pytest.approx(32e-12, rel=0.1)


def test_single_pole_stage():
    response = [-5.2 / (1 + 1j * f / 700e6) for f in FREQUENCIES]
    gain, pole = modelfit.gain_and_pole(FREQUENCIES, response, 1e6)
    assert gain == pytest.approx(5.2, rel=1e-3)
    assert pole == pytest.approx(700e6, rel=0.01)


def test_single_pole_beyond_sweep():
    response = [4.0 / (1 + 1j * f / 1e12) for f in FREQUENCIES]
    _, pole = modelfit.gain_and_pole(FREQUENCIES, response, 1e6)
    assert pole is None


def integrator_response(kint, r0, tz):
    return [kint / (1 / r0 + 1 / (tz + 1 / (1j * omega(f)))) for f in FREQUENCIES]


def test_integrator():
    response = integrator_response(2.9e6, 16e-6, 90e-9)
    kint, r0, tz = modelfit.integrator(FREQUENCIES, response, 1e3, 1e5, 2e6)
    assert kint == pytest.approx(2.9e6, rel=0.01)
    assert r0 == pytest.approx(16e-6, rel=0.01)
    assert tz == pytest.approx(90e-9, rel=0.01)


def test_integrator_catches_factor_two():
    response = integrator_response(5.8e6, 16e-6, 45e-9)
    kint, _, tz = modelfit.integrator(FREQUENCIES, response, 1e3, 1e5, 2e6)
    assert kint == pytest.approx(5.8e6, rel=0.01)
    assert tz == pytest.approx(45e-9, rel=0.01)


def test_integrator_with_its_sign_inverted_fails():
    response = [-value for value in integrator_response(2.9e6, 16e-6, 90e-9)]
    with pytest.raises(MeasureError):
        modelfit.integrator(FREQUENCIES, response, 1e3, 1e5, 2e6)


def test_error_both_orders():
    assert modelfit.error_pct(0.55, 0.50) == pytest.approx(10.0)
    assert modelfit.error_pct(0.50, 0.55) == pytest.approx(9.0909, rel=1e-4)
    assert modelfit.error_pct(0.45, 0.50) == pytest.approx(10.0)


def test_interpolation_in_log_frequency():
    values = [complex(math.log10(f), 0) for f in FREQUENCIES]
    assert modelfit.at(FREQUENCIES, values, 2e4).real == pytest.approx(math.log10(2e4), rel=1e-6)


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
def test_read_complex():
    text = ("1.0e3  1.0  0.5  1.0e3  -2.0  0.0\n"
            "2.0e3  0.8  0.4  2.0e3  -1.0  1.0\n")
    columns = modelfit.read_complex(text, ["a", "b"])
    assert columns["frequency"] == [1e3, 2e3]
    assert columns["a"][1] == complex(0.8, 0.4)
    assert columns["b"][0] == complex(-2.0, 0.0)


@pytest.mark.parametrize("text", [
    "",
    "1.0e3  1.0  0.5  1.0e3  -2.0\n",
    "1.0e3  1.0  0.5  1.0e3  -2.0  nan?\n",
    "2.0e3  1.0  0.5  2.0e3  -2.0  0.0\n1.0e3  1.0  0.5  1.0e3  -2.0  0.0\n",
])
def test_read_complex_garbled(text):
    with pytest.raises(MeasureError):
        modelfit.read_complex(text, ["a", "b"])


def test_band_with_too_few_points():
    with pytest.raises(MeasureError):
        modelfit.conductance_capacitance([1e3, 1e7], [1, 1], 1e4, 1e5)


def test_zero_reference_fails():
    with pytest.raises(MeasureError):
        modelfit.error_pct(1.0, 0.0)


def test_unequal_responses_fail():
    with pytest.raises(MeasureError):
        modelfit.ratio([1, 2], [1])


# ---------------------------------------------------------------------------
# Netlists and spot values
# ---------------------------------------------------------------------------
NETLIST = """* extracted
.subckt kasgyr_core vdd vss hp hn o1a o1b pbias hold fast xg x
X0 vdd pbias xgyr_s5 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=2.5
X1 x hp sky130_fd_pr__cap_mim_m3_1 l=25 w=25 m=24 mult=24
X40 xgyr_gz2 vss sky130_fd_pr__cap_mim_m3_1 l=24 w=24 m=6 mult=6
.ends
.subckt other a b
X1 x hp sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends
"""


def test_device_between_nodes():
    model, rest = modelfit.two_terminal_device(NETLIST, "kasgyr_core", ("hp", "x"),
                                               "sky130_fd_pr__cap_mim_m3_1")
    assert model == "sky130_fd_pr__cap_mim_m3_1"
    assert rest == "l=25 w=25 m=24 mult=24"


def test_device_missing_or_repeated_fails():
    with pytest.raises(MeasureError):
        modelfit.two_terminal_device(NETLIST, "kasgyr_core", ("x", "hn"),
                                     "sky130_fd_pr__cap_mim_m3_1")
    doubled = NETLIST.replace("X40 xgyr_gz2 vss", "X40 hp x")
    with pytest.raises(MeasureError):
        modelfit.two_terminal_device(doubled, "kasgyr_core", ("x", "hp"),
                                     "sky130_fd_pr__cap_mim_m3_1")
    with pytest.raises(MeasureError):
        modelfit.two_terminal_device(NETLIST, "nokit_core", ("x", "hp"),
                                     "sky130_fd_pr__cap_mim_m3_1")


def test_spot_value():
    assert modelfit.spot_value(" 2.0e+07  1.42e-09 \n") == pytest.approx(1.42e-9)


@pytest.mark.parametrize("text", ["", "2e7 1e-9\n3e7 1e-9\n", "2e7 nan?\n", "2e7 -1e-9\n",
                                  "2e7\n"])
def test_spot_value_garbled(text):
    with pytest.raises(MeasureError):
        modelfit.spot_value(text)


def test_lagging_gain():
    response = [21e-6 / (1 + 1j * f / 8e6) for f in FREQUENCIES]
    gain, pole = modelfit.lagging_gain(FREQUENCIES, response, 1e5, 1e6)
    assert gain == pytest.approx(21e-6, rel=1e-3)
    assert pole == pytest.approx(8e6, rel=0.01)


def test_leading_response_fails():
    response = [21e-6 * (1 + 1j * f / 8e6) for f in FREQUENCIES]
    with pytest.raises(MeasureError):
        modelfit.lagging_gain(FREQUENCIES, response, 1e5, 1e6)


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------
def test_ngspice_run_writes_its_output(tmp_path):
    deck = "divider\nV1 a 0 dc 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    modelfit.run_ngspice(str(tmp_path), "divider", deck)
    assert "v(b) = 5.000000e-01" in (tmp_path / "divider.log").read_text()


def test_ngspice_unknown_model_parameter_fails(tmp_path):
    deck = ("card\n.model rmod r rsh=1 nosuchparameter=2\nV1 a 0 dc 1\nR1 a 0 rmod l=1u w=1u\n"
            ".control\nop\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        modelfit.run_ngspice(str(tmp_path), "card", deck)


def test_ngspice_error_fails(tmp_path):
    deck = "broken\nV1 a 0 dc 1\n.control\nop\nlet y = v(nosuchnode)\n.endc\n.end\n"
    with pytest.raises(MeasureError):
        modelfit.run_ngspice(str(tmp_path), "broken", deck)


def test_rooted_includes():
    lines = [".include benches/head.spice", ".include /opt/kit/models.spice",
             "Rload out 0 1k", "* .include benches/comment.spice"]
    rooted = modelfit.rooted_includes(lines, "/work/project")
    assert rooted == [".include /work/project/benches/head.spice", ".include /opt/kit/models.spice",
                      "Rload out 0 1k", "* .include benches/comment.spice"]


def test_parameter_goes_ahead_of_the_control_block():
    lines = ["title", ".param gain_high=0", "X1 a b sub", ".control", "op", ".endc", ".end"]
    changed = modelfit.with_parameter(lines, "gain_high", 1)
    assert changed.index(".param gain_high=1") == changed.index(".control") - 1
    assert changed.index(".param gain_high=1") > changed.index(".param gain_high=0")
    with pytest.raises(MeasureError):
        modelfit.with_parameter(["title", ".end"], "gain_high", 1)
