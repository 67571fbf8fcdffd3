#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# eye.py    NRZ eye and baseline wander of the read path model
# ---------------------------------------------------------------------------
"""Run the fitted read path model over a long PRBS-15 NRZ pattern.

Usage: eye.py MODEL_SPEC OUT_FOLDER --command TEXT --run TEXT

MODEL_SPEC is the spec folder of a signoff sim run of the model bench, whose
CORNER folders hold the fitted card kasgyr_fit.mod and the printed gain.
Writes OUT_FOLDER/eye.png and OUT_FOLDER/eye.inc.
"""
import argparse
import concurrent.futures
import math
import os
import re
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modelfit  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "kasgyr.osdi")

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
RATES = [100e6, 200e6]
AMPLITUDE = 1e-3             # head source, +-1 mV
BITS = 2 ** 15 - 1           # one period of PRBS-15
SETTLE_BITS = 200            # start-up of the model's servo
STEPS_PER_BIT = 16
EDGE_SHARE = 0.1             # 10-90% edge, share of a bit
SEED = 1
AVERAGE_BITS = 16            # wander plot's running mean
WANDER_PLOT_BITS = 3000
EYE_PLOT_BITS = 200


# ---------------------------------------------------------------------------
# Pattern
# ---------------------------------------------------------------------------
def prbs15(count, seed=SEED):
    """Bits of the x^15 + x^14 + 1 sequence from a fixed non-zero seed."""
    if not 0 < seed < 2 ** 15:
        raise MeasureError("PRBS-15 seed must be 1 to 32767")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | new) & 0x7FFF
        bits.append(new)
    return bits


def pwl_points(bits, period, edge, amplitude):
    """Time and value pairs of an NRZ source with straight edges."""
    level = [amplitude if bit else -amplitude for bit in bits]
    points = [(0.0, level[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * period - edge / 2
            points.append((start, level[index - 1]))
            points.append((start + edge, level[index]))
    return points


# ---------------------------------------------------------------------------
# Eye and wander
# ---------------------------------------------------------------------------
def bit_samples(times, values, period, start_bit, count, phase):
    """Waveform values at start_bit + k + phase bits, interpolated."""
    samples = []
    index = 0
    for k in range(count):
        target = (start_bit + k + phase) * period
        while index < len(times) - 2 and times[index + 1] < target:
            index += 1
        if not times[index] <= target <= times[index + 1]:
            raise MeasureError(f"sample at {target:g} s lies outside the record")
        span = times[index + 1] - times[index]
        share = (target - times[index]) / span if span else 0.0
        samples.append(values[index] + share * (values[index + 1] - values[index]))
    return samples


def eye_height(samples, bits):
    """Lowest one less highest zero at one sampling phase."""
    ones = [value for value, bit in zip(samples, bits) if bit]
    zeros = [value for value, bit in zip(samples, bits) if not bit]
    if not ones or not zeros:
        raise MeasureError("the pattern needs both ones and zeros")
    return min(ones) - max(zeros)


def wander(samples, bits, level):
    """Each sample's departure from its ideal level, +level or -level."""
    return [value - (level if bit else -level) for value, bit in zip(samples, bits)]


def moving_mean(values, count):
    """Means of every run of count consecutive values."""
    if not 0 < count <= len(values):
        raise MeasureError("moving mean longer than its data")
    total = sum(values[:count])
    means = [total / count]
    for index in range(count, len(values)):
        total += values[index] - values[index - count]
        means.append(total / count)
    return means


def best_phase(times, values, period, bits, start_bit, steps=32):
    """Sampling phase, in bits, that opens the eye widest."""
    best = None
    for step in range(steps):
        phase = step / steps
        samples = bit_samples(times, values, period, start_bit, len(bits), phase)
        height = eye_height(samples, bits)
        if best is None or height > best[1]:
            best = (phase, height)
    return best


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
def read_card(folder):
    path = os.path.join(folder, "kasgyr_fit.mod")
    with open(path) as handle:
        card = handle.read()
    if not card.startswith(".model kasgyr_fit kasgyr_read"):
        raise MeasureError(f"{path} is not a fitted model card")
    return card


def single_match(path, pattern):
    """The one value that pattern's group matches in a file's lines."""
    with open(path) as handle:
        found = re.findall(pattern, handle.read(), re.M)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines match {pattern!r}, expected one")
    return float(found[0])


def read_figure(folder, name):
    return single_match(os.path.join(folder, "command.log"), rf"^{name} = (\S+)$")


def read_temperature(folder):
    return single_match(os.path.join(folder, "read.sp"), r"^\.temp (\S+)$")


def trimmed(card):
    """The card with its output offset trimmed out, as in read mode."""
    text, count = re.subn(r"^\+ vos\s*=\s*\S+$", "+ vos  = 0", card, flags=re.M)
    if count != 1:
        raise MeasureError("the card has no single vos line")
    return text


def simulate(card, temperature, rate, bits, work):
    period = 1 / rate
    points = pwl_points(bits, period, EDGE_SHARE * period / 0.8, AMPLITUDE)
    stop = len(bits) * period
    lines = ["kasgyr eye: read path model on a PRBS-15 NRZ pattern",
             f".temp {temperature}", card.rstrip(),
             ".control", f"pre_osdi {OSDI}", ".endc",
             "Rmr   hp   mid  41",
             "Cp    hp   0    1p",
             "Cn    hn   0    1p",
             "Rdc   hn   0    1g",
             "Vsig  mid  hn   pwl("]
    lines += [f"+ {t:.6e} {v:.6e}" for t, v in points]
    lines += ["+ )",
              "NREAD hp hn outp outn kasgyr_fit",
              "Coutp outp 0 0.5p",
              "Coutn outn 0 0.5p",
              ".options num_threads=1 method=gear",
              ".control",
              "save outp outn",
              f"tran {period / STEPS_PER_BIT:.6e} {stop:.6e} 0 {period / STEPS_PER_BIT:.6e}",
              f"linearize v(outp) v(outn)",
              "wrdata eye.txt v(outp)-v(outn)",
              ".endc", ".end"]
    modelfit.run_ngspice(work, "eye", "\n".join(lines) + "\n")
    times, values = [], []
    with open(os.path.join(work, "eye.txt")) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 2:
                raise MeasureError(f"eye.txt line {number}: {len(fields)} fields")
            times.append(float(fields[0]))
            values.append(float(fields[1]))
    return times, values


def analyse(times, values, rate, bits, level):
    period = 1 / rate
    used = bits[SETTLE_BITS:]
    phase, height = best_phase(times, values, period, used, SETTLE_BITS)
    samples = bit_samples(times, values, period, SETTLE_BITS, len(used), phase)
    departures = wander(samples, used, level)
    return {"phase": phase, "height": height, "level": level,
            "wander_pp": max(departures) - min(departures),
            "departures": departures}


# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
def plot(results, traces, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.2), dpi=80)
    for axis, rate in zip(axes[:2], RATES):
        times, values = traces[rate]
        period = 1 / rate
        first = len(times) - EYE_PLOT_BITS * STEPS_PER_BIT
        for start in range(first, len(times) - 2 * STEPS_PER_BIT, STEPS_PER_BIT):
            span = slice(start, start + 2 * STEPS_PER_BIT + 1)
            base = times[start]
            axis.plot([(t - base) / period for t in times[span]],
                      [v * 1e3 for v in values[span]], color="tab:blue",
                      linewidth=0.3, alpha=0.3)
        axis.set_xlabel("time (bits)")
        axis.set_title(f"tt, {rate / 1e6:.0f} Mb/s, last {EYE_PLOT_BITS} bits", fontsize="medium")
    axes[0].set_ylabel("outp - outn (mV)")
    corner, rate = max(((c, r) for c in results for r in RATES),
                       key=lambda key: results[key[0]][key[1]]["wander_pp"])
    departures = results[corner][rate]["departures"][:WANDER_PLOT_BITS]
    times = [(SETTLE_BITS + k) / rate * 1e6 for k in range(len(departures))]
    axes[2].plot(times, [d * 1e3 for d in departures], linewidth=0.2, color="tab:blue")
    mean = moving_mean(departures, AVERAGE_BITS)
    axes[2].plot(times[AVERAGE_BITS - 1:], [d * 1e3 for d in mean], linewidth=0.8,
                 color="tab:orange", label=f"mean of {AVERAGE_BITS} bits")
    axes[2].legend(loc="upper right", fontsize="small")
    axes[2].set_xlabel("time (us)")
    axes[2].set_ylabel("departure from ideal level (mV)")
    axes[2].set_title(f"Wander, {corner}, {rate / 1e6:.0f} Mb/s, first {WANDER_PLOT_BITS} bits",
                      fontsize="medium")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "eye.png"))


def table(results, command, runs):
    lines = [".. Generated by " + command + " (tools/eye.py) from the model bench",
             "   runs below and the model runs that tools/eye.py makes. Do not edit.",
             ""]
    lines += ["     " + run for run in runs]
    lines += ["",
              f"The table below gives the model's eye over one period of PRBS-15 "
              f"({BITS} bits, the first {SETTLE_BITS} left out) with a "
              f"+-{AMPLITUDE * 1e3:g} mV NRZ source in series with the 41 ohm head. "
              "The output offset is trimmed out, as in read mode. The ideal level is the "
              "model's own midband gain times the source, and the wander is the "
              "peak-to-peak departure of the eye-centre samples from it, which holds "
              "baseline wander and intersymbol interference together.",
              "",
              ".. list-table::",
              "   :header-rows: 1",
              "",
              "   * - Corner",
              "     - Rate (Mb/s)",
              "     - Ideal level (mV)",
              "     - Eye height (mV)",
              "     - Eye height (% of ideal)",
              "     - Wander (mV p-p)"]
    for corner in CORNERS:
        for rate in RATES:
            result = results[corner][rate]
            lines += [f"   * - {corner}",
                      f"     - {rate / 1e6:.0f}",
                      f"     - {result['level'] * 1e3:.2f}",
                      f"     - {result['height'] * 1e3:.2f}",
                      f"     - {100 * result['height'] / (2 * result['level']):.1f}",
                      f"     - {result['wander_pp'] * 1e3:.2f}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec")
    parser.add_argument("out")
    parser.add_argument("--command", required=True)
    parser.add_argument("--run", action="append", required=True)
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()

    bits = prbs15(BITS)
    results, traces = {corner: {} for corner in CORNERS}, {}
    try:
        if not os.path.exists(OSDI):
            raise MeasureError(f"{OSDI} is missing (make build compiles the model)")
        setups = {}
        for corner in CORNERS:
            folder = os.path.join(arguments.spec, "model", corner)
            setups[corner] = (trimmed(read_card(folder)), read_temperature(folder),
                              AMPLITUDE * 10 ** (read_figure(folder, "gain_db") / 20))

        def one(key):
            corner, rate = key
            card, temperature, level = setups[corner]
            with tempfile.TemporaryDirectory() as work:
                times, values = simulate(card, temperature, rate, bits, work)
            return key, analyse(times, values, rate, bits, level), (times, values)

        keys = [(corner, rate) for corner in CORNERS for rate in RATES]
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            for (corner, rate), result, trace in pool.map(one, keys):
                results[corner][rate] = result
                if corner == "tt":
                    traces[rate] = trace
                print(f"{corner} {rate / 1e6:.0f} Mb/s: eye {result['height'] * 1e3:.2f} mV, "
                      f"wander {result['wander_pp'] * 1e3:.2f} mV p-p")
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"eye: {error}")
    text = table(results, arguments.command, arguments.run)
    plot(results, traces, arguments.out)
    with open(os.path.join(arguments.out, "eye.inc"), "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
