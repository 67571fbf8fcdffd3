* ---------------------------------------------------------------------------
* kasgyr.spice    read preamplifier top level
* ---------------------------------------------------------------------------
* The wire loads are estimates from the floorplan and stay at this level, so
* a block that is drawn loses them here when its extracted netlist comes in.

* ---------------------------------------------------------------------------
* Analog chain
* ---------------------------------------------------------------------------
.subckt kasgyr_analog vdd vss hp hn outp outn iref imr0 imr1 imr2 imr3 pd gsel
+ hold byp fast strobe dac0 dac1 dac2 dac3 dac4 half comp
XBIAS vdd vss pd pbias                                       kasgyr_biasgen
XHEAD vdd vss hp hn iref imr0 imr1 imr2 imr3 pd byp cms cms  kasgyr_headbias
XCORE vdd vss hp hn o1a o1b pbias hold fast x x              kasgyr_core
XST2  vdd vss o1a o1b outp outn pbias iref byp pd gsel
+     dac0 dac1 dac2 dac3 dac4 half                          kasgyr_stage2
XCMP  vdd vss outp outn strobe comp pd                       kasgyr_comp

* Wire loads
* The core is drawn, so hp, hn, o1a and o1b take their wiring from its
* extraction. pbias keeps its estimate for the wire that crosses the macro
* to the bias generator and the second stage.
Cwop   outp  vss  40f
Cwon   outn  vss  40f
Cwpb   pbias vss  200f
Cwir   iref  vss  100f
.ends kasgyr_analog

* ---------------------------------------------------------------------------
* Macro
* ---------------------------------------------------------------------------
* The analog blocks take the head code, the gain setting and their
* power-down from the controller. The settings are held from pd's fall to
* its rise, and the power-on reset clears them and powers the analog down
* until pd is pulsed, so a supply dip while the macro reads leaves the head
* unbiased rather than at a new code.
.subckt kasgyr vdd vss hp hn outp outn iref imr0 imr1 imr2 imr3 gsel pd clk rdy
XANA  vdd vss hp hn outp outn iref
+     imr_held0 imr_held1 imr_held2 imr_held3 pd_analog gsel_held
+     hold byp fast strobe dac0 dac1 dac2 dac3 dac4 half comp   kasgyr_analog
XCTL  vdd vss clk pd por_n comp imr0 imr1 imr2 imr3 gsel hold byp fast strobe
+     dac0 dac1 dac2 dac3 dac4 half rdy
+     imr_held0 imr_held1 imr_held2 imr_held3 gsel_held pd_analog kasgyr_logic
XPOR  vdd vss por_n                                             kasgyr_por
.ends kasgyr
