#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py    datasheet curves from a sign-off run
# ---------------------------------------------------------------------------
"""Draw the datasheet's gain and wake-up curves from a sign-off run folder.

Usage: plots.py SPEC_FOLDER OUT_FOLDER
SPEC_FOLDER is build/signoff/kasgyr/spec after a run.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

SHOWN = ["tt", "ss_cold", "ff_hot"]
RECORD = ["out", "head", "pd", "rdy", "vdd", "supply", "ihead", "iref", "hold", "strobe", "first"]


def gain_plot(spec, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.4), dpi=100, sharex=True)
    for corner in SHOWN:
        with open(os.path.join(spec, "ac", corner, "response.txt")) as handle:
            columns = measure.read_columns(handle.read(), ["code12", "code15"])
        top.semilogx(columns["time"], columns["code12"], label=corner)
        with open(os.path.join(spec, "noise", corner, "spectrum.txt")) as handle:
            columns = measure.read_columns(handle.read(), ["noise"])
        bottom.loglog(columns["time"], [value * 1e9 for value in columns["noise"]], label=corner)
    top.set_xlim(1e5, 1e9)
    top.set_ylim(0, 32)
    top.set_ylabel("gain (dB)")
    top.set_title("Gain and input noise, head at 8 mA, extracted core")
    bottom.set_ylim(1, 30)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("input noise (nV/rtHz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(loc="lower center" if axis is top else "upper right")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "gain.png"))


def wakeup_plot(spec, out):
    with open(os.path.join(spec, "wakeup", "tt", "record.txt")) as handle:
        columns = measure.read_columns(handle.read(), RECORD)
    time = [t * 1e6 for t in columns["time"]]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    top.plot(time, [v * 1e3 for v in columns["out"]], linewidth=0.6)
    top.set_ylabel("outp - outn (mV)")
    top.set_ylim(-300, 300)
    top.set_title("Wake-up at tt, extracted core, pd falls at 0.2 us")
    for name, offset in (("pd", 0.0), ("hold", 2.2), ("strobe", 4.4), ("rdy", 6.6)):
        bottom.plot(time, [v + offset for v in columns[name]], linewidth=0.8, label=name)
    bottom.set_yticks([])
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", ncol=4, fontsize="small")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "wakeup.png"))


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    spec, out = sys.argv[1:]
    try:
        gain_plot(spec, out)
        wakeup_plot(spec, out)
    except (OSError, measure.MeasureError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
