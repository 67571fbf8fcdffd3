kasgyr supply_dip bench: supply dip while reading, then a pd pulse
* ---------------------------------------------------------------------------
* supply_dip.spice    supply dip during a read, wake-up from a pd pulse
* ---------------------------------------------------------------------------
* pd falls at 0.2 us and the macro wakes at code 12 in the normal setting.
* At 2.9 us, after rdy, the pins change to code 15 with gsel high. vdd then
* falls from {vdd} to 0.7 V in 0.5 us from 3.0 us, stays there for 1 us and
* returns in 0.5 us, by 5.0 us. pd stays low through the dip, and a pulse
* from 6.0 to 6.2 us starts the wake-up at the new setting. The record runs
* 4.3 us past that fall, like the wakeup bench's.
*
* The controller's bridge reads por_n against half the nominal supply, so
* the co-simulated controller takes the reset once vdd is below that,
* whatever the cell does. The cell's own assertion is read on por_n against
* half of vdd. rdy is read against half the nominal supply too, as the
* host's logic reads it, because at 0.7 V the kit buffers of the ss_cold
* corner cannot pull their outputs from the level they held. The returning
* supply recharges the blocks' capacitors, about 100 uA falling below 2 uA
* within 0.5 us, so the supply current is averaged from 0.5 us after the
* return to the pulse.
.include benches/head.spice
.include spice/kasgyr_core.spice
.include spice/kasgyr_logic.spice
.include spice/kasgyr.spice
.options num_threads=1
.param clock_period=20n

* Supply and host lines
Vdd    vdd    0      pwl(0 {vdd} 3u {vdd} 3.5u 0.7 4.5u 0.7 5u {vdd})
Vpd    pd     0      pwl(0 {vdd} 0.2u {vdd} 0.2001u 0 6u 0 6.0001u {vdd} 6.2u {vdd} 6.2001u 0)
Vclk   clkin  0      pulse(0 {vdd} 5n 0.1n 0.1n {clock_period/2-0.1n} {clock_period})
Rclk   clkin  clk    50

* Host reference and settings
Viref  iref   irefm  0
Iref   irefm  0      20u
Rref   irefm  0      1meg
Vimr3  imr3   0      {vdd}
Vimr2  imr2   0      {vdd}
Vimr1  imr1   0      pwl(0 0 2.9u 0 2.901u {vdd})
Vimr0  imr0   0      pwl(0 0 2.9u 0 2.901u {vdd})
Vgsel  gsel   0      pwl(0 0 2.9u 0 2.901u {vdd})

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
tran 0.5n 10.5u 0 2n

* Events
let vdd_nominal = v(vdd)[0]
let bottom_level = 0.7005
let back_level = vdd_nominal - 1e-3
let half_nominal = vdd_nominal/2
let por_half = v(xdut.por_n) - 0.5*v(vdd)
let t_bottom = -1
let t_assert = -1
let t_back = -1
let t_pulse = -1
meas tran t_bottom when v(vdd)=$&bottom_level fall=1
meas tran t_assert when por_half=0 fall=1 td=3u
meas tran t_back when v(vdd)=$&back_level rise=1 td=4.5u
meas tran t_pulse when v(pd)=$&half_nominal rise=1 td=3u

* Head current held at code 12 while the pins read code 15
meas tran head_held avg i(vhead) from=2.95u to=3u
let head_current_held_ma = head_held*1e3
echo "head_current_held_ma = $&head_current_held_ma"

* Reset's detection after vdd reaches 0.7 V
if t_bottom > 0
  if t_assert > 0
    let reset_delay_us = (t_assert - t_bottom)*1e6
    echo "reset_delay_us = $&reset_delay_us"
  end
end

* From the reset to the pd pulse: head current, rdy, and the supply
* current less the host's iref once the supply has settled
let head_magnitude = abs(i(vhead))
let rdy_high = v(rdy) gt half_nominal
let supply = -i(vdd) - i(viref)
if t_assert > 0
  if t_pulse > t_assert
    meas tran head_peak max head_magnitude from=$&t_assert to=$&t_pulse
    let head_current_ma = head_peak*1e3
    echo "head_current_ma = $&head_current_ma"
    meas tran rdy_high_s integ rdy_high from=$&t_assert to=$&t_pulse
    let rdy_high_ns = rdy_high_s*1e9
    echo "rdy_high_ns = $&rdy_high_ns"
  end
end
let t_settled = t_back + 0.5e-6
if t_back > 0
  if t_pulse > t_settled
    meas tran supply_mean avg supply from=$&t_settled to=$&t_pulse
    let supply_current_ua = supply_mean*1e6
    echo "supply_current_ua = $&supply_current_ua"
  end
end

linearize
wrdata record.txt v(outp)-v(outn) v(hp)-v(hn) v(pd) v(rdy) v(vdd) i(vdd) i(vhead) i(viref)
+      v(xdut.hold) v(xdut.strobe) v(xdut.xana.o1b)-v(xdut.xana.o1a)
.endc
.end
