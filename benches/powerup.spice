kasgyr powerup bench: supply ramp in power-down, then wake-up and trim
* ---------------------------------------------------------------------------
* powerup.spice    supply ramp with pd high, wake-up and trim
* ---------------------------------------------------------------------------
* The supply ramps from 0 to {vdd} over 2 us while the host holds pd high
* and runs clk, and pd falls at 4 us. The host's pd, clk, head code and
* iref are at their full levels from the start, as from a host whose own
* supply is already up. The ramp is kept short for CI time. A copy of this
* deck with a 10 us ramp and pd falling at 12 us gave the same wake-up time
* and trimmed offset at tt. The record runs 4.5 us past the release, like
* the trim bench's, so that the offset is read after the same settling.
.include benches/head.spice
.include spice/kasgyr_core.spice
.include spice/kasgyr_logic.spice
.include spice/kasgyr.spice
.options num_threads=1
.param clock_period=20n gain_high=0

* Supply and host lines
Vdd    vdd    0      pwl(0 0 2u {vdd})
Vpd    pd     0      pwl(0 {vdd} 4u {vdd} 4.0001u 0)
Vclk   clkin  0      pulse(0 {vdd} 5n 0.1n 0.1n {clock_period/2-0.1n} {clock_period})
Rclk   clkin  clk    50

* Host reference and head code
Viref  iref   irefm  0
Iref   irefm  0      20u
Rref   irefm  0      1meg
Vimr3  imr3   0      {vdd}
Vimr2  imr2   0      {vdd}
Vimr1  imr1   0      0
Vimr0  imr0   0      0
Vgsel  gsel   0      {gain_high*vdd}

* Head
Vhead  hp     hpm    0
XH     hpm    hn     rdy    head_gated sinamp=2m sinfreq=20e6

XDUT   vdd 0 hp hn outp outn iref imr0 imr1 imr2 imr3 gsel pd clk rdy kasgyr

* Loads
Coutp  outp   0      0.5p
Coutn  outn   0      0.5p
Crdy   rdy    0      20f

.control
save vdd pd rdy hp hn outp outn i(vdd) i(vhead) i(viref)
+    xdut.hold xdut.strobe xdut.xana.o1a xdut.xana.o1b
tran 0.5n 8.5u 0 2n
linearize
wrdata record.txt v(outp)-v(outn) v(hp)-v(hn) v(pd) v(rdy) v(vdd) i(vdd) i(vhead) i(viref)
+      v(xdut.hold) v(xdut.strobe) v(xdut.xana.o1b)-v(xdut.xana.o1a)
.endc
.end
