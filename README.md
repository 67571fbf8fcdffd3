# kasgyr

kasgyr is the read preamplifier of a hard-disk-drive preamp chip, a hard
macro on SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). It biases a 41 ohm
single-stripe magnetoresistive head with a programmable current of up to
10 mA and amplifies the head's signal by 26 dB from below 1 MHz to above
120 MHz. Its input is gyrator-coupled: the head's bias loop is kept apart
from a symmetrical pfet_01v8 pair, one gate sits on the head and the other
on a single coupling capacitor, and a gm-C gyrator carries the head's DC
across. A controller wakes the macro from power-down and trims its output
offset with a current DAC and a StrongARM comparator.

## Block diagram

```
            iref, imr[3:0]                            pd, clk
                  |                                      |
           +------v------+                        +------v------+
           |  head bias  |                        | controller  |---> rdy
           +--+-------+--+                        +--+-------+--+
              |       |                  hold, fast  |       | dac, half, strobe
   hp o-------+---||--|--- x ---+                    |       |
      head        Cc  |         |                    |       |
   hn o---------------+------+  |                    |       |
                      |      |  |                    |       |
                      |   +--v--v---------+      +---v-------v---+
                      |   | input pair    |----->| second stage  |--o outp
                      |   | (cascoded)    |  o1  | + offset DAC  |--o outn
                      |   +------+--------+      +-------+-------+
                      |          | o1                    |
                      |   +------v--------+      +-------v-------+
                      +-->| gyrator       |      | comparator    |---> comp
                          | (drives x)    |      +---------------+
                          +---------------+
                     bias: beta multiplier on res_high_po (pbias)
```

## Results

The figures below come from the sign-off run that `make test` made on a
clean clone with an empty HOME, on schematic netlists before the core was drawn,
at the specification's corners tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C),
ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with five mismatch seeds
for the offset rows and ten for CMRR. That CI run took 755 s on 8 cores.
Its verdict was SIGNOFF OPEN, so the design is not signed off. Rows not yet
met stand in [signoff/pending](signoff/pending) with their reasons. servo_residue is a row of the project's own configuration, for a
case of the design review.

The core (input pair, gyrator and Cc) is now drawn, and the main
configuration simulates its extraction. Its own configuration,
signoff/kasgyr_core.toml, passed with no DRC error, an LVS match and its
gyrator loop's phase margin at every corner. The small-signal rows on the
extracted core, from single-corner runs, are in the datasheet's section 7.
The whole sign-off run has not been repeated on the extracted core.

<!-- results begin: written by tools/results.py -->
Figures from `signoff run signoff/kasgyr.toml`, worst over the corners and samples that each row names.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| gain | ≥ 24.0 and ≤ 28.0 dB | 24.21 dB | ff_hot | schematic | met |
| f_low | ≤ 1.0 MHz | 0.5948 MHz | ff_hot | schematic | met |
| f_high | ≥ 120.0 MHz | 181 MHz | ss_hot | schematic | met |
| noise | ≤ 3.0 nV/rtHz | 2.244 nV/rtHz | ff_hot | schematic | met |
| headroom_10ma | ≤ 0.5 dB | 0.0505 dB | ss_cold | schematic | met |
| dac_span | ≥ 240.0 mV | 252.4 mV | ff_hot | schematic | met |
| function_typical | ≥ 24.0 and ≤ 28.0 dB | 27.11 dB | tt | schematic | met |
| function | ≥ 24.0 and ≤ 28.0 dB | 24.58 dB | ff_hot | schematic | met |
| wakeup | ≤ 3.0 us | 2.619 us | ss_cold | schematic | met |
| power | ≤ 11.0 mW | 8.365 mW | tt | schematic | met |
| offset | ≤ 20.0 mV | 16.42 mV | ss_cold sample 4 | schematic | met |
| offset_raw | printed | 33.39 mV | ss_hot sample 5 | schematic | stretch |
| gyrator_pm | ≥ 45.0 deg | 72.23 deg | ss_hot | schematic | met |
| cmloop_pm | ≥ 45.0 deg | 89.56 deg | ss_cold | schematic | met |
| startup | ≤ 1.0 us | 0.06077 us | tt | schematic | met |
| cmrr | ≥ 40.0 dB | 23.8 dB | tt sample 2 | schematic | stretch, missed |
| pd_current | ≤ 5.0 uA | 1.713 uA | ff_hot temp=85 | schematic | stretch, met |
| model_f_low | ≤ 15.0 % | not measured |  |  | open |
| logic_bench | ≤ 0 | 0 | tt | configured | met |
| logic_reset | ≤ 0 | 0 | tt | configured | met |
| flow_setup | ≥ 0.0 ns | 7.452 ns | tt | configured | met |
| flow_hold | ≥ 0.0 ns | 0.149 ns | tt | configured | met |
| flow_route | ≤ 0 | 0 | tt | configured | met |
| servo_residue | ≤ 1.0 mV | 6.707 mV | ss_cold | schematic | missed |
<!-- results end -->

## Tools

The project needs the `signoff` command, which judges every row of the
specification; only a last line of SIGNOFF PASS is signed off. It also needs
ngspice 45 with XSPICE's d_cosim, Icarus Verilog 13, Yosys with read_slang,
OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A kit in `$PDK_ROOT`, and
Python 3.11 with pytest and gdstk (from PyPI). signoff judges the drawn
core with Magic, netgen and KLayout.

| Command | What it does |
|---|---|
| `make` | builds the controller for co-simulation and runs the whole circuit at tt (the wake-up bench) |
| `make test` | builds, runs the Python tests, then `signoff run` on each configuration in signoff/ |
| `make tables` | writes the gm/ID and inverter delay tables to build/tables |
| `make gds` | draws the core to build/gds/kasgyr_core.gds |
| `make extract` | extracts the core and merges its parallel fingers for the whole-circuit benches |
| `make png` | writes the core's picture, doc/core_layout.png |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block, and the top level |
| layout/ | the gdstk script that draws the core |
| rtl/ | the controller |
| benches/ | ngspice benches and their measurement scripts |
| flow/ | the controller's OpenROAD flow |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
| tests/ | Python tests and the controller's testbenches |
| tools/ | gm/ID tables, measurement code, leakage estimate, finger merge, layout picture |
