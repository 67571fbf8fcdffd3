kasgyr noise bench: input-referred noise at 20 MHz
* ---------------------------------------------------------------------------
* noise.spice    input-referred noise from .noise
* ---------------------------------------------------------------------------
* The head stripe is noiseless, so the figure is the amplifier's own noise
* with the head bias sources included. The per-device contributions go to
* noise.raw for the share summary.
.include benches/head.spice
.include benches/chain.spice
.include spice/kasgyr_core.spice
.include spice/kasgyr.spice
.options num_threads=1

Vdd    vdd   0    {vdd}
XH     hp    hn    head acmag=1
XA     vdd hp hn outp outn chain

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
