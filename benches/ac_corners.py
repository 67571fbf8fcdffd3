#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ac_corners.py    gain, -3 dB corners and 10 mA gain change
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402

MIDBAND_HZ = 20e6


def main():
    try:
        columns = measure.read_columns(measure.run_file("response.txt"), ["code12", "code15"])
        frequencies = columns["time"]
        gain, low, high = measure.corners_3db(frequencies, columns["code12"], MIDBAND_HZ)
        gain15, _, _ = measure.corners_3db(frequencies, columns["code15"], MIDBAND_HZ)
    except measure.MeasureError as error:
        sys.exit(f"ac corners: {error}")
    print(f"gain_db = {gain:.4f}")
    if low is not None:
        print(f"f_low_mhz = {low / 1e6:.5g}")
    if high is not None:
        print(f"f_high_mhz = {high / 1e6:.5g}")
    print(f"gain_10ma_db = {gain15:.4f}")
    # A change either way counts, so a rise at 10 mA fails the row as a loss would
    print(f"drop_10ma_db = {abs(gain - gain15):.4f}")


if __name__ == "__main__":
    main()
