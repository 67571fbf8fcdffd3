kasgyr por_hold bench: supply held at the power-on reset's release with pd low
* ---------------------------------------------------------------------------
* por_hold.spice    controller with its supply held at the reset's release
* ---------------------------------------------------------------------------
* The power-on reset cell and the controller's co-simulation wrapper run on
* their own, with pd low and clk running. A second copy of the cell on a
* ramp from 0 to {vdd} over 50 us stops a track-and-hold at its own
* release, so the supply of the cell under test follows the same ramp and
* then stays exactly at the release level, at least 20 us, several whole
* wake-ups. rdy must never rise. The track-and-hold is bench equipment;
* a second tran after alterparam and reset would restart the co-simulation
* without its ports.
.include spice/kasgyr_logic.spice
.options num_threads=1
.param clock_period=20n

* Ramp and track-and-hold
Vramp  ramp   0      pwl(0 0 50u {vdd})
XREF   ramp   0      ref_n    kasgyr_por
Strack ramp   held   ramp     ref_n    tracker
.model tracker sw vt=0.3 vh=0.05 ron=1 roff=1e13
Chold  held   0      1n
Ehold  vdd    0      held     0        1

* Host lines
Vpd    pd     0      0
Vclk   clkin  0      pulse(0 {vdd} 5n 0.1n 0.1n {clock_period/2-0.1n} {clock_period})
Rclk   clkin  clk    50
Vimr3  imr3   0      {vdd}
Vimr2  imr2   0      {vdd}
Vimr1  imr1   0      0
Vimr0  imr0   0      0

XPOR   vdd 0 por_n   kasgyr_por
XCTL   vdd 0 clk pd por_n 0 imr0 imr1 imr2 imr3 0 hold byp fast strobe
+      dac0 dac1 dac2 dac3 dac4 half rdy imr_held0 imr_held1 imr_held2 imr_held3
+      gsel_held pd_analog kasgyr_logic
Crdy   rdy    0      20f

.control
save vdd ramp ref_n por_n rdy
tran 2n 70u 0 2n

* Release of the copy, and the level held after it
let t_release = -1
let ref_half = v(ref_n) - 0.5*v(ramp)
meas tran t_release when ref_half=0 rise=1 td=10u
meas tran v_hold find v(vdd) at=70u
if t_release > 0
  let hold_us = (70e-6 - t_release)*1e6
  echo "hold_v = $&v_hold"
  echo "hold_us = $&hold_us"
end
meas tran por_n_end find v(por_n) at=70u

* Time with rdy above half the supply, from 0.6 V of supply on
let rdy_high = (v(rdy) gt 0.5*v(vdd)) * (v(vdd) gt 0.6)
meas tran rdy_high_s integ rdy_high from=0 to=70u
let rdy_hold_ns = rdy_high_s*1e9
echo "rdy_hold_ns = $&rdy_hold_ns"
.endc
.end
