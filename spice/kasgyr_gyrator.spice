* ---------------------------------------------------------------------------
* kasgyr_gyrator.spice    gm-C gyrator that copies hn's DC onto x
* ---------------------------------------------------------------------------
* T3/T4 and T5/T6 run in weak inversion without degeneration. Their tails
* come from pbias, so g3 and g5 follow 1/R like the pair's gm. Fast settle
* raises the T3/T4 tail four times. The transconductor's output xg is a port
* of its own so that a loop probe can sit between it and x.
.subckt kasgyr_gyrator vdd vss o1a o1b xg x hn pbias hold fast

* Control inverters
XFIP  fastb fast  vdd  vdd  sky130_fd_pr__pfet_01v8 W=1   L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIN  fastb fast  vss  vss  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---------------------------------------------------------------------------
* Integrator T3/T4 into Cg
* ---------------------------------------------------------------------------
* 2.5 uA lvt tail, g3 near 20 uS at tt
XMT3  s3    pbias vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=5.2 L=2.5 ad=1.51 as=1.51 pd=11.0 ps=11.0
* fast settle, four times the tail
XMT3F s3f   pbias vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=15.6 L=2.5 ad=4.52 as=4.52 pd=31.8 ps=31.8
XMSF  s3    fastb s3f  vdd  sky130_fd_pr__pfet_01v8 W=4   L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Weak inversion at 1.25 uA a side, L = 2 for a low offset
XMG3  d3    o1a   s3   s3   sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMG4  g     o1b   s3   s3   sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
* Mirror in weak inversion at both tails, so the diode moves by only
* 70 mV when fast settle raises the current. Its gate area is kept small,
* because the charge that d3 gives up at the end of fast settle lands on Cg:
* at W = 20 L = 4 it stepped g by 7 mV and left 4 mV at o1 for the search.
* The price is a lower output resistance: in fast settle the null lies 1.2
* to 2.9 mV from the normal one at o1 (1.4 to 3.1 mV on Cg), which the
* normal phase pulls back.
XMM3  d3    d3    vss  vss  sky130_fd_pr__nfet_01v8 W=5   L=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
XMM4  g     d3    vss  vss  sky130_fd_pr__nfet_01v8 W=5   L=1    ad=1.45 as=1.45 pd=10.58 ps=10.58

* Integrating capacitor
* Rz damps the loop and carries no steady current. Fast settle adds RzF in
* series, which its higher integrator gain needs for damping, and the
* switch shorts it in normal mode.
XRZ   g     gz    vss  sky130_fd_pr__res_high_po_0p35 L=11
XRZF  gz    gz2   vss  sky130_fd_pr__res_high_po_0p35 L=24
XMSZ  gz    fastb gz2  vss  sky130_fd_pr__nfet_01v8 W=1   L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 6.9 pF, about 3 mH with A1 = 5.1, f0 near 0.5 MHz at tt
XCG   gz2   vss   sky130_fd_pr__cap_mim_m3_1 W=24 L=24 m=6 mult=6

* ---------------------------------------------------------------------------
* Transconductor T5/T6 into x
* ---------------------------------------------------------------------------
* Reference level of g, a replica of the T3/T4 mirror diode at twenty times
* its current and width. The reset charges Cg from it within the Start
* phase, which a one-to-one replica would take 4 us to do.
XMTR  vr    pbias vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=52 L=2.5 ad=15.1 as=15.1 pd=104.6 ps=104.6
XMMR  vr    vr    vss  vss  sky130_fd_pr__nfet_01v8 W=5   L=1    m=20 mult=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 2.5 uA lvt tail, g5 near 20 uS at tt
XMT5  s5    pbias vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=5.2 L=2.5 ad=1.51 as=1.51 pd=11.0 ps=11.0
* Cg is reset to vr, so T5/T6 must balance near vr with xg at x. An L = 1
* pair on a W = 2 mirror, whose diode sat 0.27 V above x, balanced 6.5 mV
* below vr (12 mV at ff_hot), a state error that the servo removed only at
* its slow normal rate. The long pair and the wide mirror balance 1.0 to
* 2.1 mV below it.
XMG5  d5    g     s5   s5   sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMG6  xg    vr    s5   s5   sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMM5  d5    d5    vss  vss  sky130_fd_pr__nfet_01v8 W=16  L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XMM6  xg    d5    vss  vss  sky130_fd_pr__nfet_01v8 W=16  L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58

* Damping resistor
* 8.2 kohm, Q = 0.7 with the Rz path
XRB   x     hn    vss  sky130_fd_pr__res_high_po_0p35 L=7.5

* Hold and integrator reset
* x follows hn while the head current ramps through Cc
XMH1  x     hold  hn   vss  sky130_fd_pr__nfet_01v8 W=10  L=0.15 ad=2.9  as=2.9  pd=20.6 ps=20.6
XMH2  gz2   hold  vr   vss  sky130_fd_pr__nfet_01v8 W=4   L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends kasgyr_gyrator
