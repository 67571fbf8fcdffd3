#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# characteristics.py    datasheet min, typical and max table
# ---------------------------------------------------------------------------
"""Write the datasheet's electrical characteristics from two runs.

Usage: characteristics.py SIGNOFF_VALUES CROSSINGS_VALUES OUT CONFIG...
    --signoff-run TEXT --crossings-run TEXT

SIGNOFF_VALUES is the values.csv of the sign-off run (the locked corners
and their mismatch samples), CROSSINGS_VALUES that of make crossings. Each
row's minimum and maximum are taken over both, and its typical value at tt.
"""
import argparse
import os
import statistics
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import results  # noqa: E402


def where_corner(where):
    """The corner of a values.csv place, and whether it is a plain one."""
    words = where.split()
    return words[0], len(words) == 1


def gather(specs, signoff_rows, crossing_rows, crossing_corners):
    """Row name -> list of (value, place) over both runs.

    Rows that name their corners or set conditions of their own are taken
    from the sign-off run alone, because the crossings change exactly those.
    """
    names = {spec["name"] for spec in specs}
    own = {spec["name"] for spec in specs if "corners" in spec or "at" in spec}
    found = {name: [] for name in names}
    for row, crossing in [(r, False) for r in signoff_rows] + [(r, True) for r in crossing_rows]:
        try:
            name, where, value = row["row"], row["where"], float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise measure.MeasureError(f"bad result row: {row!r}") from None
        if value != value:
            raise measure.MeasureError(f"result {name} at {where} is not a number")
        if name not in names:
            continue
        if crossing:
            corner, plain = where_corner(where)
            if name in own or not plain or corner not in crossing_corners:
                continue
        found[name].append((value, where))
    return found


def typical(values):
    """The tt figure, or the median of tt's samples, or None."""
    plain = [value for value, where in values if where == "tt"]
    if plain:
        return plain[0]
    samples = [value for value, where in values if where_corner(where)[0] == "tt"]
    return statistics.median(samples) if samples else None


def source(name, netlists, drawn, model_rows):
    netlist = netlists.get(name, "")
    if name in model_rows:
        return "model"
    if netlist == "schematic" and name in drawn:
        return "extraction"
    if netlist == "configured":
        return "controller in Icarus and OpenROAD"
    return netlist


def limit_text(spec):
    bounds = []
    if "min" in spec:
        bounds.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        bounds.append(f"≤ {spec['max']:g}")
    text = " and ".join(bounds) if bounds else "printed"
    return text + (" (stretch)" if spec.get("stretch") else "")


def table(specs, found, netlists, drawn, model_rows):
    header = ("Parameter", "Min", "Typ", "Max", "Unit", "Limit", "From")
    entries = []
    for spec in specs:
        name = spec["name"]
        values = found.get(name, [])

        # A bar in reStructuredText opens a substitution, as in |Vds|
        about = spec.get("about", name).replace("|", "\\|")
        if not values:
            entries.append((about, "", "", "", spec.get("unit", ""),
                            limit_text(spec), "not measured"))
            continue
        low = min(values, key=lambda item: item[0])
        high = max(values, key=lambda item: item[0])
        middle = typical(values)
        entries.append((about,
                        f"{low[0]:.4g} ({low[1]})",
                        "" if middle is None else f"{middle:.4g}",
                        f"{high[0]:.4g} ({high[1]})",
                        spec.get("unit", ""), limit_text(spec),
                        source(name, netlists, drawn, model_rows)))
    return "\n".join(results.list_table(header, entries)) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("signoff_values")
    parser.add_argument("crossings_values")
    parser.add_argument("out")
    parser.add_argument("configs", nargs="+")
    parser.add_argument("--signoff-run", required=True)
    parser.add_argument("--crossings-run", required=True)
    parser.add_argument("--crossings-config", default="benches/crossings.toml")
    args = parser.parse_args()
    try:
        signoff_rows = measure.read_values(args.signoff_values)
        crossing_rows = measure.read_values(args.crossings_values)
        specs, configs = results.load_configs(args.configs)
        with open(args.crossings_config, "rb") as handle:
            crossing_corners = {corner["name"] for corner in tomllib.load(handle).get("corner", [])}
        if not crossing_corners:
            raise measure.MeasureError(f"{args.crossings_config} names no corner")
        found = gather(specs, signoff_rows, crossing_rows, crossing_corners)
        drawn = results.drawn_rows(specs, configs, os.getcwd())
    except (OSError, tomllib.TOMLDecodeError, measure.MeasureError) as error:
        sys.exit(f"characteristics: {error}")
    netlists = {row["row"]: row.get("netlist", "") for row in signoff_rows}
    model_rows = {spec["name"] for spec in specs
                  if spec["figure"].startswith(results.MODEL_BENCH + ".")}
    text = "\n".join([
        ".. Generated by tools/characteristics.py from the values.csv of these runs:",
        f"   {args.signoff_run}",
        f"   {args.crossings_run}",
        "", table(specs, found, netlists, drawn, model_rows)])
    with open(args.out, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
