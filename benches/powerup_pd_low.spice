kasgyr powerup_pd_low bench: supply ramp with pd low, then a pd pulse
* ---------------------------------------------------------------------------
* powerup_pd_low.spice    supply ramp with pd low, wake-up from a pd pulse
* ---------------------------------------------------------------------------
* The supply ramps from 0 to {vdd} over 2 us with pd low and clk running.
* The power-on reset releases during the ramp, and pd stays low until a
* pulse from 5.0 to 5.5 us, 3.5 us after the ramp, which is longer than a
* whole wake-up. rdy must stay low until the pulse, and the wake-up runs
* from the pulse's fall. The record runs 4.5 us past that fall, like the
* powerup bench's.
.include benches/head.spice
.include spice/kasgyr_core.spice
.include spice/kasgyr_logic.spice
.include spice/kasgyr.spice
.options num_threads=1
.param clock_period=20n gain_high=0

* Supply and host lines
Vdd    vdd    0      pwl(0 0 2u {vdd})
Vpd    pd     0      pwl(0 0 5u 0 5.0001u {vdd} 5.5u {vdd} 5.5001u 0)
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
save vdd pd rdy hp hn outp outn i(vdd) i(vhead) i(viref) xdut.por_n
+    xdut.hold xdut.strobe xdut.xana.o1a xdut.xana.o1b
tran 0.5n 10u 0 2n

* Time with rdy above half the supply before the pulse, from 0.6 V of
* supply on. Below that the buffer's output and the supply are both a few
* microvolts at the start, where the comparison means nothing.
let rdy_high = (v(rdy) gt 0.5*v(vdd)) * (v(vdd) gt 0.6)
meas tran rdy_high_s integ rdy_high from=0 to=5u
let rdy_early_ns = rdy_high_s*1e9
echo "rdy_early_ns = $&rdy_early_ns"

* Supply at the power-on reset's release
let t_por = -1
let por_half = v(xdut.por_n) - 0.5*v(vdd)
meas tran t_por when por_half=0 rise=1 td=0.5u
if t_por > 0
  meas tran v_por find v(vdd) at=$&t_por
  echo "por_release_v = $&v_por"
end

linearize
wrdata record.txt v(outp)-v(outn) v(hp)-v(hn) v(pd) v(rdy) v(vdd) i(vdd) i(vhead) i(viref)
+      v(xdut.hold) v(xdut.strobe) v(xdut.xana.o1b)-v(xdut.xana.o1a)
.endc
.end
