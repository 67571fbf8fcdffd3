#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gmid.py    gm/ID and delay tables of the kit's 1.8 V devices
# ---------------------------------------------------------------------------
"""Write gm/ID tables (nfet_01v8, pfet_01v8) and an inverter delay table.

Usage: gmid.py OUTDIR [--corner tt]
"""
import argparse
import csv
import os
import subprocess
import sys
import tempfile

COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")

CORNERS = {
    "tt": ("tt", "nom", "nom", 1.8, 27),
    "ss_cold": ("ss", "high", "high", 1.62, -20),
    "ss_hot": ("ss", "high", "high", 1.62, 85),
    "ff_hot": ("ff", "low", "low", 1.98, 85),
}

LENGTHS = [0.15, 0.18, 0.2, 0.25, 0.3, 0.5, 1.0, 2.0, 4.0]
WIDTH = 10.0
VDS = 0.6


def header(corner):
    process, res, cap, vdd, temp = CORNERS[corner]
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{res}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{part}.spice")
    lines.append(f".include {COMBINED}/corners/{process}.spice")
    lines.append(f".include {COMBINED}/corners/{process}/specialized_cells.spice")
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    lines.append(f".include {COMBINED}/rescap/{rescap}.spice")
    lines.append(f".include {COMBINED}/rescap/{rescap}__lin.spice")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    return "\n".join(lines), vdd


def simulate(deck, outputs):
    """Run a deck in a scratch folder and return the rows of each output file."""
    with tempfile.TemporaryDirectory() as work:
        path = os.path.join(work, "run.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        done = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
        if done.returncode != 0:
            sys.exit(f"ngspice failed:\n{done.stdout[-3000:]}\n{done.stderr[-2000:]}")
        tables = []
        for name in outputs:
            table = os.path.join(work, name)
            if not os.path.exists(table):
                sys.exit(f"ngspice wrote no {name}:\n{done.stdout[-3000:]}")
            with open(table) as handle:
                tables.append([line.split() for line in handle if line.strip()])
        return tables


def device_table(corner, kind):
    head, _ = header(corner)
    sign = 1 if kind == "nfet" else -1
    area = f"ad={WIDTH*0.29} as={WIDTH*0.29} pd={2*WIDTH+0.58} ps={2*WIDTH+0.58}"
    instances = [f"XM{index} d g 0 0 sky130_fd_pr__{kind}_01v8 W={WIDTH} L={length} {area}"
                 for index, length in enumerate(LENGTHS)]

    # Device vectors must be saved by name before the sweep
    saves = [".save v(g)"]
    sweeps = []
    for index in range(len(LENGTHS)):
        model = f"@m.xm{index}.msky130_fd_pr__{kind}_01v8"
        saves.append(f".save {model}[id] {model}[gm] {model}[gds] {model}[cgg]")
        sweeps.append(f"""dc Vg 0 {sign*1.2} {sign*0.01}
let vgs = abs(v(g))
let idd = abs({model}[id])
let gm = {model}[gm]
let gds = {model}[gds]
let cgg = abs({model}[cgg])
wrdata out{index}.txt vgs idd gm gds cgg""")
    deck = f"""gm/ID table
{head}
.options num_threads=1
Vd d 0 {sign*VDS}
Vg g 0 0
{chr(10).join(instances)}
{chr(10).join(saves)}
.control
{chr(10).join(sweeps)}
quit
.endc
.end
"""
    tables = simulate(deck, [f"out{index}.txt" for index in range(len(LENGTHS))])
    rows = []
    for length, table in zip(LENGTHS, tables):
        for fields in table:
            if len(fields) < 10:
                continue
            vgs, idd, gm, gds, cgg = (float(fields[k]) for k in (1, 3, 5, 7, 9))
            if idd <= 0 or gm <= 0:
                continue
            rows.append({
                "L_um": length,
                "vgs_V": round(vgs, 4),
                "id_per_w_uA_um": idd / WIDTH * 1e6,
                "gm_id_per_V": gm / idd,
                "gm_gds": gm / gds if gds > 0 else float("inf"),
                "ft_GHz": gm / (2 * 3.14159265 * cgg) / 1e9 if cgg > 0 else 0.0,
            })
    return rows


def inverter_delay(corner):
    head, vdd = header(corner)
    loads = [5, 10, 20, 50, 100, 200]
    lines = []
    for index, load in enumerate(loads):
        lines.append(f"XP{index} o{index} i vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58")
        lines.append(f"XN{index} o{index} i 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")
        lines.append(f"C{index} o{index} 0 {load}f")
    measures = []
    for index in range(len(loads)):
        measures.append(f"meas tran tf{index} trig v(i) val={vdd/2} rise=1 targ v(o{index}) val={vdd/2} fall=1")
        measures.append(f"meas tran tr{index} trig v(i) val={vdd/2} fall=1 targ v(o{index}) val={vdd/2} rise=1")
    echoes = "\n".join(f'echo "{loads[i]} $&tf{i} $&tr{i}" >> out.txt' for i in range(len(loads)))
    deck = f"""inverter delay table
{head}
.options num_threads=1
Vdd vdd 0 {vdd}
Vi i 0 pulse(0 {vdd} 1n 50p 50p 4n 10n)
{chr(10).join(lines)}
.control
tran 2p 12n
{chr(10).join(measures)}
{echoes}
quit
.endc
.end
"""
    rows = []
    for fields in simulate(deck, ["out.txt"])[0]:
        load, fall, rise = (float(v) for v in fields[:3])
        rows.append({"load_fF": load, "fall_ps": fall * 1e12, "rise_ps": rise * 1e12})
    return rows


def write(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0].keys()))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("outdir")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    args = parser.parse_args()
    os.makedirs(args.outdir, exist_ok=True)
    for kind in ("nfet", "pfet"):
        rows = device_table(args.corner, kind)
        if not rows:
            sys.exit(f"empty {kind} table")
        write(os.path.join(args.outdir, f"gmid_{kind}_{args.corner}.csv"), rows)
    write(os.path.join(args.outdir, f"delay_inv_{args.corner}.csv"), inverter_delay(args.corner))


if __name__ == "__main__":
    main()
