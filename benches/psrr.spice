kasgyr psrr bench: supply rejection at 20 and 100 MHz
* ---------------------------------------------------------------------------
* psrr.spice    supply rejection of the read path
* ---------------------------------------------------------------------------
* The rejection is the gain from the head's signal source to outp - outn over
* the gain from vdd to outp - outn, both in one run, so on the same mismatch
* sample. The common-mode figure divides the same signal gain by the gain
* from vdd to (outp + outn) / 2. The code and control lines keep their DC
* levels, as the host's logic holds them, and ripple enters through vdd alone.
* The ripple that reaches the pair's gates, x - hn per volt of vdd, is
* printed as well, because the rejection is about its reciprocal.
.include benches/head.spice
.include benches/chain.spice
.include spice/kasgyr_core.spice
.include spice/kasgyr.spice
.options num_threads=1

Vdd    vdd   0    dc {vdd} ac 0
XH     hp    hn    head acmag=1
XA     vdd hp hn outp outn chain

.control
save outp outn hp hn xa.xana.x

* Signal gain
ac lin 5 20e6 100e6
let gain_dm = abs(v(outp) - v(outn))

* Supply gain, head source off
alter v.xh.vsig acmag=0
alter vdd acmag=1
ac lin 5 20e6 100e6
let gain_supply    = abs(v(outp) - v(outn))
let gain_supply_cm = abs((v(outp) + v(outn)) / 2)
let gates_mv  = 1e3 * abs(v(xa.xana.x) - v(hn))
let head_mv   = 1e3 * abs(v(hp) - v(hn))
let head_cm   = abs((v(hp) + v(hn)) / 2)

* Points 0 and 4 of the sweep are 20 and 100 MHz
let psrr     = db(ac1.gain_dm / gain_supply)
let psrr_cm  = db(ac1.gain_dm / gain_supply_cm)
let psrr20   = psrr[0]
let psrr100  = psrr[4]
let cm20     = psrr_cm[0]
let cm100    = psrr_cm[4]
echo "psrr_20mhz_db = $&psrr20"
echo "psrr_100mhz_db = $&psrr100"
echo "psrr_cm_20mhz_db = $&cm20"
echo "psrr_cm_100mhz_db = $&cm100"
let gates20  = gates_mv[0]
let gates100 = gates_mv[4]
let head20   = head_mv[0]
let cmhead20 = head_cm[0]
echo "gates_20mhz_mv = $&gates20"
echo "gates_100mhz_mv = $&gates100"
echo "head_20mhz_mv = $&head20"
echo "head_cm_20mhz = $&cmhead20"
print frequency ac1.gain_dm gain_supply gain_supply_cm gates_mv head_mv head_cm
.endc
.end
