#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# user_figures.py    supply rejection and head current tables
# ---------------------------------------------------------------------------
"""Write the datasheet's supply rejection and head current tables.

Usage: user_figures.py CORNERS SEEDS OUT --command TEXT --run TEXT [--run TEXT]
CORNERS is the spec folder of a run of the psrr and head_codes benches at the
four corners, SEEDS that of a run of psrr over mismatch seeds at tt.
"""
import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from results import write_document  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CURRENT_CORNERS = ["tt", "ss_cold"]
SEED_CORNER = "tt"
CODES = range(16)

SUPPLY = [
    ("psrr_20mhz_db", "20 MHz"),
    ("psrr_100mhz_db", "100 MHz"),
    ("psrr_cm_20mhz_db", "Common mode, 20 MHz"),
    ("psrr_cm_100mhz_db", "Common mode, 100 MHz"),
]
CURRENT = [f"i_head_code{code}_ma" for code in CODES]
SAMPLE = re.compile(r"^(\S+)_sample_(\d+)$")


# ---------------------------------------------------------------------------
# Run logs
# ---------------------------------------------------------------------------
def figures(text, names, where="log"):
    """Values printed as 'name = number' for each of names, exactly once each."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("Error"):
            raise measure.MeasureError(f"{where} line {number}: ngspice reported {line.strip()!r}")
        if "=" not in line:
            continue
        name, value = (part.strip() for part in line.split("=", 1))
        if name not in names:
            continue
        if name in found:
            raise measure.MeasureError(f"{where} line {number}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise measure.MeasureError(f"{where} line {number}: {name} has no number: {value!r}") from None
        if not math.isfinite(found[name]):
            raise measure.MeasureError(f"{where} line {number}: {name} is {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"{where}: no {', '.join(missing)}")
    return found


def run_figures(spec, bench, run, names):
    path = os.path.join(spec, bench, run, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error.strerror}") from None
    return figures(text, names, path)


def samples(spec, bench, corner):
    """Run folder names of the mismatch samples at one corner, by sample number."""
    folder = os.path.join(spec, bench)
    try:
        entries = os.listdir(folder)
    except OSError as error:
        raise measure.MeasureError(f"cannot read {folder}: {error.strerror}") from None
    numbers = {}
    for entry in entries:
        found = SAMPLE.match(entry)
        if found and found.group(1) == corner:
            numbers[int(found.group(2))] = entry
    if len(numbers) < 2:
        raise measure.MeasureError(f"{folder} holds fewer than two samples at {corner}")
    if sorted(numbers) != list(range(1, len(numbers) + 1)):
        raise measure.MeasureError(f"{folder}: samples at {corner} are not numbered 1 to {len(numbers)}")
    return [numbers[k] for k in sorted(numbers)]


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def supply_table(spec):
    names = [name for name, _ in SUPPLY]
    return {corner: run_figures(spec, "psrr", corner, names) for corner in CORNERS}


def seed_spread(spec):
    """Least, mean and greatest of each supply figure over the seeds."""
    names = [name for name, _ in SUPPLY]
    runs = [run_figures(spec, "psrr", run, names) for run in samples(spec, "psrr", SEED_CORNER)]
    spread = {}
    for name in names:
        values = [run[name] for run in runs]
        spread[name] = (min(values), sum(values) / len(values), max(values))
    return spread, len(runs)


def current_table(spec):
    return {corner: run_figures(spec, "head_codes", corner, CURRENT) for corner in CURRENT_CORNERS}


def rounded(value, places):
    # Adding 0.0 turns a rounded -0.0 into 0.0, so the table shows no "-0.00"
    return f"{round(value, places) + 0.0:.{places}f}"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


# The datasheet includes the two halves in different sections
HEAD_MARKER = ".. head current table"


def document(supply, spread, count, currents, command, runs, folders):
    lines = ["..", f"   Generated by {command} (tools/user_figures.py) from the runs below,",
             f"   read from {' and '.join(folders)}. Do not edit.", ""]
    lines += [f"     {run}" for run in runs]
    lines += [""]

    lines += ["The table below gives the supply rejection at each corner without mismatch, as the",
              "gain from the head's signal source to outp - outn over the gain from vdd to",
              "outp - outn, or to the outputs' mean for the common-mode columns, in dB, with the",
              "head at 8 mA, the extracted core and the other blocks' schematics.", ""]
    header = ["Corner"] + [label for _, label in SUPPLY]
    rows = [[corner] + [rounded(supply[corner][name], 1) for name, _ in SUPPLY] for corner in CORNERS]
    lines += list_table(header, rows) + [""]

    lines += [f"Over {count} mismatch seeds at {SEED_CORNER} the supply rejection spans the values "
              "below, in dB.", ""]
    rows = [[label] + [rounded(value, 1) for value in spread[name]] for name, label in SUPPLY]
    lines += list_table(["Figure", "Least", "Mean", "Greatest"], rows) + [""]

    lines += [HEAD_MARKER, ""]
    lines += ["The table below gives the current in the head's 41 ohm stripe at every code of",
              "imr[3:0], with the whole read chain loading the head, the extracted core and the",
              "other blocks' schematics.", ""]
    header = ["Code"] + [f"{corner} (mA)" for corner in CURRENT_CORNERS]
    rows = [[str(code)] + [rounded(currents[corner][CURRENT[code]], 2) for corner in CURRENT_CORNERS]
            for code in CODES]
    lines += list_table(header, rows)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corners")
    parser.add_argument("seeds")
    parser.add_argument("out")
    parser.add_argument("--command", required=True)
    parser.add_argument("--run", action="append", required=True)
    args = parser.parse_args(argv)
    try:
        supply = supply_table(args.corners)
        spread, count = seed_spread(args.seeds)
        currents = current_table(args.corners)
        text = document(supply, spread, count, currents, args.command, args.run,
                        [args.corners, args.seeds])
    except measure.MeasureError as error:
        sys.exit(f"user figures: {error}")

    try:
        write_document(args.out, text)
    except OSError as error:
        sys.exit(f"user figures: cannot write {args.out}: {error.strerror}")


if __name__ == "__main__":
    main()
