* ---------------------------------------------------------------------------
* kasgyr_headbias.spice    head bias DAC, sink and common-mode loop
* ---------------------------------------------------------------------------
* The sense divider's output sm and the OTA's input sense are separate ports,
* joined at the level above, so that the cmloop bench can break the
* common-mode loop without an element inside the block.
.subckt kasgyr_headbias vdd vss hp hn iref imr0 imr1 imr2 imr3 pd byp sm sense

* ---------------------------------------------------------------------------
* Control logic
* ---------------------------------------------------------------------------
* inverters
XLpdp   pdb   pd    vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLpdn   pdb   pd    vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLbyp   bypb  byp   vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLbyn   bypb  byp   vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sink reference boost, unon low and uon high while byp is high
XLc1p   unon  byp   vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLc2p   unon  pdb   vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLc1n   unon  byp   nandc vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLc2n   nandc pdb   vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLuip   uon   unon  vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLuin   uon   unon  vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit enables, onp low and onn high while the bit is on and pd is low
XLa0p   onp0  imr0  vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLb0p   onp0  pdb   vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLa0n   onp0  imr0  nand0 vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLb0n   nand0 pdb   vsq   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLi0p   onn0  onp0  vdq   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLi0n   onn0  onp0  vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XLa1p   onp1  imr1  vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLb1p   onp1  pdb   vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLa1n   onp1  imr1  nand1 vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLb1n   nand1 pdb   vsq   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLi1p   onn1  onp1  vdq   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLi1n   onn1  onp1  vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XLa2p   onp2  imr2  vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLb2p   onp2  pdb   vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLa2n   onp2  imr2  nand2 vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLb2n   nand2 pdb   vsq   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLi2p   onn2  onp2  vdq   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLi2n   onn2  onp2  vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XLa3p   onp3  imr3  vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLb3p   onp3  pdb   vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLa3n   onp3  imr3  nand3 vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLb3n   nand3 pdb   vsq   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLi3p   onn3  onp3  vdq   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLi3n   onn3  onp3  vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Quiet rails for the on bits' switch gates. With a source switch's gate on
* vss and a sink switch's gate on vdd, a supply ripple moved their
* on-resistance and gave 0.35 and 0.39 mA of head current per volt of vdd at
* 20 MHz (scratch copy of the psrr bench, tt). Above 1.6 MHz vsq follows vdd
* and vdq stays on vss. 5 kohm and 20 pF recover the 0.2 V step that the
* switch gates' charge puts on a rail at wake-up within 0.5 us.
XRsq    vsq   vss   vss   sky130_fd_pr__res_high_po_0p35 L=4.2
XCsq    vdd   vsq   sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XRdq    vdd   vdq   vss   sky130_fd_pr__res_high_po_0p35 L=4.2
XCdq    vdq   vss   sky130_fd_pr__cap_mim_m3_1 W=100 L=100

* Keeper enables, keep high while the bit is off and pd is low. In
* power-down the keepers are open, so that an off switch and an off DAC
* device stand in series between vdd and hp.
XLk0p   kps0  imr0  vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLk0q   keep0 pd    kps0  vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLk0n   keep0 imr0  vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLk0m   keep0 pd    vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLk1p   kps1  imr1  vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLk1q   keep1 pd    kps1  vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLk1n   keep1 imr1  vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLk1m   keep1 pd    vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLk2p   kps2  imr2  vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLk2q   keep2 pd    kps2  vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLk2n   keep2 imr2  vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLk2m   keep2 pd    vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLk3p   kps3  imr3  vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLk3q   keep3 pd    kps3  vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLk3n   keep3 imr3  vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLk3m   keep3 pd    vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------------------
* iref diode and unit legs
* ---------------------------------------------------------------------------
* 5 uA a device, the unit that the other blocks mirror
XPr0    iref  iref  vdd   vdd   sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPr1    iref  iref  vdd   vdd   sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPr2    iref  iref  vdd   vdd   sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPr3    iref  iref  vdd   vdd   sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* The legs are turned off at their gates, which carry no current, so no
* switch sits in a unit's drain.
XGpn    iref  pdb   irp   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGpp    iref  pd    irp   vdd   sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGpu    irp   pdb   vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 40 uA into the source chain. The lvt cascode on irp holds Pub's drain one
* lvt Vsg above irp, so that its Vsd no longer follows vdd as nb's level did
* (2.7% of head current over the supply range).
XPub    nbu   irp   vdd   vdd   sky130_fd_pr__pfet_01v8 W=5 L=1 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPcb    nb    irp   nbu   vdd   sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 5 uA into the common-mode reference
XPuv    vref  irp   vdd   vdd   sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---------------------------------------------------------------------------
* Source DAC into hp
* ---------------------------------------------------------------------------
* Pfet-to-nfet step, 40 uA in Nb and 240 uA out of Nc. The wide lvt
* cascode on nb keeps Nc's drain a few tenths below nb while pref moves
* from 0.4 to 1.2 V over the corners.
XNb     nb    nb    nbs   vss   sky130_fd_pr__nfet_01v8 W=16 L=4 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSnb    nbs   pdb   vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNc     ncd   nb    ncs   vss   sky130_fd_pr__nfet_01v8 W=16 L=4 m=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNcc    pref  nb    ncd   vss   sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 m=18 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSnc    ncs   pdb   vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDnb    nb    pd    vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Reference cell, 240 uA, a 9/25 copy of the LSB cell with its switch, its
* resistor a third of a 3/25 copy's. It runs three times the current that
* matching needs so that the DAC gates (about 55 pF at L=1) come down from
* vdd within the Start phase. A boost switched by byp instead dumped the
* boost devices' gate charge on nb as it ended, and pref then pulled pg
* off by 2 mV within the servo's settling.
XSpr    sps   pd    vdd   vdd   sky130_fd_pr__pfet_01v8 W=7.68 L=0.15 m=3 ad=2.23 as=2.23 pd=15.94 ps=15.94
XRpr    sps   rps   vss   sky130_fd_pr__res_high_po_5p73 L=16.3
XPref   pref  pref  rps   vdd   sky130_fd_pr__pfet_01v8_lvt W=48 L=1 m=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
XUpr    pref  pdb   vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58


* gate filter, 1 Mohm with 4 pF and the DAC gates, corner near 3 kHz
XRfp    pref  pg    vss   sky130_fd_pr__res_high_po_0p35 L=1000
XCfp    vdd   pg    sky130_fd_pr__cap_mim_m3_1 W=45 L=45
XBpn    pref  byp   pg    vss   sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBpp    pref  bypb  pg    vdd   sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* L=1 because a short pull-up leaks 6 nA at 85 C, 6 mV across the filter
XUpg    pg    pdb   vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The LSB cell is 0.667 mA with 0.26 V of degeneration (345 ohm of poly and
* a 52 ohm switch), which leaves the source 0.18 V of saturation margin with
* a 60 ohm head at 0.45 V of drop, 1.62 V and 85 C. L=1 halves the output
* conductance of L=0.5, which turned the supply's swing at the drains into
* 5% of head current. lvt for headroom. The switches are regular pfets,
* because lvt ones leak 5 uA at 85 C. The kit's resistors ignore mult, so
* each bit has its own unit resistors. A keeper holds an off bit's source
* at hp, so that its device carries nothing. Left floating, those sources
* leaked down through their devices for microseconds after a wake-up and
* pulled pg with them, and the head current crept by 0.01% a microsecond
* through the servo's settling.
XSp0    sp0   onp0  vdd   vdd   sky130_fd_pr__pfet_01v8 W=32 L=0.15 m=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRp0a   sp0   rp0   vss   sky130_fd_pr__res_high_po_5p73 L=4.8
XPd0    hp    pg    rp0   vdd   sky130_fd_pr__pfet_01v8_lvt W=200 L=1 m=2 ad=58 as=58 pd=400.58 ps=400.58
XKp0    sp0   keep0 hp    vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XSp1    sp1   onp1  vdd   vdd   sky130_fd_pr__pfet_01v8 W=32 L=0.15 m=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRp1a   sp1   rp1   vss   sky130_fd_pr__res_high_po_5p73 L=4.8
XRp1b   sp1   rp1   vss   sky130_fd_pr__res_high_po_5p73 L=4.8
XPd1    hp    pg    rp1   vdd   sky130_fd_pr__pfet_01v8_lvt W=200 L=1 m=4 ad=58 as=58 pd=400.58 ps=400.58
XKp1    sp1   keep1 hp    vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

XSp2    sp2   onp2  vdd   vdd   sky130_fd_pr__pfet_01v8 W=32 L=0.15 m=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRp2a   sp2   rp2   vss   sky130_fd_pr__res_high_po_5p73 L=4.8
XRp2b   sp2   rp2   vss   sky130_fd_pr__res_high_po_5p73 L=4.8
XRp2c   sp2   rp2   vss   sky130_fd_pr__res_high_po_5p73 L=4.8
XRp2d   sp2   rp2   vss   sky130_fd_pr__res_high_po_5p73 L=4.8
XPd2    hp    pg    rp2   vdd   sky130_fd_pr__pfet_01v8_lvt W=200 L=1 m=8 ad=58 as=58 pd=400.58 ps=400.58
XKp2    sp2   keep2 hp    vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

XSp3    sp3   onp3  vdd   vdd   sky130_fd_pr__pfet_01v8 W=32 L=0.15 m=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRp3a   sp3   rp3   vss   sky130_fd_pr__res_high_po_5p73 L=4.8
XRp3b   sp3   rp3   vss   sky130_fd_pr__res_high_po_5p73 L=4.8
XRp3c   sp3   rp3   vss   sky130_fd_pr__res_high_po_5p73 L=4.8
XRp3d   sp3   rp3   vss   sky130_fd_pr__res_high_po_5p73 L=4.8
XRp3e   sp3   rp3   vss   sky130_fd_pr__res_high_po_5p73 L=4.8
XRp3f   sp3   rp3   vss   sky130_fd_pr__res_high_po_5p73 L=4.8
XRp3g   sp3   rp3   vss   sky130_fd_pr__res_high_po_5p73 L=4.8
XRp3h   sp3   rp3   vss   sky130_fd_pr__res_high_po_5p73 L=4.8
XPd3    hp    pg    rp3   vdd   sky130_fd_pr__pfet_01v8_lvt W=200 L=1 m=16 ad=58 as=58 pd=400.58 ps=400.58
XKp3    sp3   keep3 hp    vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Main sink from hn, 94% of the source
* ---------------------------------------------------------------------------
* The sink reference is fed from a 3/50 copy of the LSB cell on the filtered
* DAC gate, so that the sink follows the source's own mirror errors over the
* corners.
XSrs    srs   pd    vdd   vdd   sky130_fd_pr__pfet_01v8 W=3.84 L=0.15 ad=1.11 as=1.11 pd=8.26 ps=8.26
XRrs    srs   rrs   vss   sky130_fd_pr__res_high_po_5p73 L=100.3
XPrs    ns    pg    rrs   vdd   sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* While byp is high, twenty more copies raise the reference current 21
* times, so that ns charges the 48 pF of the gate filter as fast as the DAC
* gate comes up and the common mode does not run to vdd at wake-up. Their
* gate is pref, not pg, so that the step when they turn off does not land
* on the DAC gate as its filter opens. Each of their resistors is one
* twentieth of the unit's, heads included.
XSrb    srb   unon  vdd   vdd   sky130_fd_pr__pfet_01v8 W=38.4 L=0.15 m=2 ad=11.1 as=11.1 pd=77.38 ps=77.38
XRrb    srb   rrb   vss   sky130_fd_pr__res_high_po_5p73 L=3.79
XPrb    ns    pref  rrb   vdd   sky130_fd_pr__pfet_01v8_lvt W=24 L=1 m=20 ad=6.96 as=6.96 pd=48.58 ps=48.58

* reference cell, 40 uA, a 3/47 copy of the LSB cell; the 9.5 kohm drain
* resistor brings its drain down to the sink's drain voltage
XNs     nsd   ns    sns   vss   sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRns    sns   ssn   vss   sky130_fd_pr__res_high_po_5p73 L=32.2
XSns    ssn   pdb   vss   vss   sky130_fd_pr__nfet_01v8 W=1.28 L=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14
XRnd    ns    nsd   vss   sky130_fd_pr__res_high_po_0p35 L=8.6
XDns    ns    pd    vss   vss   sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* twenty more cells while byp is high
XNsb    nsdb  ns    snb   vss   sky130_fd_pr__nfet_01v8 W=6 L=0.5 m=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRnba   snb   ssb   vss   sky130_fd_pr__res_high_po_5p73 L=2.06
XRnbb   snb   ssb   vss   sky130_fd_pr__res_high_po_5p73 L=2.06
XSnsb   ssb   uon   vss   vss   sky130_fd_pr__nfet_01v8 W=25.6 L=0.15 ad=7.42 as=7.42 pd=51.78 ps=51.78
XRndb   ns    nsdb  vss   sky130_fd_pr__res_high_po_5p73 L=7.12

* Gate filter, 2 Mohm with 48 pF and the sink gates, corner near 1.5 kHz.
* The sink's gate-drain capacitance couples hn onto ng. With 4 pF here, ng
* followed hn by 9.5% at signal frequencies and hn presented 4.3 mS against
* the source's 1.0 mS at hp, which turned 6% of a common-mode signal into a
* difference. 48 pF holds ng still and brings hn down to 1.4 mS.
XRfn    ns    ng    vss   sky130_fd_pr__res_high_po_0p35 L=2000
XCfn    ng    vss   sky130_fd_pr__cap_mim_m3_1 W=45 L=45 m=12 mult=12
* The bypass is wide because at 1.62 V its nfet has little overdrive with ng
* near 0.9 V, and it must charge the 48 pF within the Start phase.
XBnn    ns    byp   ng    vss   sky130_fd_pr__nfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XBnp    ns    bypb  ng    vdd   sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XDng    ng    pd    vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The LSB cell is 0.627 mA with 0.1 V of degeneration at 10 mA (121 ohm of
* poly and a 39 ohm switch), gm/ID near 12 at L=0.5. Light degeneration
* leaves 0.2 V of saturation margin with hn at 0.44 V.
XNd0    hn    ng    rn0   vss   sky130_fd_pr__nfet_01v8 W=94 L=0.5 ad=27.3 as=27.3 pd=188.6 ps=188.6
XRn0a   rn0   sn0   vss   sky130_fd_pr__res_high_po_5p73 L=0.85
XSn0    sn0   onn0  vss   vss   sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

XNd1    hn    ng    rn1   vss   sky130_fd_pr__nfet_01v8 W=94 L=0.5 m=2 ad=27.3 as=27.3 pd=188.6 ps=188.6
XRn1a   rn1   sn1   vss   sky130_fd_pr__res_high_po_5p73 L=0.85
XRn1b   rn1   sn1   vss   sky130_fd_pr__res_high_po_5p73 L=0.85
XSn1    sn1   onn1  vss   vss   sky130_fd_pr__nfet_01v8 W=20 L=0.15 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

XNd2    hn    ng    rn2   vss   sky130_fd_pr__nfet_01v8 W=94 L=0.5 m=4 ad=27.3 as=27.3 pd=188.6 ps=188.6
XRn2a   rn2   sn2   vss   sky130_fd_pr__res_high_po_5p73 L=0.85
XRn2b   rn2   sn2   vss   sky130_fd_pr__res_high_po_5p73 L=0.85
XRn2c   rn2   sn2   vss   sky130_fd_pr__res_high_po_5p73 L=0.85
XRn2d   rn2   sn2   vss   sky130_fd_pr__res_high_po_5p73 L=0.85
XSn2    sn2   onn2  vss   vss   sky130_fd_pr__nfet_01v8 W=20 L=0.15 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

XNd3    hn    ng    rn3   vss   sky130_fd_pr__nfet_01v8 W=94 L=0.5 m=8 ad=27.3 as=27.3 pd=188.6 ps=188.6
XRn3a   rn3   sn3   vss   sky130_fd_pr__res_high_po_5p73 L=0.85
XRn3b   rn3   sn3   vss   sky130_fd_pr__res_high_po_5p73 L=0.85
XRn3c   rn3   sn3   vss   sky130_fd_pr__res_high_po_5p73 L=0.85
XRn3d   rn3   sn3   vss   sky130_fd_pr__res_high_po_5p73 L=0.85
XRn3e   rn3   sn3   vss   sky130_fd_pr__res_high_po_5p73 L=0.85
XRn3f   rn3   sn3   vss   sky130_fd_pr__res_high_po_5p73 L=0.85
XRn3g   rn3   sn3   vss   sky130_fd_pr__res_high_po_5p73 L=0.85
XRn3h   rn3   sn3   vss   sky130_fd_pr__res_high_po_5p73 L=0.85
XSn3    sn3   onn3  vss   vss   sky130_fd_pr__nfet_01v8 W=20 L=0.15 m=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---------------------------------------------------------------------------
* Balance of the head terminals
* ---------------------------------------------------------------------------
* At signal frequencies hn presents the sink's 2.1 mS to vss, and hp the
* source's 0.57 mS and 2.5 pF to vdd. hp gets a matching conductance to vss
* and hn a matching admittance to vdd, each through a capacitor that carries
* no DC, so that a common-mode signal and a supply ripple move the two
* terminals alike. The values are set for code 12 over the four corners, and
* hp's resistor for the null of the common-mode conversion over mismatch.
* 444 ohm, the sink's conductance and the slice's share of it
XRbp    hp    hpb   vss   sky130_fd_pr__res_high_po_5p73 L=6.55
* 87 pF, corner 4 MHz
XCbp    hpb   vss   sky130_fd_pr__cap_mim_m3_1 W=104 L=104 m=4 mult=4
* 1.03 kohm, the source's output conductance with hp's balance beside it
XRbn    hn    hnb   vss   sky130_fd_pr__res_high_po_5p73 L=16.9
* 68 pF, corner 2.3 MHz
XCbn    vdd   hnb   sky130_fd_pr__cap_mim_m3_1 W=106 L=106 m=3 mult=3
* 1.9 pF, fitted with the two resistors against the source's drain
* capacitance to its well
XCbd    vdd   hn    sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5

* ---------------------------------------------------------------------------
* Common-mode loop
* ---------------------------------------------------------------------------
* The loop holds hn, the pair's gate level, so that hp alone moves with the
* head's drop. The sense resistor only isolates the port from hn.
XRsn    hn    sm    vss   sky130_fd_pr__res_high_po_0p35 L=2

* Reference near 0.35 V, 5 uA of iref in 67 kohm of poly, free of the
* supply. It spreads with the poly alone, from 0.32 V at ff to 0.39 V at
* ss and 85 C, and is set where the pair's tail at ss_cold and the sink at
* ff with 1.62 V keep about equal margins.
XRref   vref  vss   vss   sky130_fd_pr__res_high_po_0p35 L=67
* pole at 3.5 MHz keeps the reference leg's noise off the slice
XCref   vref  vss   sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* OTA, 10 uA tail; sense drives the diode side, so a rising common mode raises sg
XPta    tail  irp   vdd   vdd   sky130_fd_pr__pfet_01v8 W=5 L=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 5 uA a side near gm/ID 16, lvt so that the tail keeps 0.3 V at 1.62 V
XPa     oa    sense tail  vdd   sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPb     sg    vref  tail  vdd   sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* long mirror for output resistance
XNa     oa    oa    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNbo    sg    oa    vss   vss   sky130_fd_pr__nfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Slice, 1/16 of the code-15 sink, degenerated like the main sink. It is
* lvt because the OTA's output stays in saturation only up to about 0.8 V at
* ff, 1.62 V and 85 C, where a regular nfet needed 0.89 V at its gate and
* the loop's gain at low frequencies fell to 2.4.
XNsl    hn    sg    rsl   vss   sky130_fd_pr__nfet_01v8_lvt W=88 L=0.5 m=3 ad=25.5 as=25.5 pd=176.6 ps=176.6
XRsla   rsl   ssl   vss   sky130_fd_pr__res_high_po_5p73 L=1
XRslb   rsl   ssl   vss   sky130_fd_pr__res_high_po_5p73 L=1
XRslc   rsl   ssl   vss   sky130_fd_pr__res_high_po_5p73 L=1
XSsl    ssl   pdb   vss   vss   sky130_fd_pr__nfet_01v8 W=18.7 L=0.15 m=3 ad=5.42 as=5.42 pd=37.98 ps=37.98
XDsg    sg    pd    vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The head's common mode is resistive up to about 40 MHz (the source and
* sink output resistances, about 400 ohm), so the OTA's integrator on
* 1.25 pF sets the crossover at 2.6 to 4.9 MHz over the corners, and the
* 3.9 kohm zero at 33 MHz holds the phase at the low codes.
XRzero  sg    zz    vss   sky130_fd_pr__res_high_po_0p35 L=3
XCzero  zz    vss   sky130_fd_pr__cap_mim_m3_1 W=25 L=25

.ends kasgyr_headbias
