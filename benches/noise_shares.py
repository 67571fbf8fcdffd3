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
    "noise_core_nv": ".xana.xcore.",
    "noise_stage2_nv": ".xana.xst2.",
}

# The extracted core is one flat subcircuit, so its pair and gyrator are told
# apart only where the core is simulated from its schematic
CORE_PARTS = {
    "noise_gyrator_nv": ".xana.xcore.xgyr.",
    "noise_pair_nv": ".xana.xcore.xpair.",
}


def main():
    try:
        table = measure.read_raw(measure.run_file("noise.raw"))
        names = measure.device_totals(table)
        groups = GROUPS | {label: prefix for label, prefix in CORE_PARTS.items()
                           if any(prefix in name for name in names)}
        shares = measure.noise_shares(table, groups)
    except measure.MeasureError as error:
        sys.exit(f"noise shares: {error}")
    for label, value in shares.items():
        print(f"{label} = {value:.4g}")


if __name__ == "__main__":
    main()
