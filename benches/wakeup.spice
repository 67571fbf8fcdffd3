kasgyr wakeup bench: power-down release to gain within 1 dB, trim done
* ---------------------------------------------------------------------------
* wakeup.spice    whole-circuit wake-up, gain and power
* ---------------------------------------------------------------------------
* The record ends at 4.5 us, 1.3 us after rdy at the slowest clock, which
* leaves the last microsecond for the supply power.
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
