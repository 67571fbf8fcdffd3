kasgyr trim bench: output offset after the wake-up trim
* ---------------------------------------------------------------------------
* trim.spice    whole-circuit offset before and after trim
* ---------------------------------------------------------------------------
* The trimmed offset settles within about 1.3 us of rdy, so the record ends
* at 4.5 us, 1.7 us after rdy, and the drift to 10 us is the trim_end
* bench's. The clock's edges set most of the time steps, so a 2 ns maximum
* step costs little and gave the offsets of a 0.5 ns step.
.include benches/whole.spice

.control
save vdd pd rdy hp hn outp outn i(vdd) i(vhead) i(viref)
+    xdut.hold xdut.strobe xdut.xana.o1a xdut.xana.o1b
tran 0.5n 4.5u 0 2n
linearize
wrdata record.txt v(outp)-v(outn) v(hp)-v(hn) v(pd) v(rdy) v(vdd) i(vdd) i(vhead) i(viref)
+      v(xdut.hold) v(xdut.strobe) v(xdut.xana.o1b)-v(xdut.xana.o1a)
.endc
.end
