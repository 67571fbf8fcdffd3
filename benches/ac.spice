kasgyr ac bench: gain, corners and headroom at codes 12 and 15
* ---------------------------------------------------------------------------
* ac.spice    small-signal gain and bandwidth
* ---------------------------------------------------------------------------
* ac_corners.py reads the two responses: the gain at 20 MHz, the -3 dB
* corners around it at code 12, and the gain change at code 15.
.include benches/head.spice
.include benches/chain.spice
.include spice/kasgyr_core.spice
.include spice/kasgyr.spice
.options num_threads=1
.param gain_high=0

Vdd    vdd   0    {vdd}

* Head at 8 mA (code 12)
XH12   hp    hn    head acmag=1
XA12   vdd hp hn outp outn chain code3=1 code2=1 code1=0 code0=0 gain_high={gain_high}

* Head at 10 mA (code 15)
XH15   hp15  hn15  head acmag=1
XA15   vdd hp15 hn15 outp15 outn15 chain code3=1 code2=1 code1=1 code0=1 gain_high={gain_high}

.control
* Pair and cascode Vsd at both codes. The core is simulated from its flat
* extraction, where the pair's inner nets are named xpair_src and so on.
op
let vsd_pair12 = v(xa12.xana.xcore.xpair_src) - v(xa12.xana.xcore.xpair_c1a)
let vsd_casc12 = v(xa12.xana.xcore.xpair_c1a) - v(xa12.xana.o1a)
let vsd_pair15 = v(xa15.xana.xcore.xpair_src) - v(xa15.xana.xcore.xpair_c1a)
let vsd_casc15 = v(xa15.xana.xcore.xpair_c1a) - v(xa15.xana.o1a)
let vsd_tail15 = v(vdd) - v(xa15.xana.xcore.xpair_src)
echo "vsd_pair_12_v = $&vsd_pair12"
echo "vsd_cascode_12_v = $&vsd_casc12"
echo "vsd_pair_15_v = $&vsd_pair15"
echo "vsd_cascode_15_v = $&vsd_casc15"
echo "vsd_tail_15_v = $&vsd_tail15"

save outp outn outp15 outn15
ac dec 50 10k 3g
wrdata response.txt db(v(outp)-v(outn)) db(v(outp15)-v(outn15))
.endc
.end
