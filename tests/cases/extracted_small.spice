* small, extracted by Magic
.subckt small vdd vss a b g
X0 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=1
X1 vdd g a vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=1.2 ps=6.1 w=4 l=1
X2 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=1
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.66 pd=4.33 as=1.5k ps=2k w=4 l=1
X4 a vss vss sky130_fd_pr__res_high_po_0p35 l=5
X5 a vss vss sky130_fd_pr__res_high_po_0p35 l=5
X6 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 a vss 1.5e-15
Cw1 a b 2e-16
.ends small
