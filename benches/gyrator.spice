kasgyr gyrator bench: servo loop phase margin by Tian's probe
* ---------------------------------------------------------------------------
* gyrator.spice    gyrator loop gain and phase margin
* ---------------------------------------------------------------------------
* The probe sits on the one wire of the loop, between the core's ports xg
* (the transconductor's output) and x (the pair's gate). The rest of the
* chain loads the core as in the macro, in read mode.
.include benches/head.spice
.include spice/kasgyr_core.spice
.options num_threads=1

Vdd    vdd   0    {vdd}
Iref   iref  0    20u
Rref   iref  0    1meg
Vhi    hi    0    {vdd}
Vlow   low   0    0
XH     hp    hn    head

* Chain
XBIAS  vdd 0 low pbias                                   kasgyr_biasgen
XHEAD  vdd 0 hp hn iref low low hi hi low low cms cms    kasgyr_headbias
XCORE  vdd 0 hp hn o1a o1b pbias low low xg x            kasgyr_core
XST2   vdd 0 o1a o1b outp outn pbias iref low low low
+      low low low low hi low                            kasgyr_stage2
XCMP   vdd 0 outp outn low comp low                      kasgyr_comp
Coutp  outp  0    0.5p
Coutn  outn  0    0.5p

* Tian's probe
Vprobe xg    x     dc 0 ac 1
Iprobe 0     xg    dc 0 ac 0

.control
save xg i(vprobe)
ac dec 40 1k 100meg
let vx1 = v(xg)
let ix1 = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 100meg
let loop = -1/(1-1/(2*(ac1.ix1*v(xg)-ac1.vx1*i(vprobe))+ac1.vx1+i(vprobe)))
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi

let f_unity = -1
meas ac f_unity when loop_db=0 fall=1
if f_unity > 0
  meas ac phase_unity find loop_deg at=f_unity
  let pm_deg = 180 + phase_unity
  let f_unity_mhz = f_unity/1e6
  echo "pm_deg = $&pm_deg"
  echo "f_unity_mhz = $&f_unity_mhz"
end
.endc
.end
