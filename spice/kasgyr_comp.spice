* ---------------------------------------------------------------------------
* kasgyr_comp.spice    StrongARM comparator with SR latch
* ---------------------------------------------------------------------------
* The input pair is low-threshold, because a standard pfet of this length
* needs more than 1 V of Vsg and would not turn on from inputs at 0.7 V
* with a 1.62 V supply. The low-threshold device mismatches twice as much
* (10.9 mV um), so each side is 140 um2 for 1.3 mV sigma; more area would
* pull the second stage's output pole below 230 MHz.
.subckt kasgyr_comp vdd vss inp inn clk q pd

* ---------------------------------------------------------------------------
* Clock gating
* ---------------------------------------------------------------------------

* pd inverter
XIPP  pdb   pd    vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIPN  pdb   pd    vss  vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Reset, high while clk is low or pd is high
XRP1  rst   clk   vdd  vdd  sky130_fd_pr__pfet_01v8     W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP2  rst   pdb   vdd  vdd  sky130_fd_pr__pfet_01v8     W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN1  rst   clk   rstn vss  sky130_fd_pr__nfet_01v8     W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN2  rstn  pdb   vss  vss  sky130_fd_pr__nfet_01v8     W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* StrongARM
* ---------------------------------------------------------------------------

* Tail switch
XMT   src   rst   vdd  vdd  sky130_fd_pr__pfet_01v8     W=8    L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Input pair
* Four 35 um2 instances a side, each with its own mismatch draw
XM1A  a1    inp   src  vdd  sky130_fd_pr__pfet_01v8_lvt W=17.5 L=2    ad=5.08 as=5.08 pd=35.58 ps=35.58
XM1B  a1    inp   src  vdd  sky130_fd_pr__pfet_01v8_lvt W=17.5 L=2    ad=5.08 as=5.08 pd=35.58 ps=35.58
XM1C  a1    inp   src  vdd  sky130_fd_pr__pfet_01v8_lvt W=17.5 L=2    ad=5.08 as=5.08 pd=35.58 ps=35.58
XM1D  a1    inp   src  vdd  sky130_fd_pr__pfet_01v8_lvt W=17.5 L=2    ad=5.08 as=5.08 pd=35.58 ps=35.58
XM2A  a2    inn   src  vdd  sky130_fd_pr__pfet_01v8_lvt W=17.5 L=2    ad=5.08 as=5.08 pd=35.58 ps=35.58
XM2B  a2    inn   src  vdd  sky130_fd_pr__pfet_01v8_lvt W=17.5 L=2    ad=5.08 as=5.08 pd=35.58 ps=35.58
XM2C  a2    inn   src  vdd  sky130_fd_pr__pfet_01v8_lvt W=17.5 L=2    ad=5.08 as=5.08 pd=35.58 ps=35.58
XM2D  a2    inn   src  vdd  sky130_fd_pr__pfet_01v8_lvt W=17.5 L=2    ad=5.08 as=5.08 pd=35.58 ps=35.58

* Cross-coupled latch
XM3   oa    ob    a1   vdd  sky130_fd_pr__pfet_01v8     W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4   ob    oa    a2   vdd  sky130_fd_pr__pfet_01v8     W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5   oa    ob    vss  vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6   ob    oa    vss  vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset switches
XR1   a1    rst   vss  vss  sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XR2   a2    rst   vss  vss  sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XR3   oa    rst   vss  vss  sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XR4   ob    rst   vss  vss  sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---------------------------------------------------------------------------
* SR latch
* ---------------------------------------------------------------------------

* Output inverters
* ob rises when inp is above inn
XISP  sb    ob    vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XISN  sb    ob    vss  vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRP  rb    oa    vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIRN  rb    oa    vss  vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NAND pair
XQP1  q     sb    vdd  vdd  sky130_fd_pr__pfet_01v8     W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQP2  q     qb    vdd  vdd  sky130_fd_pr__pfet_01v8     W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN1  q     sb    qn   vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN2  qn    qb    vss  vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1  qb    rb    vdd  vdd  sky130_fd_pr__pfet_01v8     W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2  qb    q     vdd  vdd  sky130_fd_pr__pfet_01v8     W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1  qb    rb    qbn  vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2  qbn   q     vss  vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kasgyr_comp
