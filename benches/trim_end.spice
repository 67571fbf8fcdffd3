kasgyr trim_end bench: trim with the offset DAC near the end of its range
* ---------------------------------------------------------------------------
* trim_end.spice    offset trim near a DAC end and drift after rdy
* ---------------------------------------------------------------------------
* Bench resistors from vdd into outp and from outn to ground stand for a
* large second-stage offset, about 190 mV at ff_hot, so that the search ends
* near one end of the DAC. They are equal, so that both outputs keep the same
* impedance for the comparator's kickback. The record runs to 10 us, past
* the trim bench's 4.5 us, and the drift is the output's DC change from
* just after rdy to the end.
.include benches/whole.spice

Roffp  vdd    outp   8.2k
Roffn  outn   0      8.2k

.control
save vdd pd rdy hp hn outp outn i(vdd) i(vhead) i(viref)
+    xdut.hold xdut.strobe xdut.xana.o1a xdut.xana.o1b
tran 0.5n 10u 0 2n
linearize
wrdata record.txt v(outp)-v(outn) v(hp)-v(hn) v(pd) v(rdy) v(vdd) i(vdd) i(vhead) i(viref)
+      v(xdut.hold) v(xdut.strobe) v(xdut.xana.o1b)-v(xdut.xana.o1a)
.endc
.end
