* gate_small, a flat core and a schematic pair
.subckt core vdd vss x hn o1a o1b
X0 c1a x src src sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=3.3 as=3.3 pd=20.33 ps=20.33 m=2 mult=2
X1 src src src src sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=4.75 as=6.5 pd=30.5 ps=37.3 m=2 mult=2
X2 c1b hn src src sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=3.3 as=3.3 pd=20.33 ps=20.33 m=2 mult=2
X3 o1a vcg c1a c1a sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=3.3 as=3.3 pd=20.33 ps=20.33 m=2 mult=2
X4 hn hold x vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.65 as=1.65 pd=10.33 ps=10.33
X5 x hp sky130_fd_pr__cap_mim_m3_1 l=25 w=25 m=4 mult=4
Cw0 x vss 1.5e-15
.ends core

.subckt inpair vdd vss x hn o1a o1b
XM1  c1a  x     src  src sky130_fd_pr__pfet_01v8     W=20   L=0.2  m=2  mult=2
+ ad=5.8  as=5.8  pd=40.58 ps=40.58
XM2  c1b  hn    src  src sky130_fd_pr__pfet_01v8     W=20   L=0.2  m=2  mult=2  ad=5.8  as=5.8  pd=40.58 ps=40.58
.ends inpair
