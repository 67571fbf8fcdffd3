kasgyr trim bench: output offset after the wake-up trim
* ---------------------------------------------------------------------------
* trim.spice    whole-circuit offset before and after trim
* ---------------------------------------------------------------------------
* The record runs to 10 us, so that the head current, the servo and the trim
* have settled before the offset is read at its end.
.include benches/whole.spice

.control
save vdd pd rdy hp hn outp outn i(vdd) i(vhead) i(viref)
+    xdut.hold xdut.strobe xdut.xana.o1a xdut.xana.o1b
tran 0.5n 10u 0 0.5n
linearize
wrdata record.txt v(outp)-v(outn) v(hp)-v(hn) v(pd) v(rdy) v(vdd) i(vdd) i(vhead) i(viref)
+      v(xdut.hold) v(xdut.strobe) v(xdut.xana.o1b)-v(xdut.xana.o1a)
.endc
.end
