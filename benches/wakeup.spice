kasgyr wakeup bench: power-down release to gain within 1 dB, trim done
* ---------------------------------------------------------------------------
* wakeup.spice    whole-circuit wake-up, gain and power
* ---------------------------------------------------------------------------
.include benches/whole.spice

.control
save vdd pd rdy hp hn outp outn i(vdd) i(vhead) i(viref)
+    xdut.hold xdut.strobe xdut.xana.o1a xdut.xana.o1b
tran 0.5n 6u 0 0.5n
linearize
wrdata record.txt v(outp)-v(outn) v(hp)-v(hn) v(pd) v(rdy) v(vdd) i(vdd) i(vhead) i(viref)
+      v(xdut.hold) v(xdut.strobe) v(xdut.xana.o1b)-v(xdut.xana.o1a)
.endc
.end
