#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_shares.py    head bias and gyrator shares of the input noise
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402

GROUPS = {
    "noise_head_bias_nv": ".xana.xhead.",
    "noise_gyrator_nv": ".xana.xcore.xgyr.",
    "noise_pair_nv": ".xana.xcore.xpair.",
    "noise_stage2_nv": ".xana.xst2.",
}


def main():
    try:
        shares = measure.noise_shares(measure.read_raw(measure.run_file("noise.raw")), GROUPS)
    except measure.MeasureError as error:
        sys.exit(f"noise shares: {error}")
    for label, value in shares.items():
        print(f"{label} = {value:.4g}")


if __name__ == "__main__":
    main()
