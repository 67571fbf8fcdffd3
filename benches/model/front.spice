kasgyr model fit: front end with the servo loop open at signal frequencies
* ---------------------------------------------------------------------------
* front.spice    input network, pair and gyrator in read mode
* ---------------------------------------------------------------------------
* The servo loop stays closed at DC through Lbrk, so every operating point
* is the read-mode one, and is open above a few hertz: x is driven from hn
* through Cdx, and the gyrator's output current returns to hn through Cmx
* and the meter Vmx, whose noiseless 1 ohm gives the current's noise. The second stage and the comparator load o1 and the
* outputs as in the macro.
.include benches/head.spice
.options num_threads=1

Vdd    vdd   0    {vdd}
Iref   iref  0    20u
Rref   iref  0    1meg
Vhi    hi    0    {vdd}
Vlow   low   0    0
Vgsel  gsel  0    {gain_high*vdd}
.param gain_high=0
XH     hp    hn    head

* Chain, head at 8 mA (code 12), DAC at midscale
XBIAS  vdd 0 low pbias                                   kasgyr_biasgen
XHEAD  vdd 0 hp hn iref low low hi hi low low cms cms    kasgyr_headbias
XCORE  vdd 0 hp hn o1a o1b pbias low low xg x            kasgyr_core
XST2   vdd 0 o1a o1b outp outn pbias iref low low gsel
+      low low low low hi low                            kasgyr_stage2
XCMP   vdd 0 outp outn low comp low                      kasgyr_comp

* Wire loads and output loads, as in the macro
Cwop   outp  0    40f
Cwon   outn  0    40f
Cwpb   pbias 0    200f
Cwir   iref  0    100f
Coutp  outp  0    0.5p
Coutn  outn  0    0.5p

* Servo loop broken above DC
Lbrk   xg    x     1e6
Cmx    xg    xm    1
Vmx    xm    xr    0
Rmx    xr    hn    1     noisy=0
Cdx    x     xd    1
Vx     xd    hn    dc 0 ac 1
Ihh    hp    hn    dc 0 ac 0

.control
op
let o1_cm_v = (v(o1a) + v(o1b))/2
let o1_diff_mv = (v(o1a) - v(o1b))*1e3
let out_diff_mv = (v(outp) - v(outn))*1e3
let out_cm_v = (v(outp) + v(outn))/2
echo "o1_cm_v = $&o1_cm_v"
echo "o1_diff_mv = $&o1_diff_mv"
echo "out_diff_mv = $&out_diff_mv"
echo "out_cm_v = $&out_cm_v"

* x driven against hn
save x hn hp o1a o1b outp outn xcore.xgyr_g i(vx) i(vmx)
ac dec 20 1k 3g
wrdata drive_x.txt v(x)-v(hn) v(o1a)-v(o1b) v(outp)-v(outn) v(xcore.xgyr_g) i(vmx) i(vx)

* Amplifier noise referred to x, and the gyrator's output noise
alter vx acmag=0
delete all
noise v(outp,outn) vx lin 1 20e6 20e6 1
wrdata noise_amplifier.txt inoise_spectrum
noise v(xr,hn) ihh lin 1 20e6 20e6 1
wrdata noise_gyrator.txt onoise_spectrum

* Head bias noise at the pair's input with x set free. Part of it reaches
* the head terminals in common mode and turns differential at x, whose
* coupling capacitor has no twin on hn, so it is taken where the pair sees it.
alter cdx = 1e-18
alter ihh acmag=1
ac lin 1 20e6 20e6
wrdata head_to_x.txt v(x)-v(hn)
alter ihh acmag=0
set sqrnoise
noise v(x,hn) ihh lin 1 20e6 20e6 1
set filetype=ascii
write noise_x.raw
.endc
.end
