kasgyr model check: read path on the Verilog-A model
* ---------------------------------------------------------------------------
* read.spice    model with the bench head and loads
* ---------------------------------------------------------------------------
* The model instance takes the fitted parameters from the .model card that
* model.py writes ahead of this deck.
.include benches/head.spice
.options num_threads=1

XH     hp    hn    head acmag=1
NREAD  hp    hn    outp  outn  kasgyr_fit
Coutp  outp  0     0.5p
Coutn  outn  0     0.5p

* The model holds no DC path from the head to ground, which the head bias's
* common-mode loop gives in the macro
Rdc    hn    0     1g

.control
save outp outn
ac dec 50 10k 3g
wrdata response.txt db(v(outp)-v(outn))

delete all
noise v(outp,outn) v.xh.vsig lin 1 20e6 20e6 1
wrdata noise.txt inoise_spectrum
.endc
.end
