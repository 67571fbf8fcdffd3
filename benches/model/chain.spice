kasgyr model check: read path on transistors
* ---------------------------------------------------------------------------
* chain.spice    transistor reference for the model
* ---------------------------------------------------------------------------
.include benches/head.spice
.include benches/chain.spice
.include spice/kasgyr.spice
.options num_threads=1
.param gain_high=0

Vdd    vdd   0    {vdd}
XH     hp    hn    head acmag=1
XA     vdd hp hn outp outn chain gain_high={gain_high}

.control
save outp outn
ac dec 50 10k 3g
wrdata response.txt db(v(outp)-v(outn))

delete all
noise v(outp,outn) v.xh.vsig lin 1 20e6 20e6 1
wrdata noise.txt inoise_spectrum
.endc
.end
