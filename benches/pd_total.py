#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pd_total.py    power-down current with the controller's leakage estimate
# ---------------------------------------------------------------------------
# ngspice sees the controller only as Icarus, so its cells draw nothing in the
# pd bench. Their leakage is estimated from the kit's Liberty at
# ff_100C_1v95 on a Yosys mapping of the RTL, and added to the analog figure.
import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib")


def figure(text, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        sys.exit(f"pd total: expected one '{name}' line in run.log, found {len(found)}")
    return float(found[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            analog = figure(handle.read(), "i_pd_analog_ua")
    except OSError as error:
        sys.exit(f"pd total: {error}")

    netlist = os.path.join(folder, "ctrl_mapped.v")
    script = (f"read_liberty -lib {LIBERTY}; read_slang {ROOT}/rtl/kasgyr_ctrl.sv --top kasgyr_ctrl; "
              f"synth -top kasgyr_ctrl -flatten; dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY}; "
              f"opt_clean; write_verilog -noattr {netlist}")
    mapped = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                            env=dict(os.environ, TMPDIR="/tmp"))
    if mapped.returncode != 0:
        sys.exit(f"pd total: yosys failed\n{mapped.stderr[-2000:]}")
    leak = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "leakage.py"), netlist,
                           "--liberty", LIBERTY], capture_output=True, text=True)
    if leak.returncode != 0:
        sys.exit(f"pd total: leakage estimate failed\n{leak.stdout}{leak.stderr}")
    controller = figure(leak.stdout, "ctrl_leakage_ua")

    print("# controller leakage is an estimate from the ff_100C_1v95 Liberty, not simulated")
    print(f"ctrl_leakage_ua = {controller:.4g}")
    print(f"i_pd_ua = {analog + controller:.4g}")


if __name__ == "__main__":
    main()
