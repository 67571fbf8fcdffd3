#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py    model fit from block benches, and its check
# ---------------------------------------------------------------------------
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure  # noqa: E402
import modelfit  # noqa: E402
from measure import MeasureError  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")
OSDI = os.path.join(ROOT, "build", "kasgyr.osdi")
PARAMETERS = "kasgyr_fit.mod"

MIDBAND_HZ = 20e6
FLAT_HZ = 1e6
INTEGRATOR_DC_HZ = 1e3
INTEGRATOR_BAND_HZ = (1e5, 2e6)
INPUT_BAND_HZ = (5e4, 5e5)

METER_OHM = 1.0
HEAD_BIAS = re.compile(r"\.xhead\.")
FRONT = ["x", "o1", "out", "g", "gyrator", "drive"]

# Parameters fitted again in the high gain setting, and their names there
HIGH_SETTING = {"a2": "a2h", "fp2": "fp2h", "en": "enh", "vos": "vosh"}


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def deck_text(name, kit=True, prelude=""):
    """A block deck with the corner's header and netlist ahead of its body."""
    with open(os.path.join(DECKS, name + ".spice")) as handle:
        title, *body = handle.read().splitlines()
    lines = [title]
    if kit:
        lines += [f".include {os.environ['SIGNOFF_HEADER']}",
                  f".include {os.environ['SIGNOFF_NETLIST']}"]
    else:
        lines += [f".temp {os.environ['SIGNOFF_TEMP']}"]
    lines += prelude.splitlines()
    lines += modelfit.rooted_includes(body, ROOT)
    return "\n".join(lines) + "\n"


def in_high_setting(text):
    """The deck with gsel high."""
    return "\n".join(modelfit.with_parameter(text.splitlines(), "gain_high", 1)) + "\n"


def simulate(name, text, outputs):
    """Run one deck in the run folder and return its output files' text."""
    modelfit.run_ngspice(os.environ["SIGNOFF_DIR"], name, text)
    return {output: measure.run_file(output) for output in outputs}


def op_values(name):
    values = {}
    with open(os.path.join(os.environ["SIGNOFF_DIR"], name + ".log")) as log:
        for line in log:
            match = re.match(r"(\w+) = (\S+)$", line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------
def coupling_capacitor():
    """Cc at this corner: the core's MIM between x and hp, alone."""
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    model, rest = modelfit.two_terminal_device(netlist, "kasgyr_core", ("x", "hp"),
                                               "sky130_fd_pr__cap_mim_m3_1")
    text = "\n".join([
        "kasgyr model fit: coupling capacitor",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f"XCC top 0 {model} {rest}",
        "Vdrive top 0 dc 0 ac 1",
        ".control",
        f"ac lin 1 {FLAT_HZ} {FLAT_HZ}",
        "wrdata capacitor.txt i(vdrive)",
        ".endc",
        ".end",
    ]) + "\n"
    data = simulate("capacitor", text, ["capacitor.txt"])
    current = modelfit.read_complex(data["capacitor.txt"], ["i"])["i"][0]
    return abs(current.imag) / (2 * math.pi * FLAT_HZ)


def front_end(name, text):
    """Fit the input network, the pair and the gyrator."""
    data = simulate(name, text,
                    ["drive_x.txt", "head_to_x.txt", "noise_amplifier.txt",
                     "noise_gyrator.txt", "noise_x.raw"])
    op = op_values(name)
    columns = modelfit.read_complex(data["drive_x.txt"], FRONT)
    frequencies = columns["frequency"]
    drive = columns["x"]
    fit = {}

    # Input network seen from x, gyrator disconnected
    admittance = [-value for value in modelfit.ratio(columns["drive"], drive)]
    conductance, capacitance = modelfit.conductance_capacitance(
        frequencies, admittance, *INPUT_BAND_HZ)
    if conductance <= 0:
        raise MeasureError(f"conductance at x {conductance:g} S is not positive")
    fit["rb"] = 1 / conductance
    fit["ctotal"] = capacitance

    # Stages
    stage1 = modelfit.ratio(columns["o1"], drive)
    stage2 = modelfit.ratio(columns["out"], columns["o1"])
    fit["a1"], fit["fp1"] = modelfit.gain_and_pole(frequencies, stage1, FLAT_HZ)
    fit["a2"], fit["fp2"] = modelfit.gain_and_pole(frequencies, stage2, FLAT_HZ)
    if fit["fp1"] is None or fit["fp2"] is None:
        raise MeasureError("a stage's pole lies beyond the sweep")

    # Gyrator: integrator into g, transconductor from g into x
    integrator = modelfit.ratio(columns["g"], columns["o1"])
    fit["kint"], fit["r0"], fit["tz"] = modelfit.integrator(
        frequencies, integrator, INTEGRATOR_DC_HZ, *INTEGRATOR_BAND_HZ)
    fit["g5"], fit["fp5"] = modelfit.lagging_gain(
        frequencies, modelfit.ratio(columns["gyrator"], columns["g"]), INTEGRATOR_BAND_HZ[0], FLAT_HZ)

    # The loop must be negative: current into x against x's own swing
    loop = modelfit.at(frequencies, modelfit.ratio(columns["gyrator"], drive), INTEGRATOR_DC_HZ)
    if loop.real >= 0:
        raise MeasureError(f"gyrator feeds x with its own sign ({loop:.3g})")

    # Noise: the amplifier's referred to x, the gyrator's into x, and the
    # head bias's as the current across the head that gives its share at x
    fit["en"] = modelfit.spot_value(data["noise_amplifier.txt"])
    fit["ig"] = modelfit.spot_value(data["noise_gyrator.txt"]) / METER_OHM
    shares = measure.device_totals(measure.read_raw(data["noise_x.raw"]))
    head_bias = [power for device, power in shares.items() if HEAD_BIAS.search(device)]
    if not head_bias:
        raise MeasureError("no head bias device in the noise at x")
    transfer = modelfit.read_complex(data["head_to_x.txt"], ["v"])["v"][0]
    fit["ib"] = math.sqrt(sum(head_bias)) / abs(transfer)

    # Offset and level before trim
    for name in ("out_diff_mv", "out_cm_v"):
        if name not in op:
            raise MeasureError(f"{name} not printed by the front-end deck")
    fit["vos"] = op["out_diff_mv"] / 1e3
    fit["vcm"] = op["out_cm_v"]
    return fit


# ---------------------------------------------------------------------------
# Read path, transistors against model
# ---------------------------------------------------------------------------
def response(name, text):
    data = simulate(name, text, ["response.txt", "noise.txt"])
    columns = measure.read_columns(data["response.txt"], ["gain"])
    gain, low, high = measure.corners_3db(columns["time"], columns["gain"], MIDBAND_HZ)
    if low is None or high is None:
        raise MeasureError(f"{name}: a -3 dB corner lies beyond the sweep")
    return {"gain_db": gain, "f_low": low, "f_high": high, "en": modelfit.spot_value(data["noise.txt"])}


def model_card(fit, gain_high=0):
    names = ["cc", "cx", "rb", "a1", "fp1", "kint", "r0", "tz", "g5", "fp5", "a2", "fp2",
             "a2h", "fp2h", "en", "enh", "ib", "ig", "vos", "vosh", "vcm"]
    return (".model kasgyr_fit kasgyr_read\n"
            + f"+ gain_high = {gain_high}\n"
            + "".join(f"+ {name:5s}= {fit[name]:.6e}\n" for name in names))


def main():
    try:
        fit = front_end("front", deck_text("front"))
        high = front_end("front_high", in_high_setting(deck_text("front")))
        for name, name_high in HIGH_SETTING.items():
            fit[name_high] = high[name]
        fit["cc"] = coupling_capacitor()
        fit["cx"] = fit["ctotal"] - fit["cc"]
        if fit["cx"] < 0:
            raise MeasureError(f"capacitance at x {fit['ctotal']:.4g} F is below Cc {fit['cc']:.4g} F")
        card = model_card(fit)
        with open(os.path.join(os.environ["SIGNOFF_DIR"], PARAMETERS), "w") as handle:
            handle.write(card)
        if not os.path.exists(OSDI):
            raise MeasureError(f"{OSDI} is missing (make build compiles the model)")
        load = f".control\npre_osdi {OSDI}\n.endc\n"
        transistors = response("chain", deck_text("chain"))
        transistors_high = response("chain_high", in_high_setting(deck_text("chain")))
        model = response("read", deck_text("read", kit=False, prelude=card + load))
        model_high = response("read_high", deck_text("read", kit=False,
                                                     prelude=model_card(fit, 1) + load))
    except (MeasureError, OSError, KeyError) as error:
        sys.exit(f"model: {error}")

    # Fitted parameters
    inductance = 1 / (fit["a1"] * fit["kint"] * fit["g5"])
    print(f"a1 = {fit['a1']:.4f}")
    print(f"fp1_mhz = {fit['fp1'] / 1e6:.4g}")
    print(f"a2 = {fit['a2']:.4f}")
    print(f"fp2_mhz = {fit['fp2'] / 1e6:.4g}")
    print(f"a2_high = {fit['a2h']:.4f}")
    print(f"fp2_high_mhz = {fit['fp2h'] / 1e6:.4g}")
    print(f"cc_pf = {fit['cc'] * 1e12:.4g}")
    print(f"cx_pf = {fit['cx'] * 1e12:.4g}")
    print(f"rb_kohm = {fit['rb'] / 1e3:.4g}")
    print(f"kint_per_us = {fit['kint'] / 1e6:.4g}")
    print(f"integrator_dc_gain = {fit['kint'] * fit['r0']:.4g}")
    print(f"tz_ns = {fit['tz'] * 1e9:.4g}")
    print(f"g5_us = {fit['g5'] * 1e6:.4g}")
    print(f"fp5_mhz = {fit['fp5'] / 1e6:.4g}")
    print(f"l_mh = {inductance * 1e3:.4g}")
    print(f"en_amplifier_nv = {fit['en'] * 1e9:.4g}")
    print(f"ib_head_pa = {fit['ib'] * 1e12:.4g}")
    print(f"ig_gyrator_pa = {fit['ig'] * 1e12:.4g}")
    print(f"offset_raw_mv = {fit['vos'] * 1e3:.4g}")

    # Model against transistors
    print(f"gain_db = {model['gain_db']:.4f}")
    print(f"gain_transistors_db = {transistors['gain_db']:.4f}")
    print(f"f_low_mhz = {model['f_low'] / 1e6:.5g}")
    print(f"f_low_transistors_mhz = {transistors['f_low'] / 1e6:.5g}")
    print(f"f_high_mhz = {model['f_high'] / 1e6:.5g}")
    print(f"f_high_transistors_mhz = {transistors['f_high'] / 1e6:.5g}")
    print(f"en_nv = {model['en'] * 1e9:.4g}")
    print(f"en_transistors_nv = {transistors['en'] * 1e9:.4g}")
    print(f"f_low_error_pct = {modelfit.error_pct(model['f_low'], transistors['f_low']):.3f}")

    # The same in the high gain setting
    print(f"gain_high_db = {model_high['gain_db']:.4f}")
    print(f"gain_high_transistors_db = {transistors_high['gain_db']:.4f}")
    print(f"f_low_high_mhz = {model_high['f_low'] / 1e6:.5g}")
    print(f"f_low_high_transistors_mhz = {transistors_high['f_low'] / 1e6:.5g}")
    print(f"f_high_high_mhz = {model_high['f_high'] / 1e6:.5g}")
    print(f"f_high_high_transistors_mhz = {transistors_high['f_high'] / 1e6:.5g}")
    print(f"en_high_nv = {model_high['en'] * 1e9:.4g}")
    print(f"en_high_transistors_nv = {transistors_high['en'] * 1e9:.4g}")
    step = model_high["gain_db"] - model["gain_db"]
    step_transistors = transistors_high["gain_db"] - transistors["gain_db"]
    print(f"gain_step_db = {step:.4f}")
    print(f"gain_step_transistors_db = {step_transistors:.4f}")
    print(f"gain_step_error_db = {abs(step - step_transistors):.4f}")
    print(f"f_low_error_high_pct = "
          f"{modelfit.error_pct(model_high['f_low'], transistors_high['f_low']):.3f}")


if __name__ == "__main__":
    main()
