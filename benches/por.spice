kasgyr por bench: power-on reset on a slow supply ramp up and down
* ---------------------------------------------------------------------------
* por.spice    power-on reset release, re-assert level and current
* ---------------------------------------------------------------------------
* The supply ramps from 0 to {vdd} over 200 us, stays there for 50 us and
* falls back to 0 over 200 us. The release and re-assert levels are the
* supply where por_n crosses half of it, from 0.6 V on, so that the
* undefined output of the first tenths of a volt is left out. The current
* is the supply's over the last 40 us at {vdd}.
.options num_threads=1

Vdd    vdd    0      pwl(0 0 200u {vdd} 250u {vdd} 450u 0)
XDUT   vdd    0      por_n     kasgyr_por

.control
save vdd por_n i(vdd)
tran 50n 450u
let half = v(por_n) - 0.5*v(vdd)

* Release after 0.6 V, and the output at 0.6 V
let t_floor = -1
let t_release = -1
let t_reassert = -1
meas tran t_floor when v(vdd)=0.6 rise=1
meas tran t_release when half=0 rise=1 td=$&t_floor
meas tran t_reassert when half=0 fall=1 td=250u
meas tran v_release find v(vdd) at=$&t_release
meas tran v_reassert find v(vdd) at=$&t_reassert
meas tran i_por avg i(vdd) from=210u to=250u
meas tran v_floor find v(por_n) at=$&t_floor

if t_release > t_floor
  echo "release_v = $&v_release"
  let floor_mv = v_floor*1e3
  echo "por_n_at_0v6_mv = $&floor_mv"
  if t_reassert > 250e-6
    echo "reassert_v = $&v_reassert"
    let hysteresis_mv = (v_release - v_reassert)*1e3
    echo "hysteresis_mv = $&hysteresis_mv"
  end
end
let current_ua = -i_por*1e6
echo "current_ua = $&current_ua"
.endc
.end
