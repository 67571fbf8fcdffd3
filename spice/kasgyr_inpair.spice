* ---------------------------------------------------------------------------
* kasgyr_inpair.spice    pfet input pair with poly loads
* ---------------------------------------------------------------------------
* The pair runs at L = 0.2, where a pfet_01v8 has a gm/gds of 18 to 45 over
* the corners against 5 to 10 at L = 0.15, at the same gm/ID. Each pair
* device sits in its own well tied to the common source, which keeps the
* body effect off its threshold and gives the tail its headroom at 1.62 V.
* Wide devices are m copies of one finger, with mult equal to m so that the
* kit scales their mismatch by the whole area.
.subckt kasgyr_inpair vdd vss x hn o1a o1b pbias

* Tail
* 300 lvt units of 10 uA from pbias, 3.1 mA at tt. A standard pfet unit
* needs 1.27 V of Vsg and leaves triode only above 0.4 V of Vsd. L = 2,
* because at L = 1 the units leak 2.6 uA in power-down at ff_hot and 85 C.
XMT  src  pbias vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=16   L=2    m=300 mult=300 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Pair
* 1.55 mA a side at gm/ID 14, g1 = 22 mS
XM1  c1a  x     src  src sky130_fd_pr__pfet_01v8     W=20   L=0.2  m=60  mult=60  ad=5.8  as=5.8  pd=40.58 ps=40.58
XM2  c1b  hn    src  src sky130_fd_pr__pfet_01v8     W=20   L=0.2  m=60  mult=60  ad=5.8  as=5.8  pd=40.58 ps=40.58

* Cascodes
* lvt at the pair's current density, so that the cascode gate sits near
* 0.5 V, where the replica's sink stays saturated
XMCA o1a  vcg   c1a  c1a sky130_fd_pr__pfet_01v8_lvt W=20   L=0.35 m=60  mult=60  ad=5.8  as=5.8  pd=40.58 ps=40.58
XMCB o1b  vcg   c1b  c1b sky130_fd_pr__pfet_01v8_lvt W=20   L=0.35 m=60  mult=60  ad=5.8  as=5.8  pd=40.58 ps=40.58

* Cascode bias
* The replica cascode runs near the cascodes' density, so the pair's Vsd
* follows the drop across Rr, 0.38 V at tt and 0.32 V or more elsewhere.
XRR  src  rep   vss      sky130_fd_pr__res_high_po_0p35 L=14
XMCR vcg  vcg   rep  rep sky130_fd_pr__pfet_01v8_lvt W=16   L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 24 uA, twice the diode
XMNS vcg  nbias vss  vss sky130_fd_pr__nfet_01v8     W=4    L=2    ad=1.16 as=1.16 pd=8.58  ps=8.58
XMNB nbias nbias vss vss sky130_fd_pr__nfet_01v8     W=2    L=2    ad=0.58 as=0.58 pd=4.58  ps=4.58
* one tail unit, 10 uA
XMPB nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16   L=2    ad=4.64 as=4.64 pd=32.58 ps=32.58

* Loads
* Rl sets A1 = 5.1, so that the first stage's outputs stay low enough for
* the second stage's tail at 1.62 V
XRLA o1a  vss   vss      sky130_fd_pr__res_high_po_5p73 L=3.1
XRLB o1b  vss   vss      sky130_fd_pr__res_high_po_5p73 L=3.1
.ends kasgyr_inpair
