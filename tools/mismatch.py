#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mismatch.py    offset distribution of a long mismatch run
# ---------------------------------------------------------------------------
"""Summarise the trimmed and raw offsets of a trim run over many seeds.

Usage: mismatch.py VALUES_CSV COMMAND [--limit MV] > doc/mismatch.rst
"""
import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROWS = ("offset", "offset_high", "offset_raw")
TRIMMED = ("offset", "offset_high")
WHERE = re.compile(r"^(\S+(?: \S+=\S+)*) sample (\d+)$")


def distribution(rows, limit):
    """Worst, mean, sigma, count and misses of each offset row at each corner."""
    samples = {}
    for row in rows:
        if row["row"] not in ROWS:
            continue
        found = WHERE.match(row["where"].strip())
        if not found:
            raise measure.MeasureError(f"unreadable place '{row['where']}' of row {row['row']}")
        try:
            value = float(row["value"])
        except ValueError:
            raise measure.MeasureError(f"unreadable value '{row['value']}' of row {row['row']}") from None
        samples.setdefault((row["row"], found.group(1)), []).append(value)
    if not samples:
        raise measure.MeasureError("no offset rows with samples")
    table = {}
    for key, values in samples.items():
        if len(values) < 2:
            raise measure.MeasureError(f"row {key[0]} at {key[1]} has fewer than two samples")
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        table[key] = {"worst": max(values), "mean": mean, "sigma": sigma, "count": len(values),
                      "misses": sum(1 for v in values if v > limit)}
    return table


def document(table, command, limit):
    lines = [
        "..",
        "   Written by tools/mismatch.py from the run below. Do not edit.",
        "",
        "The run below took the trim bench over fixed mismatch seeds, outside CI:",
        "",
        "::",
        "",
        f"   {command}",
        "",
        "The table gives the trimmed offset in the normal and the high gain setting",
        "(rows offset and offset_high) and the offset before trim in the normal setting",
        f"(row offset_raw) at each corner, in mV, and the trimmed samples over {limit:g} mV.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Corner",
        "     - Samples",
        "     - Worst",
        "     - Mean",
        "     - Sigma",
        "     - Misses",
    ]
    for name in ROWS:
        places = [corner for row, corner in table if row == name]
        if not places:
            raise measure.MeasureError(f"row {name} has no samples")
        for corner in sorted(places):
            entry = table[(name, corner)]
            misses = str(entry["misses"]) if name in TRIMMED else ""
            lines += [f"   * - {name}", f"     - {corner}", f"     - {entry['count']}",
                      f"     - {entry['worst']:.2f}", f"     - {entry['mean']:.2f}",
                      f"     - {entry['sigma']:.2f}", f"     - {misses}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values")
    parser.add_argument("command")
    parser.add_argument("--limit", type=float, default=20.0)
    args = parser.parse_args()
    try:
        table = distribution(measure.read_values(args.values), args.limit)
        sys.stdout.write(document(table, args.command, args.limit))
    except (OSError, measure.MeasureError) as error:
        sys.exit(f"mismatch: {error}")


if __name__ == "__main__":
    main()
