# ---------------------------------------------------------------------------
# measure.py    measurements on ngspice results and sign-off tables
# ---------------------------------------------------------------------------
import csv
import math
import os
import re


class MeasureError(ValueError):
    """A result file that cannot be read as expected."""


def run_file(name):
    """Text of a file that the bench's deck wrote into its run folder."""
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


# ---------------------------------------------------------------------------
# ngspice ASCII raw files
# ---------------------------------------------------------------------------
def read_raw(text):
    """Return {name: [values]} of the first plot of an ASCII raw file."""
    lines = text.splitlines()
    try:
        count = int(_header(lines, "No. Variables"))
        points = int(_header(lines, "No. Points"))
        start = lines.index("Variables:") + 1
        values_at = next(i for i, line in enumerate(lines) if line.startswith("Values:"))
    except (StopIteration, ValueError) as error:
        raise MeasureError(f"not an ngspice ASCII raw file: {error}") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasureError(f"bad variable line: {line!r}")
        names.append(fields[1])
    numbers = []
    for line in lines[values_at + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise MeasureError(f"bad value line: {line!r}") from None
    if len(numbers) != count * points:
        raise MeasureError(f"expected {count * points} values, found {len(numbers)}")
    table = {name: [] for name in names}
    for point in range(points):
        for index, name in enumerate(names):
            table[name].append(numbers[point * count + index])
    return table


def _header(lines, key):
    for line in lines:
        if line.startswith(key + ":"):
            return line.split(":", 1)[1].strip()
    raise MeasureError(f"missing header {key}")


# ---------------------------------------------------------------------------
# Noise shares
# ---------------------------------------------------------------------------
PART = re.compile(r"(\.(rs|rg|rd|rbsb|rbps|rbpd|rbpb|rbdb|igs|igd|igb|id|1overf)|_(1overf|thermal))$")


def device_totals(table):
    """Output noise power of each device (V^2/Hz at the first point)."""
    totals = {}
    for name, values in table.items():
        if not name.startswith("onoise") or name == "onoise_spectrum" or PART.search(name):
            continue
        totals[name[len("onoise") + 1:]] = values[0]
    if not totals:
        raise MeasureError("no per-device noise in the raw file")
    return totals


def noise_shares(table, groups):
    """Input-referred noise of each group of devices, in nV/rtHz.

    groups maps a label to an instance path prefix (e.g. ".xana.xhead.").
    """
    try:
        output = table["onoise_spectrum"][0]
        inputs = table["inoise_spectrum"][0]
    except (KeyError, IndexError):
        raise MeasureError("raw file lacks onoise_spectrum or inoise_spectrum") from None
    if output <= 0 or inputs <= 0:
        raise MeasureError("noise spectra must be positive")
    gain_squared = output / inputs
    totals = device_totals(table)
    shares = {}
    for label, prefix in groups.items():
        power = sum(value for name, value in totals.items() if prefix in name)
        shares[label] = math.sqrt(power / gain_squared) * 1e9
    return shares


# ---------------------------------------------------------------------------
# Corners of a sampled response
# ---------------------------------------------------------------------------
def corners_3db(frequencies, gains_db, reference_hz):
    """Low and high -3 dB frequencies around the gain at reference_hz.

    Interpolates in log frequency. A side that never drops 3 dB gives None.
    """
    if len(frequencies) != len(gains_db) or len(frequencies) < 2:
        raise MeasureError("frequency and gain lists must match and hold two points")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    if not frequencies[0] <= reference_hz <= frequencies[-1]:
        raise MeasureError("reference frequency outside the sweep")
    reference = _interpolate(frequencies, gains_db, reference_hz)
    level = reference - 3.0
    index = next(i for i, f in enumerate(frequencies) if f >= reference_hz)
    low = high = None
    for i in range(index, 0, -1):
        if gains_db[i - 1] < level <= gains_db[i]:
            low = _crossing(frequencies, gains_db, i - 1, level)
            break
    for i in range(max(index - 1, 0), len(frequencies) - 1):
        if gains_db[i] >= level > gains_db[i + 1]:
            high = _crossing(frequencies, gains_db, i, level)
            break
    return reference, low, high


def _interpolate(frequencies, gains, target):
    for i in range(len(frequencies) - 1):
        if frequencies[i] <= target <= frequencies[i + 1]:
            span = math.log(frequencies[i + 1] / frequencies[i])
            share = math.log(target / frequencies[i]) / span if span else 0.0
            return gains[i] + share * (gains[i + 1] - gains[i])
    return gains[-1]


def _crossing(frequencies, gains, i, level):
    share = (level - gains[i]) / (gains[i + 1] - gains[i])
    return frequencies[i] * (frequencies[i + 1] / frequencies[i]) ** share


# ---------------------------------------------------------------------------
# Worst case over corners
# ---------------------------------------------------------------------------
def worst_cases(rows, limits):
    """Worst value of each row over corners and samples.

    rows: dicts with 'row', 'where' and 'value', as in signoff's values.csv.
    limits: row -> (low, high), either of them None. The worst value is the
    one with the least margin to a bound, so a row bounded on both sides
    takes whichever end comes nearer. Returns row -> (value, where).
    """
    worst = {}
    for row in rows:
        try:
            name, where = row["row"], row["where"]
            value = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"bad result row: {row!r}") from None
        if math.isnan(value):
            raise MeasureError(f"result {name} at {where} is not a number")
        if name not in limits:
            continue
        low, high = limits[name]
        if low is None and high is None:
            continue
        margin = min(value - low if low is not None else math.inf,
                     high - value if high is not None else math.inf)
        held = worst.get(name)
        if held is None or margin < held[2]:
            worst[name] = (value, where, margin)
    return {name: (value, where) for name, (value, where, _) in worst.items()}


def read_values(path):
    """Rows of a signoff values.csv."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasureError(f"{path} holds no rows")
    return rows


# ---------------------------------------------------------------------------
# Whole-circuit records
# ---------------------------------------------------------------------------
def read_columns(text, names):
    """Columns of an ngspice wrdata file (time, value pairs) by name."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise MeasureError(f"line {number}: {len(fields)} fields, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"line {number}: not a number") from None
    if len(rows) < 3:
        raise MeasureError("too few rows")
    columns = {"time": [row[0] for row in rows]}
    for index, name in enumerate(names):
        columns[name] = [row[2 * index + 1] for row in rows]
    times = columns["time"]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("time must rise")
    return columns


def crossings(times, values, level, rising, after=None):
    """Times at which a signal crosses level in the given direction, in order."""
    for i in range(1, len(times)):
        if after is not None and times[i] <= after:
            continue
        a, b = values[i - 1], values[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            yield times[i - 1] + (level - a) / (b - a) * (times[i] - times[i - 1])


def edge(times, values, level, rising, after=None):
    """First time a signal crosses level in the given direction, or None."""
    return next(crossings(times, values, level, rising, after), None)


def windows(times, values, period):
    """Mean and peak amplitude of each one-period window, by its end time."""
    step = times[1] - times[0]
    size = max(int(round(period / step)), 2)
    ends, means, amplitudes = [], [], []
    for end in range(size, len(values) + 1):
        chunk = values[end - size:end]
        mean = sum(chunk) / size
        power = sum((value - mean) ** 2 for value in chunk) / size
        ends.append(times[end - 1])
        means.append(mean)
        amplitudes.append(math.sqrt(2 * power))
    return ends, means, amplitudes


def last_outside(ends, values, final, tolerance, relative_db=False):
    """End time of the last window whose value is outside the band, or None."""
    last = None
    for end, value in zip(ends, values):
        if relative_db:
            outside = value <= 0 or abs(20 * math.log10(value / final)) > tolerance
        else:
            outside = abs(value - final) > tolerance
        if outside:
            last = end
    return last


def wake_up(columns, vdd, tone_hz, settle_mv=5.0, band_db=1.0):
    """Wake-up time, final gain and DC of the differential output.

    columns holds time, out (differential output), head (differential head
    voltage), pd and rdy on a uniform time grid. The wake-up time runs from
    pd's fall to the latest of rdy's rise, the end of the last one-period
    window whose output amplitude is more than band_db from its final value,
    and the end of the last window whose mean is more than settle_mv from its
    final value.
    """
    times = columns["time"]
    steps = [b - a for a, b in zip(times, times[1:])]
    if max(steps) - min(steps) > 1e-3 * steps[0]:
        raise MeasureError("the record must be on a uniform time grid")
    released = edge(times, columns["pd"], vdd / 2, rising=False)
    if released is None:
        raise MeasureError("pd never falls")
    ready = edge(times, columns["rdy"], vdd / 2, rising=True, after=released)
    if ready is None:
        raise MeasureError("rdy never rises after pd falls")
    period = 1.0 / tone_hz
    ends, means, amplitudes = windows(times, columns["out"], period)
    _, _, head_amplitudes = windows(times, columns["head"], period)
    final_mean, final_amplitude = means[-1], amplitudes[-1]
    if final_amplitude <= 0 or head_amplitudes[-1] <= 0:
        raise MeasureError("no tone at the end of the record")
    late_amplitude = last_outside(ends, amplitudes, final_amplitude, band_db, relative_db=True)
    late_mean = last_outside(ends, means, final_mean, settle_mv * 1e-3)
    latest = max(t for t in (ready, late_amplitude, late_mean) if t is not None)
    if latest >= ends[-1] - period:
        raise MeasureError("the output had not settled by the end of the record")
    return {
        "t_wake_us": (latest - released) * 1e6,
        "t_rdy_us": (ready - released) * 1e6,
        "gain_db": 20 * math.log10(final_amplitude / head_amplitudes[-1]),
        "out_dc_mv": final_mean * 1e3,
    }


def from_release(columns, level, margin, last=False):
    """The record from margin seconds before pd's first (or last) fall through level.

    A record that starts with a supply ramp is cut at the first fall, so that
    the wake-up and trim measures see only the part after the supply has
    settled. One with an earlier wake-up, as around a supply dip, is cut at
    the last.
    """
    times = columns["time"]
    released = None
    for released in crossings(times, columns["pd"], level, rising=False):
        if not last:
            break
    if released is None:
        raise MeasureError("pd never falls")
    start = released - margin
    if start < times[0]:
        raise MeasureError("pd falls too early to keep the margin before it")
    first = next(i for i, t in enumerate(times) if t >= start)
    return {name: values[first:] for name, values in columns.items()}


def first_strobe(columns, vdd):
    strobe = edge(columns["time"], columns["strobe"], vdd / 2, rising=True)
    if strobe is None:
        raise MeasureError("the comparator was never strobed")
    return strobe


def mean_between(times, values, start, stop):
    chunk = [v for t, v in zip(times, values) if start <= t <= stop]
    if not chunk:
        raise MeasureError(f"no samples between {start} and {stop}")
    return sum(chunk) / len(chunk)


def trim_offsets(columns, vdd, tone_hz):
    """Output offset at the end of the record and just before the search.

    The raw offset is the mean output over the tone period that ends at the
    first strobe, with the DAC at midscale.
    """
    times = columns["time"]
    period = 1.0 / tone_hz
    strobe = first_strobe(columns, vdd)
    if times[-1] - times[0] < 2 * period or strobe - times[0] < period:
        raise MeasureError("record too short")
    final = mean_between(times, columns["out"], times[-1] - period, times[-1])
    raw = mean_between(times, columns["out"], strobe - period, strobe)
    return {"offset_mv": abs(final) * 1e3, "offset_raw_mv": abs(raw) * 1e3,
            "offset_signed_mv": final * 1e3}


def drift_after_ready_mv(columns, vdd, tone_hz, delay=0.2e-6):
    """Output DC at the end of the record less its DC shortly after rdy.

    Both are means over one tone period, the early one starting delay after
    rdy's rise, so the tone averages out.
    """
    times = columns["time"]
    period = 1.0 / tone_hz
    ready = edge(times, columns["rdy"], vdd / 2, rising=True)
    if ready is None:
        raise MeasureError("rdy never rises")
    if ready + delay + period > times[-1] - period:
        raise MeasureError("record too short after rdy")
    early = mean_between(times, columns["out"], ready + delay, ready + delay + period)
    final = mean_between(times, columns["out"], times[-1] - period, times[-1])
    return (final - early) * 1e3


def supply_power_mw(columns, span):
    """Mean supply power over the last span seconds, without head and iref.

    supply is the supply source's own current, negative while it delivers.
    """
    times = columns["time"]
    if times[-1] - times[0] < span:
        raise MeasureError("the record is shorter than the power span")
    power = [v * (-i - h - r) for v, i, h, r in
             zip(columns["vdd"], columns["supply"], columns["ihead"], columns["iref"])]
    return mean_between(times, power, times[-1] - span, times[-1]) * 1e3


def servo_residue_mv(columns, vdd, tone_hz):
    """First-stage servo error at the first strobe, referred to the output.

    The first-stage error is its differential output at the first strobe less
    its final mean, and the second stage's gain comes from the tone.
    """
    times = columns["time"]
    period = 1.0 / tone_hz
    strobe = first_strobe(columns, vdd)
    _, _, out_amplitudes = windows(times, columns["out"], period)
    _, first_means, first_amplitudes = windows(times, columns["first"], period)
    if first_amplitudes[-1] <= 0:
        raise MeasureError("no tone at the first stage")
    gain = out_amplitudes[-1] / first_amplitudes[-1]
    at_strobe = mean_between(times, columns["first"], strobe - 2e-9, strobe)
    return (at_strobe - first_means[-1]) * gain * 1e3


def head_current_ma(columns, vdd):
    """Head current just before hold opens and at the end of the record."""
    times = columns["time"]
    hold = edge(times, columns["hold"], vdd / 2, rising=False)
    if hold is None:
        raise MeasureError("hold never opens")
    at_hold = mean_between(times, columns["ihead"], hold - 2e-9, hold)
    final = mean_between(times, columns["ihead"], times[-1] - 1e-7, times[-1])
    return at_hold * 1e3, final * 1e3
