# ---------------------------------------------------------------------------
# noise_shares.py    shares of the input noise by block
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402

# The core's share holds its gate resistors as well
GROUPS = {
    "noise_head_bias_nv": ".xana.xhead.",
    "noise_core_nv": ".xana.xcore.",
    "noise_stage2_nv": ".xana.xst2.",
    "noise_gate_nv": ".rgate_",
}

# The extracted core is one flat subcircuit, so its pair and gyrator are told
# apart only where the core is simulated from its schematic
CORE_PARTS = {
    "noise_gyrator_nv": ".xana.xcore.xgyr.",
    "noise_pair_nv": ".xana.xcore.xpair.",
}


def shares():
    table = measure.read_raw(measure.run_file("noise.raw"))
    names = measure.device_totals(table)
    missing = [prefix for prefix in GROUPS.values() if not any(prefix in name for name in names)]
    if missing:
        raise measure.MeasureError(f"noise.raw holds no device under {', '.join(missing)}")
    groups = GROUPS | {label: prefix for label, prefix in CORE_PARTS.items()
                       if any(prefix in name for name in names)}
    return measure.noise_shares(table, groups)
