kasgyr noise bench: input-referred noise at 20 MHz
* ---------------------------------------------------------------------------
* noise.spice    input-referred noise from .noise
* ---------------------------------------------------------------------------
* The head stripe is noiseless, so the figure is the amplifier's own noise
* with the head bias sources included. The per-device contributions go to
* noise.raw for the share summary.
*
* benches/noise.py runs this deck on the corner's netlist, in which each
* gate of M1 and M2 sits behind a resistor of rgate. The core is not
* included here because that netlist holds it.
.include benches/head.spice
.include benches/chain.spice
.include spice/kasgyr.spice
.options num_threads=1
.param gain_high=0

* ---------------------------------------------------------------------------
* Gate resistance of M1 and M2
* ---------------------------------------------------------------------------
* Each of the 60 fingers is W/L = 20/0.2, 100 squares of poly over the
* channel, contacted at both ends. The near end runs 2.3 squares (0.4 um of
* finger and the head) to one licon, and the far end 4.9 squares to the gate
* bar, which holds three licons a finger. For a distributed gate of Rd with
* end resistances Ra and Rb,
*     Rg = (Ra + Rd/2) (Rb + Rd/2) / (Ra + Rb + Rd) - Rd/6
* which is Rd/12 with ideal ends. The kit's sheet (sw_rp1) and poly licon
* (sw_rcp1) follow the corner's resistors. At tt (48.2 ohm a square, 145 ohm
* a licon) Rd = 4820, Ra = 256 and Rb = 285 ohm give 537 ohm a finger and
* 8.95 ohm a gate, against 6.7 ohm for Rd/12 alone and 26.8 ohm for fingers
* contacted at one end. The resistors take the poly's temperature
* coefficient (tc1rsgpu).
.param rg_channel = {100 * sw_rp1}
.param rg_near    = {sw_rcp1 + 2.3 * sw_rp1}
.param rg_far     = {sw_rcp1 / 3 + 4.9 * sw_rp1}
.param rgate      = {((rg_near + rg_channel / 2) * (rg_far + rg_channel / 2)
+                    / (rg_near + rg_far + rg_channel) - rg_channel / 6) / 60}

Vdd    vdd   0    {vdd}
XH     hp    hn    head acmag=1
XA     vdd hp hn outp outn chain gain_high={gain_high}

.control
set sqrnoise
noise v(outp,outn) v.xh.vsig lin 1 20e6 20e6 1
setplot noise1
let en_nv = sqrt(inoise_spectrum)*1e9
if en_nv > 0
  echo "en_nv = $&en_nv"
end
set filetype=ascii
write noise.raw

* Spectrum for the datasheet
unset sqrnoise
noise v(outp,outn) v.xh.vsig dec 10 100k 1g
setplot previous
wrdata spectrum.txt inoise_spectrum
.endc
.end
