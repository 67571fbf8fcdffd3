* ---------------------------------------------------------------------------
* kasgyr_biasgen.spice    beta-multiplier bias with start-up and power-down
* ---------------------------------------------------------------------------
* The core runs at L = 2 on both sides. Its pfets then hold g1 Rl of the
* pair within 4% over the corners, and the core current moves by 4.5% over
* the supply range, where L = 0.5 let it move by 9%.
.subckt kasgyr_biasgen vdd vss pd pbias

* pd inverter
XMIP  pdb  pd   vdd  vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMIN  pdb  pd   vss  vss  sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* Beta multiplier core
* 21 uA at tt
XMP1  pcore pcore vdd   vdd  sky130_fd_pr__pfet_01v8 W=42   L=2    ad=12.2  as=12.2  pd=84.6  ps=84.6
* K = 4
XMP2  ncore pcore rsrc  vdd  sky130_fd_pr__pfet_01v8 W=42   L=2    m=4 mult=4 ad=12.2 as=12.2 pd=84.6 ps=84.6
* 3.4 kohm, sets g1 Rl = 6.3
XRB   vdd   rsrc  vss  sky130_fd_pr__res_high_po_0p35 L=3.0
* nfet mirror, long because XMN2's drain follows the supply
XMN1  ncore ncore vss   vss  sky130_fd_pr__nfet_01v8 W=8    L=4    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMN2  pcore ncore vss   vss  sky130_fd_pr__nfet_01v8 W=8    L=4    ad=2.32  as=2.32  pd=16.58 ps=16.58

* Output diode
* Twenty lvt units of 10 uA, the tail unit of every block on pbias. The
* 0.2 mA slews the tail gates on pbias, about 100 pF, within the Start
* phase of the wake-up.
XMN3  pbias ncore vss   vss  sky130_fd_pr__nfet_01v8 W=8    L=4    m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3  pbias pbias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=16 L=2 m=20 mult=20 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Start-up
* weak pull-up keeps the kick on until the core carries current
XMSP  kick  pd    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=8    ad=0.12  as=0.12  pd=1.4   ps=1.4
XMSN  kick  ncore vss   vss  sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSD  kick  pd    vss   vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12  as=0.12  pd=1.4   ps=1.4
XMS1  pcore kick  kickn vss  sky130_fd_pr__nfet_01v8 W=1    L=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS2  kickn pdb   vss   vss  sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* Power-down clamps
XMQ1  pcore pdb   vdd   vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQ2  pbias pdb   vdd   vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMQ3  ncore pd    vss   vss  sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
.ends kasgyr_biasgen
