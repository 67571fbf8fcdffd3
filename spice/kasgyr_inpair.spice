* ---------------------------------------------------------------------------
* kasgyr_inpair.spice    pfet input pair with poly loads
* ---------------------------------------------------------------------------
* Each pair device sits in its own well tied to the common source, which
* keeps the body effect off its threshold and gives the tail its headroom at
* 1.62 V and -20 C. A pfet_01v8 at L = 0.15 has gm/gds of only 8, so the pair
* is cascoded to let g1 Rl set the gain. The cascode gate follows the tail
* node through a replica, which holds the pair's Vsd near 0.24 V while the
* outputs move with I R of the bias (0.43 V at ss_cold to 0.67 V at ff_hot).
* Wide devices are m copies of one finger, with mult equal to m so that the
* kit scales their mismatch by the whole area.
.subckt kasgyr_inpair vdd vss x hn o1a o1b pbias

* Tail
* 300 units of 10 uA from pbias, 3 mA at tt
XMT  src  pbias vdd  vdd sky130_fd_pr__pfet_01v8 W=4    L=1    m=300 mult=300 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Pair
* 1.5 mA a side at gm/ID 14, g1 = 21 mS
XM1  c1a  x     src  src sky130_fd_pr__pfet_01v8 W=20   L=0.15 m=60 mult=60 ad=5.8  as=5.8  pd=40.6 ps=40.6
XM2  c1b  hn    src  src sky130_fd_pr__pfet_01v8 W=20   L=0.15 m=60 mult=60 ad=5.8  as=5.8  pd=40.6 ps=40.6

* Cascodes
* L = 0.18 for gm/gds of 20, where L = 0.15 gives 8
XMCA o1a  vcg   c1a  c1a sky130_fd_pr__pfet_01v8 W=20   L=0.18 m=40 mult=40 ad=5.8  as=5.8  pd=40.6 ps=40.6
XMCB o1b  vcg   c1b  c1b sky130_fd_pr__pfet_01v8 W=20   L=0.18 m=40 mult=40 ad=5.8  as=5.8  pd=40.6 ps=40.6

* Cascode bias
* 20 uA at the cascodes' density through Rr
XRR  src  rep   vss      sky130_fd_pr__res_high_po_0p35 L=22
XMCR vcg  vcg   rep  rep sky130_fd_pr__pfet_01v8 W=10.7 L=0.18 ad=3.1  as=3.1  pd=22.0 ps=22.0
XMNS vcg  nbias vss  vss sky130_fd_pr__nfet_01v8 W=4    L=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

* Loads
* Rl = 356 ohm, A1 = 6.1 with the cascodes' loss
XRLA o1a  vss   vss      sky130_fd_pr__res_high_po_5p73 L=5.0
XRLB o1b  vss   vss      sky130_fd_pr__res_high_po_5p73 L=5.0
.ends kasgyr_inpair
