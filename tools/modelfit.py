# ---------------------------------------------------------------------------
# modelfit.py    read path model parameters from block responses
# ---------------------------------------------------------------------------
import math
import os
import re
import subprocess

from measure import MeasureError, corners_3db


# ---------------------------------------------------------------------------
# ngspice wrdata files of complex vectors
# ---------------------------------------------------------------------------
def read_complex(text, names):
    """Columns of a wrdata file of complex vectors (frequency, re, im each).

    Returns {"frequency": [...], name: [complex, ...]}.
    """
    width = 3 * len(names)
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"line {number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"line {number}: not a number") from None
    if not rows:
        raise MeasureError("no rows")
    columns = {"frequency": [row[0] for row in rows]}
    for index, name in enumerate(names):
        columns[name] = [complex(row[3 * index + 1], row[3 * index + 2]) for row in rows]
    frequencies = columns["frequency"]
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequency must rise")
    return columns


def ratio(numerator, denominator):
    """Point-by-point quotient of two complex responses."""
    if len(numerator) != len(denominator):
        raise MeasureError("responses of unequal length")
    if any(value == 0 for value in denominator):
        raise MeasureError("division by a zero response")
    return [a / b for a, b in zip(numerator, denominator)]


def _band(frequencies, values, low_hz, high_hz):
    points = [(f, v) for f, v in zip(frequencies, values) if low_hz <= f <= high_hz]
    if len(points) < 2:
        raise MeasureError(f"fewer than two points from {low_hz:g} to {high_hz:g} Hz")
    return points


def at(frequencies, values, target_hz):
    """Complex value at target_hz, interpolated in log frequency."""
    if not frequencies[0] <= target_hz <= frequencies[-1]:
        raise MeasureError(f"{target_hz:g} Hz outside the sweep")
    for i in range(len(frequencies) - 1):
        low, high = frequencies[i], frequencies[i + 1]
        if low <= target_hz <= high:
            share = math.log(target_hz / low) / math.log(high / low)
            return values[i] + share * (values[i + 1] - values[i])
    return values[-1]


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------
def conductance_capacitance(frequencies, admittance, low_hz, high_hz):
    """Least-squares G and C of an admittance G + jwC over a band."""
    points = _band(frequencies, admittance, low_hz, high_hz)
    conductance = sum(y.real for _, y in points) / len(points)
    omegas = [2 * math.pi * f for f, _ in points]
    capacitance = (sum(y.imag * w for (_, y), w in zip(points, omegas))
                   / sum(w * w for w in omegas))
    return conductance, capacitance


def gain_and_pole(frequencies, response, reference_hz):
    """Flat gain at reference_hz and the -3 dB frequency above it.

    Returns (gain, pole_hz). The gain is the magnitude, and the pole is
    None if the response never falls 3 dB within the sweep.
    """
    magnitudes = [abs(value) for value in response]
    if any(value <= 0 for value in magnitudes):
        raise MeasureError("zero response")
    decibels = [20 * math.log10(value) for value in magnitudes]
    gain_db, _, high = corners_3db(frequencies, decibels, reference_hz)
    return 10 ** (gain_db / 20), high


def lagging_gain(frequencies, response, low_hz, phase_hz):
    """Gain and pole of a transfer that lags as a single pole.

    The gain is the magnitude at low_hz, and the pole comes from the phase
    lag at phase_hz. A response that leads there has no such pole.
    """
    gain = abs(at(frequencies, response, low_hz))
    value = at(frequencies, response, phase_hz)
    lag = -math.atan2(value.imag, value.real)
    if not 0 < lag < math.pi / 2:
        raise MeasureError(f"phase lag {math.degrees(lag):.3g} deg at {phase_hz:g} Hz "
                           "is not a single pole's")
    return gain, phase_hz / math.tan(lag)


def integrator(frequencies, impedance, dc_hz, low_hz, high_hz):
    """Fit kint, r0 and tz of a gm-C integrator from its transfer v(g)/v(in).

    The integrator is a transconductance into a node with a resistance r0 to
    ground and a unit capacitor behind a series resistance tz, all scaled so
    that the transfer reads kint / (1/r0 + 1/(tz + 1/(jw))). Its DC gain
    kint r0 is the real part of the inverse transfer at dc_hz, where the
    capacitor's branch adds only w^2 tz. Removing that conductance leaves
    kint (tz + 1/(jw)), which is fitted by least squares over the band.
    Returns (kint in 1/s, r0 in s, tz in s).
    """
    conductance = (1 / at(frequencies, impedance, dc_hz)).real
    if conductance <= 0:
        raise MeasureError(f"integrator DC gain 1/{conductance:g} is not positive")
    dc_gain = 1 / conductance
    points = _band(frequencies, impedance, low_hz, high_hz)
    rest = []
    for f, z in points:
        residue = 1 / z - 1 / dc_gain
        if residue == 0:
            raise MeasureError("integrator response equals its DC gain")
        rest.append((2 * math.pi * f, 1 / residue))
    kint = -sum(w.imag / omega for omega, w in rest) / sum(1 / omega ** 2 for omega, _ in rest)
    if kint <= 0:
        raise MeasureError(f"integrator gain {kint:g} is not positive")
    tz = sum(w.real for _, w in rest) / len(rest) / kint
    if tz <= 0:
        raise MeasureError(f"integrator zero {tz:g} s is not positive")
    return kint, dc_gain / kint, tz


def error_pct(value, reference):
    """Unsigned error of value against reference, in percent."""
    if reference == 0:
        raise MeasureError("zero reference")
    return 100 * abs(value - reference) / abs(reference)


# ---------------------------------------------------------------------------
# Netlists and spot values
# ---------------------------------------------------------------------------
def two_terminal_device(netlist, subckt, nodes, model):
    """Model and parameters of the one device of a kind between two nodes.

    Looks inside subckt of a SPICE netlist for an X instance of model whose
    first two nodes are the given pair, in either order.
    """
    body = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends", netlist,
                     re.S | re.M | re.I)
    if not body:
        raise MeasureError(f"{subckt} is not in the netlist")
    found = []
    for line in body.group(0).splitlines():
        fields = line.split()
        if (len(fields) >= 4 and fields[0][:1].upper() == "X" and fields[3] == model
                and set(fields[1:3]) == set(nodes) and fields[1] != fields[2]):
            found.append(fields[3:])
    if len(found) != 1:
        raise MeasureError(f"expected one {model} between {nodes[0]} and {nodes[1]}, "
                           f"found {len(found)}")
    return found[0][0], " ".join(found[0][1:])


def spot_value(text):
    """The one value of a single-frequency wrdata file."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 2:
        raise MeasureError(f"expected one frequency and one value, found {rows[:2]}")
    try:
        value = float(rows[0][1])
    except ValueError:
        raise MeasureError(f"not a number: {rows[0][1]!r}") from None
    if not value > 0:
        raise MeasureError(f"value {value!r} is not positive")
    return value


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------
def run_ngspice(folder, name, text):
    """Write name.sp into folder and run it there in batch mode.

    An error line, or a model card parameter that the device does not know
    (which ngspice only warns about), fails the run.
    """
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, name + ".log")) as log:
        errors = [line.strip() for line in log
                  if line.startswith("Error") or "unrecognized parameter" in line]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{name} in {folder}: ngspice failed ({result.returncode}): {errors[:1]}")


def rooted_includes(lines, root):
    """Deck lines with each relative .include made absolute under root."""
    rooted = []
    for line in lines:
        match = re.match(r"\.include\s+(\S+)", line)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {os.path.join(root, match.group(1))}"
        rooted.append(line)
    return rooted


def with_parameter(lines, name, value):
    """Deck lines with .param name=value ahead of the first control block.

    ngspice takes the last definition of a parameter, so this overrides the
    deck's own default, which sits above the control block.
    """
    if ".control" not in lines:
        raise MeasureError("the deck has no control block")
    index = lines.index(".control")
    return lines[:index] + [f".param {name}={value:g}"] + lines[index:]
