kasgyr gain step bench: both gain settings side by side
* ---------------------------------------------------------------------------
* gain_step.spice    gain and output level in both gain settings
* ---------------------------------------------------------------------------
.include benches/head.spice
.include benches/chain.spice
.include spice/kasgyr_core.spice
.include spice/kasgyr.spice
.options num_threads=1

Vdd    vdd   0    {vdd}

* Normal and high settings, head at 8 mA (code 12)
XHN    hp    hn    head acmag=1
XAN    vdd hp hn outp outn chain gain_high=0
XHH    hph   hnh   head acmag=1
XAH    vdd hph hnh outph outnh chain gain_high=1

.control
op
let cm_normal = (v(outp) + v(outn))/2
let cm_high = (v(outph) + v(outnh))/2
let cm_shift = 1e3*abs(cm_high - cm_normal)
echo "cm_normal_v = $&cm_normal"
echo "cm_high_v = $&cm_high"
echo "cm_shift_mv = $&cm_shift"

save outp outn outph outnh
ac lin 1 20meg 20meg
let gain_normal = db(v(outp) - v(outn))
let gain_high = db(v(outph) - v(outnh))
let step = gain_high - gain_normal
echo "gain_normal_db = $&gain_normal"
echo "gain_high_db = $&gain_high"
echo "gain_step_db = $&step"
.endc
.end
