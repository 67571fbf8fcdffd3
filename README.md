# kasgyr

kasgyr is the read preamplifier of a hard-disk-drive preamp chip, a hard
macro on SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). It biases a 30 to
60 ohm single-stripe magnetoresistive head (41 ohm nominal) with a
programmable current of up to 10 mA and amplifies the head's signal by 26 dB from below 1 MHz to above
120 MHz. Its input is gyrator-coupled: the head's bias loop is kept apart
from a symmetrical pfet_01v8 pair, one gate sits on the head and the other
on a single coupling capacitor, and a gm-C gyrator carries the head's DC
across. A controller wakes the macro from power-down and trims its output
offset with a current DAC and a StrongARM comparator. A second gain
setting (gsel high) adds 3 dB in the second stage. A power-on reset
holds the controller in power-down while the supply is low. The
controller holds the head code and the gain setting from pd's fall to its
rise, and it powers the analog blocks down for pd, for the power-on reset
and after a reset until pd is pulsed.

## Block diagram

```
            iref          imr[3:0], gsel              pd, clk
              |              |                           |
              |              +------------------->+------v------+     +-------+
              |                                   | controller  |<----|  POR  |
           +--v----------+  imr held, pd_analog   |             |     +-------+
           |  head bias  |<-----------------------+             |---> rdy
           +--+-------+--+                        +--+-------+--+
              |       |                  hold, fast  |       | dac, half, strobe, gsel held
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
          pd_analog powers down every analog block, not only the head bias
```

## Pins

The macro's pins are listed below. The datasheet gives their levels and
timing.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| hp, hn | analog | head terminals, head current from hp to hn |
| outp, outn | analog out | differential output, 0.5 pF each |
| iref | analog in | 20 uA reference sunk by the host |
| imr[3:0] | digital in | head current code, 0.667 mA a step, held from pd's fall to its rise |
| gsel | digital in | gain select, high adds 3 dB, held like imr[3:0] |
| pd | digital in | power-down, high is off; its fall starts the wake-up and trim |
| clk | digital in | controller clock, 43.5 to 52.6 MHz |
| rdy | digital out | high once the wake-up and trim are done |

## Results

The figures below come from the sign-off run that `make test` made in
`.ci/run` on a clean clone of commit 6c512ad with an empty HOME on 8 cores,
at the
specification's corners tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot
(1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with five mismatch seeds for the
offset rows and ten for CMRR. The drawn core (input pair, gyrator and Cc)
is simulated from its extraction in every bench that holds it, and the
other blocks from their schematics, as the Netlist column says. The model
rows come from the Verilog-A model, fitted at each corner to block benches
of those netlists. The main configuration's verdict was SIGNOFF PASS. The
stretch row cmrr, held at every corner, is missed at ss_cold, ss_hot and
ff_hot and gates nothing; signoff/pending lists it with its worst figure.
The rows from gain_ff_low_supply on are the
project's own, for cases of the design review, the model's low corner
against the specification's limit, the clock range, the power-up sequence
and the power-on reset, the supply dip, the head codes and heads of 30 to
60 ohm, the common-mode loop at code 15, the supply rejection and the high
gain setting.

The core's own configuration, signoff/kasgyr_core.toml, gave SIGNOFF PASS in
the same run: no DRC error in KLayout's or Magic's deck, an LVS match, and
its gyrator loop's phase margin in bench fixtures at least 67.5 degrees
over the four corners. The five planted faults were each caught.

The whole of `.ci/run` took 502 s on 8 cores and 53.9 CPU minutes in that
run, as it prints at its end, against a budget of 18 minutes and 100 CPU
minutes. The 32 trim records took 1051 s of it, 33 s each, and the longest
single records were those of codes (129 s), por_hold (95 s) and
supply_dip (74 s).

<!-- results begin: written by tools/results.py -->
Figures from `signoff run signoff/kasgyr.toml`, worst over the corners and samples that each row names.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| gain | ≥ 24.0 and ≤ 28.0 dB | 25.25 dB | ff_hot | extracted kasgyr_core, other blocks schematic | met |
| f_low | ≤ 1.0 MHz | 0.5726 MHz | ff_hot | extracted kasgyr_core, other blocks schematic | met |
| f_high | ≥ 120.0 MHz | 154.6 MHz | ss_hot | extracted kasgyr_core, other blocks schematic | met |
| noise | ≤ 3.0 nV/rtHz | 2.819 nV/rtHz | ff_hot | extracted kasgyr_core, other blocks schematic | met |
| headroom_10ma | ≤ 0.5 dB | 0.0331 dB | ss_cold | extracted kasgyr_core, other blocks schematic | met |
| dac_span | ≥ 240.0 mV | 281.7 mV | ss_cold | extracted kasgyr_core, other blocks schematic | met |
| function_typical | ≥ 24.0 and ≤ 28.0 dB | 26.72 dB | tt | extracted kasgyr_core, other blocks schematic | met |
| function | ≥ 24.0 and ≤ 28.0 dB | 26.72 dB | tt | extracted kasgyr_core, other blocks schematic | met |
| wakeup | ≤ 3.0 us | 2.589 us | tt | extracted kasgyr_core, other blocks schematic | met |
| power | ≤ 11.0 mW | 10.51 mW | tt | extracted kasgyr_core, other blocks schematic | met |
| offset | ≤ 20.0 mV | 10.81 mV | ss_hot sample 1 | extracted kasgyr_core, other blocks schematic | met |
| offset_raw | printed | 44.59 mV | ss_hot sample 1 | extracted kasgyr_core, other blocks schematic | stretch |
| gyrator_pm | ≥ 45.0 deg | 67.43 deg | ff_hot | extracted kasgyr_core, other blocks schematic | met |
| cmloop_pm | ≥ 45.0 deg | 74.33 deg | ff_hot | schematic | met |
| startup | ≤ 1.0 us | 0.2544 us | ss_hot | extracted kasgyr_core, other blocks schematic | met |
| cmrr | ≥ 40.0 dB | 29.85 dB | ff_hot sample 3 | extracted kasgyr_core, other blocks schematic | stretch, missed |
| pd_current | ≤ 5.0 uA | 4.198 uA | ff_hot temp=85 | extracted kasgyr_core, other blocks schematic | stretch, met |
| model_f_low | ≤ 15.0 % | 4.702 % | ff_hot | model fitted to extracted kasgyr_core, other blocks schematic | met |
| logic_bench | ≤ 0 | 0 | tt | configured | met |
| logic_reset | ≤ 0 | 0 | tt | configured | met |
| flow_setup | ≥ 0.0 ns | 6.682 ns | tt | configured | met |
| flow_hold | ≥ 0.0 ns | 0.144 ns | tt | configured | met |
| flow_route | ≤ 0 | 0 | tt | configured | met |
| gain_ff_low_supply | ≥ 24.0 and ≤ 28.0 dB | 24.8 dB | ff_hot vdd=1.62 | extracted kasgyr_core, other blocks schematic | met |
| gain_ss_high_supply | ≥ 24.0 and ≤ 28.0 dB | 26.83 dB | ss_cold vdd=1.98 | extracted kasgyr_core, other blocks schematic | met |
| trim_drift | ≤ 2.0 mV | 0.6782 mV | ff_hot | extracted kasgyr_core, other blocks schematic | met |
| servo_residue | ≤ 1.0 mV | 0.7426 mV | ss_cold | extracted kasgyr_core, other blocks schematic | met |
| model_low_corner | ≤ 1.0 MHz | 0.5995 MHz | ff_hot | model fitted to extracted kasgyr_core, other blocks schematic | met |
| model_f_low_high | ≤ 15.0 % | 4.723 % | ff_hot | model fitted to extracted kasgyr_core, other blocks schematic | met |
| model_gain_step | ≤ 0.1 dB | 0.0026 dB | ss_cold | model fitted to extracted kasgyr_core, other blocks schematic | met |
| wakeup_clock_slow | ≤ 3.0 us | 2.966 us | tt clock_period=2.3e-08 | extracted kasgyr_core, other blocks schematic | met |
| wakeup_clock_fast | ≤ 3.0 us | 2.466 us | ss_cold clock_period=1.9e-08 | extracted kasgyr_core, other blocks schematic | met |
| offset_clock_fast | ≤ 20.0 mV | 0.3189 mV | ss_cold clock_period=1.9e-08 | extracted kasgyr_core, other blocks schematic | met |
| wakeup_powerup | ≤ 3.0 us | 2.589 us | tt | extracted kasgyr_core, other blocks schematic | met |
| por_release | ≤ 1.62 V | 1.458 V | ss_cold | schematic | met |
| por_hysteresis | ≥ 10.0 mV | 103.1 mV | ss_cold | schematic | met |
| por_current | ≤ 0.4 uA | 0.1651 uA | ff_hot temp=85 | schematic | met |
| powerup_pd_low_rdy | ≤ 0 ns | 0 ns | tt | extracted kasgyr_core, other blocks schematic | met |
| wakeup_powerup_pd_low | ≤ 3.0 us | 2.589 us | tt | extracted kasgyr_core, other blocks schematic | met |
| por_hold_rdy | ≤ 0 ns | 0 ns | tt | schematic | met |
| supply_dip_head_current | ≤ 0.1 mA | 0.08298 mA | tt | extracted kasgyr_core, other blocks schematic | met |
| supply_dip_supply_current | ≤ 5.0 uA | 0.9841 uA | ss_cold | extracted kasgyr_core, other blocks schematic | met |
| supply_dip_rdy | ≤ 0 ns | 0 ns | tt | extracted kasgyr_core, other blocks schematic | met |
| supply_dip_wakeup | ≤ 3.0 us | 2.589 us | ss_cold | extracted kasgyr_core, other blocks schematic | met |
| gain_codes_slow | ≥ 24.0 and ≤ 28.0 dB | 25.85 dB | ss_cold | extracted kasgyr_core, other blocks schematic | met |
| gain_codes_slow_top | ≥ 24.0 and ≤ 28.0 dB | 26.08 dB | ss_cold | extracted kasgyr_core, other blocks schematic | met |
| gain_codes_fast_low_supply | ≥ 24.0 and ≤ 28.0 dB | 24.75 dB | ff_hot vdd=1.62 | extracted kasgyr_core, other blocks schematic | met |
| gain_codes_fast_low_supply_top | ≥ 24.0 and ≤ 28.0 dB | 25.05 dB | ff_hot vdd=1.62 | extracted kasgyr_core, other blocks schematic | met |
| head_current_code12 | ≥ -5.0 and ≤ 5.0 % | 3.474 % | ff_hot | extracted kasgyr_core, other blocks schematic | met |
| head_current_code15 | ≥ -5.0 and ≤ 5.0 % | -3.436 % | ss_cold | extracted kasgyr_core, other blocks schematic | met |
| head_current_code12_ff_low_supply | ≥ -5.0 and ≤ 5.0 % | 0.3627 % | ff_hot vdd=1.62 | extracted kasgyr_core, other blocks schematic | met |
| head_current_code15_ff_low_supply | ≥ -5.0 and ≤ 5.0 % | 0.0416 % | ff_hot vdd=1.62 | extracted kasgyr_core, other blocks schematic | met |
| head_current_code12_ss_high_supply | ≥ -5.0 and ≤ 5.0 % | -0.1752 % | ss_cold vdd=1.98 | extracted kasgyr_core, other blocks schematic | met |
| head_current_code15_ss_high_supply | ≥ -5.0 and ≤ 5.0 % | -0.4147 % | ss_cold vdd=1.98 | extracted kasgyr_core, other blocks schematic | met |
| head_source_margin | ≥ 0.0 mV | 246.5 mV | ss_hot | extracted kasgyr_core, other blocks schematic | met |
| head_sink_margin | ≥ 0.0 mV | 98.31 mV | ss_hot | extracted kasgyr_core, other blocks schematic | met |
| cmloop_pm_code15 | ≥ 45.0 deg | 76.07 deg | ff_hot | schematic | met |
| cmloop_gain_code15 | ≥ 20.0 dB | 36.6 dB | ff_hot | schematic | met |
| cmloop_pm_code15_ff_low_supply | ≥ 45.0 deg | 76.94 deg | ff_hot vdd=1.62 | schematic | met |
| cmloop_gain_code15_ff_low_supply | ≥ 20.0 dB | 32.78 dB | ff_hot vdd=1.62 | schematic | met |
| psrr_20mhz | ≥ 40.0 dB | 42.96 dB | ss_cold | extracted kasgyr_core, other blocks schematic | met |
| psrr_100mhz | ≥ 30.0 dB | 34.01 dB | ff_hot | extracted kasgyr_core, other blocks schematic | met |
| psrr_gates_20mhz | ≤ 10.0 mV | 6.479 mV | ss_cold | extracted kasgyr_core, other blocks schematic | met |
| gain_step_high | ≥ 2.5 and ≤ 3.5 dB | 3.108 dB | ss_cold | extracted kasgyr_core, other blocks schematic | met |
| output_level_high | ≤ 30.0 mV | 4.023e-05 mV | tt | extracted kasgyr_core, other blocks schematic | met |
| dac_span_high | ≥ 240.0 mV | 268.8 mV | ss_cold gain_high=1 | extracted kasgyr_core, other blocks schematic | met |
| f_low_high | ≤ 1.0 MHz | 0.5727 MHz | ff_hot gain_high=1 | extracted kasgyr_core, other blocks schematic | met |
| f_high_high | ≥ 120.0 MHz | 152.7 MHz | ss_hot gain_high=1 | extracted kasgyr_core, other blocks schematic | met |
| noise_high | ≤ 3.0 nV/rtHz | 2.756 nV/rtHz | ff_hot gain_high=1 | extracted kasgyr_core, other blocks schematic | met |
| power_high | ≤ 11.0 mW | 10.51 mW | tt gain_high=1 | extracted kasgyr_core, other blocks schematic | met |
| wakeup_high | ≤ 3.0 us | 2.589 us | tt gain_high=1 | extracted kasgyr_core, other blocks schematic | met |
| offset_high | ≤ 20.0 mV | 13.02 mV | ff_hot gain_high=1 sample 4 | extracted kasgyr_core, other blocks schematic | met |
<!-- results end -->

## Tools

The project needs the `signoff` command, which judges every row of the
specification; only a last line of SIGNOFF PASS is signed off. It also needs
ngspice 45 with XSPICE's d_cosim and OSDI, OpenVAF (the read path's
Verilog-A model), Icarus Verilog 13, Yosys with read_slang,
OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A kit in `$PDK_ROOT`, and
Python 3.11 with pytest and gdstk (from PyPI); the datasheet's plots also
need matplotlib. signoff judges the drawn core with Magic, netgen and
KLayout.

| Command | What it does |
|---|---|
| `make` | builds the controller for co-simulation and runs the whole circuit at tt (the wake-up bench) |
| `make test` | builds, runs the Python tests, then `signoff run` on each configuration in signoff/ |
| `make tables` | writes the gm/ID and inverter delay tables to build/tables |
| `make gds` | draws the core to build/gds/kasgyr_core.gds |
| `make extract` | extracts the core and merges its parallel fingers for the whole-circuit benches |
| `make png` | writes the core's picture, doc/core_layout.png |
| `make mismatch` | runs the trim bench over 30 mismatch seeds at ss_cold and ff_hot, outside CI, and writes doc/mismatch.rst |
| `make eye` | fits the model at the four corners and runs it over PRBS-15 NRZ at 100 and 200 Mb/s, writing doc/eye.png and doc/eye.inc |
| `make crossings` | runs the benches once at the four supply and passive crossings (benches/crossings.toml) |
| `make user-figures` | runs the supply rejection and head current benches and writes doc/user_figures.inc |
| `make dips` | runs the power-on reset cell over supply dips at tt and ss_cold (benches/por_dips.toml) and writes doc/dips.inc |
| `make results`, `make characteristics`, `make plots` | write the README table and the datasheet's tables and curves from the last runs |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block, and the top level |
| layout/ | the gdstk script that draws the core |
| rtl/ | the controller |
| model/ | the read path's Verilog-A model |
| benches/ | ngspice benches, their measurement scripts, and the model's block benches (benches/model/) |
| flow/ | the controller's OpenROAD flow |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review, design notes, and the results and offset tables that tools write for the datasheet |
| tests/ | Python tests and the controller's testbenches |
| tools/ | gm/ID tables, measurement code, model fit, eye, leakage estimate, finger merge, gate resistors for the noise bench, datasheet tables and pictures |
