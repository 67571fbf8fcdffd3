#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# whole_record.py    figures of the whole-circuit wake-up and trim records
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402

COLUMNS = ["out", "head", "pd", "rdy", "vdd", "supply", "ihead", "iref", "hold", "strobe", "first"]
MODES = ("wakeup", "trim", "powerup", "supply_dip")
TONE_HZ = 20e6
MARGIN = 0.2e-6


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        sys.exit("usage: whole_record.py " + "|".join(MODES))
    try:
        columns = measure.read_columns(measure.run_file("record.txt"), COLUMNS)

        # The powerup record is cut shortly before pd falls, because the
        # supply ramp before it would lower the mean supply level.
        if sys.argv[1] == "powerup":
            columns = measure.from_release(columns, columns["vdd"][-1] / 2, MARGIN)

        # The supply-dip record is cut before the fall of its last pd pulse,
        # so that only the wake-up after the dip is measured.
        if sys.argv[1] == "supply_dip":
            columns = measure.from_release(columns, columns["vdd"][-1] / 2, MARGIN, last=True)

        vdd = sum(columns["vdd"]) / len(columns["vdd"])
        if sys.argv[1] == "wakeup":
            figures = measure.wake_up(columns, vdd, TONE_HZ)
            figures["p_active_mw"] = measure.supply_power_mw(columns, 1e-6)
            figures["servo_residue_mv"] = abs(measure.servo_residue_mv(columns, vdd, TONE_HZ))
            figures["i_head_hold_ma"], figures["i_head_final_ma"] = measure.head_current_ma(columns, vdd)
        elif sys.argv[1] == "trim":
            figures = measure.trim_offsets(columns, vdd, TONE_HZ)
            figures["drift_mv"] = abs(measure.drift_after_ready_mv(columns, vdd, TONE_HZ))
        elif sys.argv[1] == "supply_dip":
            wake = measure.wake_up(columns, vdd, TONE_HZ)
            figures = {"wakeup_us": wake["t_wake_us"], "ready_us": wake["t_rdy_us"],
                       "gain_db": wake["gain_db"]}
            _, figures["head_current_read_ma"] = measure.head_current_ma(columns, vdd)
        else:
            figures = measure.wake_up(columns, vdd, TONE_HZ)
            figures.update(measure.trim_offsets(columns, vdd, TONE_HZ))
            figures["servo_residue_mv"] = abs(measure.servo_residue_mv(columns, vdd, TONE_HZ))
            figures["i_head_hold_ma"], figures["i_head_final_ma"] = measure.head_current_ma(columns, vdd)
    except measure.MeasureError as error:
        sys.exit(f"whole record: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
