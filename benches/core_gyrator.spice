kasgyr core gyrator bench: servo loop phase margin of the core alone
* ---------------------------------------------------------------------------
* core_gyrator.spice    gyrator loop of the core in bench fixtures
* ---------------------------------------------------------------------------
* Only the core is a block here. The head is held at 8 mA by a current
* source and sink, with its common mode at 0.6 V through 330 ohm, the
* resistive common-mode impedance that the head bias loop presents. pbias
* comes from a diode of ten tail units, as in the bias generator. The
* second stage's input devices load o1a and o1b.
.include benches/head.spice
.include spice/kasgyr_core.spice
.options num_threads=1

.param ihead=8m rcm=660 rhead=41

Vdd    vdd   0    {vdd}
Vlow   low   0    0

* ---------------------------------------------------------------------------
* Head at 8 mA
* ---------------------------------------------------------------------------
* Each side's common-mode resistor takes a share of the source current, so
* the sources carry that much more to leave 8 mA in the stripe.
XH     hp    hn    head
Ihp    vdd   hp    {ihead * (1 + rhead / 2 / rcm)}
Ihn    hn    0     {ihead * (1 + rhead / 2 / rcm)}
Rcmp   hp    cm    {rcm}
Rcmn   hn    cm    {rcm}
Vcm    cm    0     0.6

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
XMPB   pbias pbias vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=16 L=2 m=10 mult=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
Ipb    pbias 0     100u

* ---------------------------------------------------------------------------
* Core in read mode
* ---------------------------------------------------------------------------
XCORE  vdd 0 hp hn o1a o1b pbias low low xg x   kasgyr_core

* Second stage input pair with its tail and loads
XMT2   tail2 pbias vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=16 L=2 m=80 mult=80 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM21   out2a o1a   tail2 tail2 sky130_fd_pr__pfet_01v8 W=10 L=0.2  m=16 mult=16 ad=2.9  as=2.9  pd=20.58 ps=20.58
XM22   out2b o1b   tail2 tail2 sky130_fd_pr__pfet_01v8 W=10 L=0.2  m=16 mult=16 ad=2.9  as=2.9  pd=20.58 ps=20.58
XR2A   out2a 0     0     sky130_fd_pr__res_high_po_2p85 L=7.1
XR2B   out2b 0     0     sky130_fd_pr__res_high_po_2p85 L=7.1

* ---------------------------------------------------------------------------
* Tian's probe between the gyrator output and the pair's gate
* ---------------------------------------------------------------------------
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
