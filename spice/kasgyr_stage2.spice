* ---------------------------------------------------------------------------
* kasgyr_stage2.spice    second stage with offset DAC and gain setting
* ---------------------------------------------------------------------------
* The steering switches are low-threshold devices, because a standard pfet
* switch needs about 0.9 V of Vsg to pass a bit's current into an output at
* 0.45 to 0.7 V, which would starve its unit source at 1.62 V.
*
* gsel high adds 3 dB by shunting most of the degeneration between the two
* tails' sources. The degeneration carries no DC, and matched sinks at the
* outputs take back the current added to the tails, so the output level
* does not move with the setting.
.subckt kasgyr_stage2 vdd vss ina inb outp outn pbias iref byp pd gsel
+ dac0 dac1 dac2 dac3 dac4 half

* ---------------------------------------------------------------------------
* Amplifier
* ---------------------------------------------------------------------------

* Tails
* 70 lvt units of 10 uA from pbias a side, 0.75 mA at tt (0.53 at ss_cold,
* 1.04 at ff_hot). Each side is its own instance, because their mismatch
* flows through the degeneration. In power-down the 60 units added for the
* gain setting leak about 0.33 uA at ff_hot and 85 C.
XMTA  sa    pbias vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=16   L=2    m=70 mult=70 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTB  sb    pbias vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=16   L=2    m=70 mult=70 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Pair
* 0.75 mA a side, gm2 = 9.4 mS at tt (7.8 at ss_hot, 10.7 at ff_hot), wells
* tied to the sources. The width keeps the Vsg of a 0.42 mA pair of half
* the width, so the tail keeps 0.26 V at ss_cold. A wider pair loads the
* first stage's outputs (f_high at ss_hot 147 MHz with W=30), and a longer
* one raises Vsg and starves the tail.
XM1   outp  ina   sa   sa   sky130_fd_pr__pfet_01v8     W=20   L=0.2  m=16 mult=16 ad=5.8  as=5.8  pd=40.58 ps=40.58
XM2   outn  inb   sb   sb   sky130_fd_pr__pfet_01v8     W=20   L=0.2  m=16 mult=16 ad=5.8  as=5.8  pd=40.58 ps=40.58

* Loads
* R2 = 0.95 kohm sets the output level with the 0.43 mA that the sinks
* leave it
XR2A  outp  vss   vss  sky130_fd_pr__res_high_po_2p85 L=7.1
XR2B  outn  vss   vss  sky130_fd_pr__res_high_po_2p85 L=7.1

* Degeneration
* Rn = 163 ohm at tt, gm2 Rn / 2 = 0.77, which sets A2 to 4.2 in the
* normal setting. Poly like R2 and the bias generator's resistor, so that
* gm2 Rn holds over the corners.
XRN   sa    sb    vss  sky130_fd_pr__res_high_po_5p73 L=1.6

* Gain switch
* The high setting shunts Rn with 2 x 16.8 ohm of poly (six units of
* 101 ohm in parallel a half) and the switch between the halves, 44 ohm in
* all, leaving 35 ohm (gm2 R / 2 = 0.16). The switch sits at the branch's
* midpoint, which carries no signal, and its 10.7 ohm (13.6 at ss_hot) is
* a quarter of the branch: halving it moves the step by 0.11 dB, and its
* spread over the corners by about 0.06 dB. lvt at L = 0.35, because the
* sources sit at 1.32 to 1.36 V and the gate goes to 0 V; its well is on
* vdd. Each half its own instances, so that their mismatch is drawn.
XRBA0 sa    ba    vss  sky130_fd_pr__res_high_po_5p73 L=0.5
XRBA1 sa    ba    vss  sky130_fd_pr__res_high_po_5p73 L=0.5
XRBA2 sa    ba    vss  sky130_fd_pr__res_high_po_5p73 L=0.5
XRBA3 sa    ba    vss  sky130_fd_pr__res_high_po_5p73 L=0.5
XRBA4 sa    ba    vss  sky130_fd_pr__res_high_po_5p73 L=0.5
XRBA5 sa    ba    vss  sky130_fd_pr__res_high_po_5p73 L=0.5
XRBB0 sb    bb    vss  sky130_fd_pr__res_high_po_5p73 L=0.5
XRBB1 sb    bb    vss  sky130_fd_pr__res_high_po_5p73 L=0.5
XRBB2 sb    bb    vss  sky130_fd_pr__res_high_po_5p73 L=0.5
XRBB3 sb    bb    vss  sky130_fd_pr__res_high_po_5p73 L=0.5
XRBB4 sb    bb    vss  sky130_fd_pr__res_high_po_5p73 L=0.5
XRBB5 sb    bb    vss  sky130_fd_pr__res_high_po_5p73 L=0.5
XSW   ba    gselb bb   vdd  sky130_fd_pr__pfet_01v8_lvt W=10   L=0.35 m=50 mult=50 ad=2.9  as=2.9  pd=20.58 ps=20.58
* gsel inverter, minimum size: the switch's gate only changes in power-down
XIGP  gselb gsel  vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIGN  gselb gsel  vss  vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Sink reference
* Six pbias units, 60 uA. Their drain sits on the sources of a replica of
* the pair (each half at the pair's current density, gates on ina and inb),
* so that these units see the tails' Vds and follow them at every corner
* and supply; with the drain on the nfet diode instead, the sinks took up
* about 5% too much at ss_hot. The replica's drains carry no differential
* signal.
XMSR  rs    pbias vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=16   L=2    m=6  mult=6  ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRA  nbias ina   rs   rs   sky130_fd_pr__pfet_01v8     W=12.9 L=0.2  ad=3.74 as=3.74 pd=26.38 ps=26.38
XMRB  nbias inb   rs   rs   sky130_fd_pr__pfet_01v8     W=12.9 L=0.2  ad=3.74 as=3.74 pd=26.38 ps=26.38

* nfet diode, degenerated like the sinks by five of their resistor units
* in series, so that the ratio of 5 follows poly of one width and length
XMSD  nbias nbias nd   vss  sky130_fd_pr__nfet_01v8     W=2    L=0.5  m=6  mult=6  ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSD0 nd    nd1   vss  sky130_fd_pr__res_high_po_2p85 L=4.07
XRSD1 nd1   nd2   vss  sky130_fd_pr__res_high_po_2p85 L=4.07
XRSD2 nd2   nd3   vss  sky130_fd_pr__res_high_po_2p85 L=4.07
XRSD3 nd3   nd4   vss  sky130_fd_pr__res_high_po_2p85 L=4.07
XRSD4 nd4   vss   vss  sky130_fd_pr__res_high_po_2p85 L=4.07
* Power-down pull-down: with pbias at vdd the diode would float
XMSP  nbias pd    vss  vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Sinks
* 30 units a side, 0.32 mA at tt, the current of the 30 tail units added
* for the gain setting. 587 ohm of poly under each side (gm Rs = 2.2) cuts
* their share of the output noise at ff_hot from 9% to 1.3%, and leaves
* 0.19 V of Vds above 0.11 V of Vdsat at ss_cold with the DAC at its end.
* Their resistors are 4% shorter than the diode's units, which takes up
* the sinks' lower drain voltage (0.4 V against 0.8 V). L = 0.5 keeps
* their drains small on the outputs.
XMSA  outp  nbias nsa  vss  sky130_fd_pr__nfet_01v8     W=2    L=0.5  m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSB  outn  nbias nsb  vss  sky130_fd_pr__nfet_01v8     W=2    L=0.5  m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSA  nsa   vss   vss  sky130_fd_pr__res_high_po_2p85 L=3.9
XRSB  nsb   vss   vss  sky130_fd_pr__res_high_po_2p85 L=3.9

* ---------------------------------------------------------------------------
* DAC bias
* ---------------------------------------------------------------------------

* Control inverters
XIPDP pdb   pd    vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIPDN pdb   pd    vss  vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Bypass enable
* bypb = not (byp and not pd). The bypass stays open in power-down, so that
* the gate pull-up cannot reach the reference diode.
XBNP1 bypb  byp   vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBNP2 bypb  pdb   vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBNN1 bypb  byp   bypn vss  sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBNN2 bypn  pdb   vss  vss  sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* DAC reference
* The reference diode carries two iref units and one pbias tail unit, 10.0
* and 11.1 uA at tt. R2 and the pair's output resistance fall with low poly
* and heat, where the bias generator's current, which goes as 1/(u R^2),
* rises, so the sum holds the step at 17.4 to 21.9 mV over the corners in
* both settings.

* iref leg gate, pulled up in power-down
XGRN  irg   pdb   iref vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGRP  irg   pd    iref vdd  sky130_fd_pr__pfet_01v8     W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGRU  irg   pdb   vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.42 L=1    ad=0.12 as=0.12 pd=1.42 ps=1.42

* Sum into the nfet mirror
XMRI  nsum  irg   vdd  vdd  sky130_fd_pr__pfet_01v8     W=5    L=1    m=2  mult=2  ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRP  nsum  pbias vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=16   L=2    ad=4.64 as=4.64 pd=32.58 ps=32.58
XMND  nsum  nsum  vss  vss  sky130_fd_pr__nfet_01v8     W=8    L=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNM  dref  nsum  vss  vss  sky130_fd_pr__nfet_01v8     W=9    L=2    ad=2.61 as=2.61 pd=18.58 ps=18.58
XMNP  nsum  pd    vss  vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Reference diode of two units. The mirror's 9/8 sets a unit to 11.7 uA at
* tt, which leaves a span of 245 mV with slow devices and low poly at
* 1.62 V and -20 C.
XMDR  dref  dref  vdd  vdd  sky130_fd_pr__pfet_01v8     W=12.9 L=1    m=2  mult=2  ad=3.74 as=3.74 pd=26.38 ps=26.38

* Gate filter
* 1 Mohm against the filter capacitor and 33 unit gates, 48 kHz
XRF   dref  dgate vdd  sky130_fd_pr__res_high_po_0p35 L=1000
XCF   dgate vdd   sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* transmission gate, because dref sits at 0.39 to 0.89 V, where a pfet
* switch alone does not turn on
XBEP  bypen bypb  vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBEN  bypen bypb  vss  vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBY  dgate bypb  dref vdd  sky130_fd_pr__pfet_01v8     W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN  dgate bypen dref vss  sky130_fd_pr__nfet_01v8     W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Power-down pull-up
* Long and narrow, because a short one leaks about 6 nA at 85 C into the
* 1 Mohm filter and moves the unit current by 7% after the bypass opens.
XMPD  dgate pdb   vdd  vdd  sky130_fd_pr__pfet_01v8     W=0.42 L=1    ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* DAC
* ---------------------------------------------------------------------------
* A unit is W=12.9 L=1 on the filtered reference gate, 11.7 uA at tt, a
* step of 19.2 mV at the output in the normal setting and 18.0 mV in the
* high one, where the pair's output resistance, less degenerated, takes 6%
* more of R2. The span is least at ss_cold, 282 mV and 269 mV.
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
