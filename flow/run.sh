#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh    controller through the stock ORFS flow
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/kasgyr_ctrl/base
logs=$work/logs/sky130hd/kasgyr_ctrl/base
export TMPDIR=/tmp

flow() {
    make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$(nproc)" "$@"
}

setting() {
    flow -s "print-$1" | sed -n "s/^$1: //p"
}

# Fresh flow
# Start empty each time: make tracks the RTL and the SDC but not config.mk.
rm -rf "$work"
mkdir -p "$work"

if ! flow finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

# Final timing at both corners
cat > "$work/final_timing.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $(setting SLOW_LIB_FILES)
read_liberty -corner fast $(setting FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $root/flow/kasgyr_ctrl.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -violators
puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"
TCL
openroad -exit -no_init -threads "$(nproc)" "$work/final_timing.tcl" > "$work/final_timing.log" 2>&1 || true

# Figures
status=0
for name in setup_slack_ns hold_slack_ns; do
    line=$(grep -E "^$name = -?[0-9]+\.[0-9]+$" "$work/final_timing.log" | tail -n 1 || true)
    if [ -n "$line" ]; then echo "$line"; else echo "$name unread, log in $work/final_timing.log" >&2; status=1; fi
done

violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$logs/5_2_route.json" 2> /dev/null || true)
if [ -n "$violations" ]; then echo "route_violations = $violations"; else echo "route_violations unread" >&2; status=1; fi

exit $status
