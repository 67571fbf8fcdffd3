#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# results.py    README results table from a sign-off run
# ---------------------------------------------------------------------------
"""Write the results table of README.md from signoff's values.csv.

Usage: results.py VALUES_CSV README CONFIG_TOML... [--run TEXT] [--rst FILE]
Rows come from every [[spec]] of the listed configuration files.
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
MODEL_BENCH = "model"


def holds(deck, cell, root, seen=None):
    """True where the deck, or a file that it includes, names the cell."""
    seen = set() if seen is None else seen
    path = os.path.join(root, deck)
    if path in seen:
        return False
    seen.add(path)
    with open(path) as handle:
        text = handle.read()
    if cell in text:
        return True
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            if holds(words[1].strip('"'), cell, root, seen):
                return True
    return False


def drawn_rows(specs, configs, root):
    """Rows whose bench simulates a drawn cell, with that cell's name."""
    decks, cells, drawn = {}, {}, []
    for config in configs:
        for bench in config.get("bench", []):
            if "deck" in bench:
                decks[bench["name"]] = bench["deck"]
            elif "cell" in bench:
                listed = bench["cell"]
                cells[bench["name"]] = [listed] if isinstance(listed, str) else list(listed)
        drawn += [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    found = {}
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        for cell in drawn:
            if bench in decks and holds(decks[bench], cell, root):
                found[spec["name"]] = cell
            if cell in cells.get(bench, []):
                found[spec["name"]] = cell
    return found


def table(rows, specs, run, drawn=None):
    limits = {spec["name"]: (spec.get("min"), spec.get("max")) for spec in specs}
    worst = measure.worst_cases(rows, limits)
    netlists = {row["row"]: row.get("netlist", "") for row in rows}
    # signoff calls a bench schematic while any of its blocks is; name the
    # drawn block that it simulates from its extraction
    for name, cell in (drawn or {}).items():
        if netlists.get(name) == "schematic":
            netlists[name] = f"extracted {cell}, other blocks schematic"
    # The model bench's figures come from the Verilog-A model, whose
    # parameters are fitted to those netlists
    for spec in specs:
        if spec["figure"].startswith(MODEL_BENCH + ".") and spec["name"] in netlists:
            netlists[spec["name"]] = "model fitted to " + netlists[spec["name"]]
    lines = [f"Figures from `{run}`, worst over the corners and samples that each row names.", "",
             "| Row | Limit | Worst | Where | Netlist | Status |",
             "|---|---|---|---|---|---|"]
    entries = []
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
            shown = sorted(((float(r["value"]), r["where"]) for r in rows if r["row"] == name), reverse=True)
            if shown:
                value, where = shown[0]
            else:
                entries.append((name, limit, "not measured", "", "", "open"))
                continue
        else:
            value, where = worst[name]
        met = all([("min" not in spec or value >= spec["min"]),
                   ("max" not in spec or value <= spec["max"])])
        status = "stretch" if spec.get("stretch") else ("met" if met else "missed")
        if spec.get("stretch"):
            status += ", met" if met and bounds else (", missed" if bounds else "")
        entries.append((name, limit, f"{value:.4g} {unit}".strip(), where, netlists.get(name, ""), status))
    return lines, entries


def markdown(lines, entries):
    return "\n".join(lines + ["| " + " | ".join(entry) + " |" for entry in entries])


def list_table(header, entries):
    """Lines of a reStructuredText list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for entry in [header] + list(entries):
        lines.append(f"   * - {entry[0]}")
        lines.extend(f"     - {field}" for field in entry[1:])
    return lines


def write_document(path, text):
    """Write beside the target and rename, so a failed write leaves no partial file."""
    partial = path + ".partial"
    with open(partial, "w") as handle:
        handle.write(text)
    os.replace(partial, path)


def load_configs(paths):
    """The configurations and all their [[spec]] rows, in file order."""
    specs, configs = [], []
    for path in paths:
        with open(path, "rb") as handle:
            configs.append(tomllib.load(handle))
        specs.extend(configs[-1].get("spec", []))
    return specs, configs


def restructured(entries, run):
    lines = [f"Figures from ``{run}``, worst over the corners and samples that each row names.", ""]
    lines += list_table(("Row", "Limit", "Worst", "Where", "Netlist", "Status"), entries)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values")
    parser.add_argument("readme")
    parser.add_argument("configs", nargs="+")
    parser.add_argument("--run", default="signoff run signoff/kasgyr.toml")
    parser.add_argument("--rst", help="also write the table as reStructuredText to this file")
    args = parser.parse_args()
    try:
        rows = measure.read_values(args.values)
        specs, configs = load_configs(args.configs)
        drawn = drawn_rows(specs, configs, os.getcwd())
        with open(args.readme) as handle:
            text = handle.read()
    except (OSError, tomllib.TOMLDecodeError, measure.MeasureError) as error:
        sys.exit(f"results: {error}")
    if BEGIN not in text or END not in text:
        sys.exit(f"results: {args.readme} lacks the marker lines")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    lines, entries = table(rows, specs, args.run, drawn)
    with open(args.readme, "w") as handle:
        handle.write(head + BEGIN + "\n" + markdown(lines, entries) + "\n" + END + tail)
    if args.rst:
        with open(args.rst, "w") as handle:
            handle.write(".. Written by tools/results.py from a sign-off run's values.csv.\n\n")
            handle.write(restructured(entries, args.run))


if __name__ == "__main__":
    main()
