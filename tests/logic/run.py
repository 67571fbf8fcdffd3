#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py    controller testbench and reset test in Icarus
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "kasgyr_ctrl.sv"
TESTS = Path(__file__).resolve().parent

# The kit models compile in Icarus only as functional, zero-delay views.
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0"]


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise RuntimeError(f"missing kit model {path}")
    return files


def simulate(top, work, models):
    image = work / f"{top}.vvp"
    log = work / f"{top}.log"
    command = ["iverilog", "-g2012", *DEFINES, "-s", top, "-o", str(image),
               str(RTL), str(TESTS / f"{top}.sv")]
    for path in models:
        command += ["-l", str(path)]

    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise RuntimeError(f"{top} does not compile:\n{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RuntimeError(f"{top} stopped with exit code {ran.returncode}:\n{ran.stdout}")
    return ran.stdout


def figure(text, name, source):
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"{source} printed {name} {len(found)} times, expected once")
    return int(found[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    try:
        models = kit_models()
        bench = simulate("tb_kasgyr_ctrl", work, models)
        reset = simulate("tb_kasgyr_ctrl_reset", work, models)
        failures = figure(bench, "failures", "tb_kasgyr_ctrl")
        failures += figure(reset, "failures", "tb_kasgyr_ctrl_reset")
        unknown = figure(reset, "unknown_outputs", "tb_kasgyr_ctrl_reset")
    except (RuntimeError, OSError, subprocess.SubprocessError) as error:
        print(error, file=sys.stderr)
        return 1

    for line in (bench + reset).splitlines():
        if line.startswith("FAIL") or line.startswith("offset"):
            print(line)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
