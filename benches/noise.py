#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise.py    noise bench with the pair's gate resistance
# ---------------------------------------------------------------------------
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import gate_resistors  # noqa: E402
import measure  # noqa: E402
import modelfit  # noqa: E402
import noise_shares  # noqa: E402

DECK = os.path.join(ROOT, "benches", "noise.spice")

# M1 and M2 as drawn: the flat extraction holds them in the core, the
# schematic in the input pair
PAIR = {
    "cells":   ["kasgyr_core", "kasgyr_inpair"],
    "model":   "sky130_fd_pr__pfet_01v8",
    "width":   20.0,
    "length":  0.2,
    "fingers": 60,
    "gates":   ["x", "hn"],
    "value":   "{rgate} tc1={tc1rsgpu}",
}
FIGURES = ("en_nv",)


def deck_text(netlist):
    """The deck with the corner's header and the given netlist ahead of its body."""
    with open(DECK) as handle:
        title, *body = handle.read().splitlines()
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}"]
    lines += modelfit.rooted_includes(body, ROOT)

    # A row's gain setting comes as an environment variable
    if "SIGNOFF_GAIN_HIGH" in os.environ:
        lines = modelfit.with_parameter(lines, "gain_high", float(os.environ["SIGNOFF_GAIN_HIGH"]))
    return "\n".join(lines) + "\n"


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            netlist = gate_resistors.insert(handle.read(), **PAIR)
        gated = os.path.join(folder, "cells_gated.spice")
        with open(gated, "w") as handle:
            handle.write(netlist)
        modelfit.run_ngspice(folder, "noise", deck_text(gated))
        with open(os.path.join(folder, "noise.log")) as log:
            printed = dict(re.findall(r"^(\w+) = (\S+)$", log.read(), re.MULTILINE))
        missing = [name for name in FIGURES if name not in printed]
        if missing:
            raise measure.MeasureError(f"noise.log lacks {', '.join(missing)}")
        shares = noise_shares.shares()
    except (OSError, gate_resistors.NetlistError, measure.MeasureError) as error:
        sys.exit(f"noise: {error}")
    for name in FIGURES:
        print(f"{name} = {printed[name]}")
    for label, value in shares.items():
        print(f"{label} = {value:.4g}")


if __name__ == "__main__":
    main()
