* ---------------------------------------------------------------------------
* kasgyr_stage2.spice    second stage with offset DAC
* ---------------------------------------------------------------------------
* The steering switches are low-threshold devices, because a standard pfet
* switch needs about 0.9 V of Vsg to pass a bit's current into an output at
* 0.45 to 0.7 V, which would starve its unit source at 1.62 V.
.subckt kasgyr_stage2 vdd vss ina inb outp outn pbias iref byp pd gsel
+ dac0 dac1 dac2 dac3 dac4 half

* ---------------------------------------------------------------------------
* Amplifier
* ---------------------------------------------------------------------------

* Tail
* 80 lvt units of 10 uA from pbias, 0.8 mA
XMT   tail  pbias vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=16   L=2    m=80 mult=80 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Pair
* 0.42 mA a side, gm2 = 5.1 mS at tt; wells tied to the tail. At L = 0.2
* gm/gds is 18 to 30, where L = 0.18 gave 10 at ff_hot.
XM1   outp  ina   tail tail sky130_fd_pr__pfet_01v8     W=10   L=0.2  m=16 mult=16 ad=2.9  as=2.9  pd=20.58 ps=20.58
XM2   outn  inb   tail tail sky130_fd_pr__pfet_01v8     W=10   L=0.2  m=16 mult=16 ad=2.9  as=2.9  pd=20.58 ps=20.58

* Loads
* R2 = 0.96 kohm, A2 = 4.1 at tt (dac bench)
XR2A  outp  vss   vss  sky130_fd_pr__res_high_po_2p85 L=7.1
XR2B  outn  vss   vss  sky130_fd_pr__res_high_po_2p85 L=7.1

* ---------------------------------------------------------------------------
* DAC bias
* ---------------------------------------------------------------------------

* Control inverters
XIPDP pdb   pd    vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIPDN pdb   pd    vss  vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Bypass enable
* bypb = not (byp and not pd). The bypass stays open in power-down, so that
* the gate pull-up cannot reach the iref diode.
XBNP1 bypb  byp   vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBNP2 bypb  pdb   vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBNN1 bypb  byp   bypn vss  sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBNN2 bypn  pdb   vss  vss  sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Gate filter
* 1 Mohm against the filter capacitor and 33 unit gates, 48 kHz
XRF   iref  dgate vdd  sky130_fd_pr__res_high_po_0p35 L=1000
XCF   dgate vdd   sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* transmission gate, because iref sits near 0.64 V, where a pfet switch
* alone does not turn on
XBEP  bypen bypb  vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBEN  bypen bypb  vss  vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBY  dgate bypb  iref vdd  sky130_fd_pr__pfet_01v8     W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN  dgate bypen iref vss  sky130_fd_pr__nfet_01v8     W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Power-down pull-up
* Long and narrow, because a short one leaks about 6 nA at 85 C into the
* 1 Mohm filter and moves the unit current by 7% after the bypass opens.
XMPD  dgate pdb   vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.42 L=1    ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* DAC
* ---------------------------------------------------------------------------
* A unit is W=12.9 L=1 on the filtered iref gate, 11.5 uA, a step of 19.6 mV
* at the output at tt. ro and R2 are both lowest at ff_hot, where the span is
* 249 mV.
* Every unit is its own instance so that each draws its own mismatch.
* The steering switches are 1 um wide per unit.

* Bit complements
XI0P  d0b   dac0  vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI0N  d0b   dac0  vss  vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1P  d1b   dac1  vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1N  d1b   dac1  vss  vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P  d2b   dac2  vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N  d2b   dac2  vss  vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3P  d3b   dac3  vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3N  d3b   dac3  vss  vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI4P  d4b   dac4  vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI4N  d4b   dac4  vss  vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIHP  hb    half  vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIHN  hb    half  vss  vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Bit 0, one unit
XU0   c0    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XS0P  outp  d0b   c0   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0N  outn  dac0  c0   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bit 1, two units
XU10  c1    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU11  c1    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XS1P  outp  d1b   c1   vdd  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1N  outn  dac1  c1   vdd  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bit 2, four units
XU20  c2    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU21  c2    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU22  c2    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU23  c2    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XS2P  outp  d2b   c2   vdd  sky130_fd_pr__pfet_01v8_lvt W=4    L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2N  outn  dac2  c2   vdd  sky130_fd_pr__pfet_01v8_lvt W=4    L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bit 3, eight units
XU30  c3    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU31  c3    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU32  c3    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU33  c3    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU34  c3    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU35  c3    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU36  c3    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU37  c3    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XS3P  outp  d3b   c3   vdd  sky130_fd_pr__pfet_01v8_lvt W=8    L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS3N  outn  dac3  c3   vdd  sky130_fd_pr__pfet_01v8_lvt W=8    L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bit 4, sixteen units
XU400 c4    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU401 c4    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU402 c4    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU403 c4    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU404 c4    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU405 c4    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU406 c4    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU407 c4    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU408 c4    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU409 c4    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU410 c4    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU411 c4    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU412 c4    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU413 c4    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU414 c4    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XU415 c4    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XS4P  outp  d4b   c4   vdd  sky130_fd_pr__pfet_01v8_lvt W=16   L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XS4N  outn  dac4  c4   vdd  sky130_fd_pr__pfet_01v8_lvt W=16   L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Half step, one unit
XUH   ch    dgate vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    ad=3.74 as=3.74 pd=26.38 ps=26.38
XSHP  outp  hb    ch   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSHD  vss   half  ch   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kasgyr_stage2
