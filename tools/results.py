#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# results.py    README results table from a sign-off run
# ---------------------------------------------------------------------------
"""Write the results table of README.md from signoff's values.csv.

Usage: results.py VALUES_CSV LIMITS_TOML README [--run TEXT]
The table between the two marker lines of README is replaced.
"""
import argparse
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

BEGIN = "<!-- results begin: written by tools/results.py -->"
END = "<!-- results end -->"


def table(rows, specs, run):
    limits = {}
    for spec in specs:
        if "min" in spec and "max" not in spec:
            limits[spec["name"]] = "min"
        elif "max" in spec:
            limits[spec["name"]] = "max"
    worst = measure.worst_cases(rows, limits)
    netlists = {row["row"]: row.get("netlist", "") for row in rows}
    lines = [f"Figures from `{run}`, worst over the corners and samples that each row names.", "",
             "| Row | Limit | Worst | Where | Netlist | Status |",
             "|---|---|---|---|---|---|"]
    for spec in specs:
        name = spec["name"]
        unit = spec.get("unit", "")
        bounds = []
        if "min" in spec:
            bounds.append(f"≥ {spec['min']}")
        if "max" in spec:
            bounds.append(f"≤ {spec['max']}")
        limit = " and ".join(bounds) + (f" {unit}" if bounds and unit else "") if bounds else "printed"
        if name not in worst:
            shown = [r for r in rows if r["row"] == name]
            if shown:
                value, where = float(shown[0]["value"]), shown[0]["where"]
            else:
                lines.append(f"| {name} | {limit} | not measured | | | open |")
                continue
        else:
            value, where = worst[name]
        met = all([("min" not in spec or value >= spec["min"]),
                   ("max" not in spec or value <= spec["max"])])
        status = "stretch" if spec.get("stretch") else ("met" if met else "missed")
        if spec.get("stretch"):
            status += ", met" if met and bounds else (", missed" if bounds else "")
        lines.append(f"| {name} | {limit} | {value:.4g} {unit} | {where} | {netlists.get(name, '')} | {status} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values")
    parser.add_argument("limits")
    parser.add_argument("readme")
    parser.add_argument("--run", default="signoff run signoff/kasgyr.toml")
    args = parser.parse_args()
    try:
        rows = measure.read_values(args.values)
        with open(args.limits, "rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
        with open(args.readme) as handle:
            text = handle.read()
    except (OSError, tomllib.TOMLDecodeError, measure.MeasureError) as error:
        sys.exit(f"results: {error}")
    if BEGIN not in text or END not in text:
        sys.exit(f"results: {args.readme} lacks the marker lines")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    with open(args.readme, "w") as handle:
        handle.write(head + BEGIN + "\n" + table(rows, specs, args.run) + "\n" + END + tail)


if __name__ == "__main__":
    main()
