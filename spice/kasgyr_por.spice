* ---------------------------------------------------------------------------
* kasgyr_por.spice    power-on reset with hysteresis
* ---------------------------------------------------------------------------
* por_n is low while vdd is low and rises once three sevenths of vdd turn on
* N1 against a long lvt pull-up chain. The por bench (signoff sim at the four
* corners) puts the release at 1.07 to 1.46 V and the re-assert 103 to
* 189 mV lower. The string's diodes carry picoamperes at low vdd, so the MIM
* capacitors across them hold the division on a supply ramp. Each string
* pfet sits in its own n-well, tied to its source, so the seven steps are
* equal.
.subckt kasgyr_por vdd vss por_n

* ---------------------------------------------------------------------------
* Divider
* ---------------------------------------------------------------------------
* About 1 pA at ff_hot (an operating point of the string alone), deep in
* subthreshold at every supply. L=4 keeps the seven diodes alike.
XD1   vss  vss  d1   d1   sky130_fd_pr__pfet_01v8     W=0.55 L=4  ad=0.16 as=0.16 pd=1.68 ps=1.68
XD2   d1   d1   d2   d2   sky130_fd_pr__pfet_01v8     W=0.55 L=4  ad=0.16 as=0.16 pd=1.68 ps=1.68
XD3   d2   d2   d3   d3   sky130_fd_pr__pfet_01v8     W=0.55 L=4  ad=0.16 as=0.16 pd=1.68 ps=1.68
XD4   d3   d3   d4   d4   sky130_fd_pr__pfet_01v8     W=0.55 L=4  ad=0.16 as=0.16 pd=1.68 ps=1.68
XD5   d4   d4   d5   d5   sky130_fd_pr__pfet_01v8     W=0.55 L=4  ad=0.16 as=0.16 pd=1.68 ps=1.68
XD6   d5   d5   d6   d6   sky130_fd_pr__pfet_01v8     W=0.55 L=4  ad=0.16 as=0.16 pd=1.68 ps=1.68
XD7   d6   d6   vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.55 L=4  ad=0.16 as=0.16 pd=1.68 ps=1.68

* Large against the diodes' junctions, which would skew the division
XC1   d1   vss  sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XC2   d2   d1   sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XC3   d3   d2   sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XC4   d4   d3   sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XC5   d5   d4   sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XC6   d6   d5   sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XC7   vdd  d6   sky130_fd_pr__cap_mim_m3_1 W=6 L=6

* ---------------------------------------------------------------------------
* Detector
* ---------------------------------------------------------------------------
* Ten lvt units of 0.42/20 in series set the cell's standing current, 0.17 uA
* at ff_hot in the por bench. Their low threshold lets them hold t high
* against N1 at low vdd, where N1 sees only three sevenths of the supply.
* W=0.55 is avoided because the kit's ff model bin for it fails its own
* parameter check at this length.
XU1   u1   vss  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU2   u2   vss  u1   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU3   u3   vss  u2   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4   u4   vss  u3   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU5   u5   vss  u4   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU6   u6   vss  u5   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU7   u7   vss  u6   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU8   u8   vss  u7   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU9   u9   vss  u8   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU10  t    vss  u9   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The chain carries picoamperes below 0.6 V, too little to follow a ramp
XCT   vdd  t    sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* W=2 puts the release at ss_cold 0.09 V under 1.55 V
XN1   t    d3   vss  vss  sky130_fd_pr__nfet_01v8     W=2    L=1  ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hysteresis, half of N1 added once released
XH1   t    por_n h   vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH2   h    d3   vss  vss  sky130_fd_pr__nfet_01v8     W=1    L=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------
* Strong nfet, so por_n stays low while t is only partly up at low vdd
XO1   por_n t   vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO2   por_n t   vss  vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends kasgyr_por
