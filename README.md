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
            iref   imr[3:0]                 pd     clk
              |       |                      |      |
         +----v-------v----+           +-----v------v------+
         |  head bias      |           |  controller       |---> rdy
         |  DAC, sink, CM  |           |  (SystemVerilog)  |
         +--+----------+---+           +--+--+--+--+--+----+
            |          |        hold, fast|  |  |  |  |dac, half, strobe
   hp ------+--||--x   |                  |  |  |  |  |
      head     Cc  |   |                  |  |  |  |  |
   hn ------+------|---+                  |  |  |  |  |
            |  +---v---v--+   +-------+   |  |  |  |  |
            |  | pfet pair|-->|second |---------------+--> outp
            |  | cascoded |   |stage  |---------------+--> outn
            |  +----^-----+   |+ DAC  |<--------------+    |
            |       |  o1     +-------+            +--v----v--+
            |  +----+------+                       |comparator|--> comp
            +->| gyrator   |  (T3/T4 -> Cg -> T5/T6 -> x)     |
               +-----------+  beta-multiplier bias: pbias      
```

## Results

The figures below come from the sign-off run named above the table, on
schematic netlists (no block is drawn yet), at the specification's corners
tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C) and ff_hot
(1.98 V, 85 C). Rows not yet met stand in [signoff/pending](signoff/pending)
with their reasons.

<!-- results begin: written by tools/results.py -->
<!-- results end -->

## Tools

The project needs the `signoff` command, which judges every row of the
specification; only a last line of SIGNOFF PASS is signed off. It also needs
ngspice 45 with XSPICE's d_cosim, Icarus Verilog 13, Yosys with read_slang,
OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A kit in `$PDK_ROOT`, and
Python 3.11 with pytest.

| Command | What it does |
|---|---|
| `make` | builds the controller for co-simulation and runs the whole circuit at tt (the wake-up bench) |
| `make test` | builds, runs the Python tests, then `signoff run` on each configuration in signoff/ |
| `make tables` | writes the gm/ID and inverter delay tables to build/tables |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block, and the top level |
| rtl/ | the controller |
| benches/ | ngspice benches and their measurement scripts |
| flow/ | the controller's OpenROAD flow |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
| tests/ | Python tests and the controller's testbenches |
| tools/ | gm/ID tables, measurement code, leakage estimate |
