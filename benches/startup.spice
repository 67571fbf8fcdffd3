kasgyr startup bench: bias generator start-up after power-down release
* ---------------------------------------------------------------------------
* startup.spice    bias start-up with the supply ramped in power-down
* ---------------------------------------------------------------------------
* The supply ramps over 10 us with pd high, and pd falls at 20 us with a
* 100 ps edge. The start-up time runs from that fall to the moment after
* which the beta multiplier's core node stays within 2 mV (1% of its
* current) of its value at 25 us. pbias itself is not used, because the
* drains of the large tails it feeds kick it by a few mV while the head
* current settles.
.include benches/head.spice
.include spice/kasgyr_core.spice
.include spice/kasgyr.spice
.options num_threads=1

Vdd    vdd   0    pwl(0 0 10u {vdd})
Vpd    pd    0    pwl(0 0 10u {vdd} 20u {vdd} 20.0001u 0)
Iref   iref  0    20u
Rref   iref  0    1meg
Vlow   low   0    0
XH     hp    hn    head
XANA   vdd 0 hp hn outp outn iref low low vdd vdd pd low
+      low low low low low low low low vdd low comp      kasgyr_analog
Coutp  outp  0    0.5p
Coutn  outn  0    0.5p

.control
save vdd pd xana.xbias.pcore xana.pbias
tran 2n 25u 0 10n
let vfinal = -1
meas tran vfinal find v(xana.xbias.pcore) at=25u
meas tran v_pbias find v(xana.pbias) at=25u
meas tran v_supply find v(vdd) at=19u
let v_half = v_supply/2
meas tran t_release when v(pd)=v_half fall=1
let t_high = 0
let t_low = 0
let band_high = vfinal + 0.002
let band_low = vfinal - 0.002
meas tran t_high when v(xana.xbias.pcore)=band_high cross=last
meas tran t_low when v(xana.xbias.pcore)=band_low cross=last
let t_settle = t_high
if t_low > t_high
  let t_settle = t_low
end
if vfinal > 0
  if t_settle > t_release
    let t_start_us = (t_settle - t_release)*1e6
    echo "t_start_us = $&t_start_us"
  end
end
.endc
.end
