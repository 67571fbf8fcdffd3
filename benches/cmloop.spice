* ---------------------------------------------------------------------------
* cmloop.spice    head common-mode loop gain and phase margin
* ---------------------------------------------------------------------------
.include benches/head.spice

* ---------------------------------------------------------------------------
* Supply, reference and controls
* ---------------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Iref    iref  0     dc 20u
Rref    iref  0     1meg
Vpd     pd    0     dc 0
Vbyp    byp   0     dc 0
Vimr0   imr0  0     dc 0
Vimr1   imr1  0     dc 0
Vimr2   imr2  0     {vdd}
Vimr3   imr3  0     {vdd}

* ---------------------------------------------------------------------------
* Block, head and amplifier load
* ---------------------------------------------------------------------------
Xdut    vdd 0 hp hn iref imr0 imr1 imr2 imr3 pd byp sm sense kasgyr_headbias
Xhead   hp hn head
Cgatep  hp    0     1p
Cgaten  hn    0     1p
Ccouple hp    x     30p
Cx      x     0     1p
* keeps x defined at DC, far below the coupling path's admittance
Rx      x     0     1g

* Tian's probe between the divider's output and the OTA's input
Vloop   sm    sense dc 0 ac 0
Iprobe  0     sense dc 0 ac 0

.options num_threads=1
.save v(hp) v(hn) v(sm) v(sense) i(vloop)

.control
op
let ihead = @v.xhead.vsig[i] * 1000
let vcm = (v(hp) + v(hn)) / 2
echo "i_head_ma = $&ihead"
echo "v_cm = $&vcm"

* voltage injection
alter @vloop[acmag] = 1
ac dec 40 1k 1g
let va = v(sm)
let vb = v(sense)

* current injection
alter @vloop[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 1g
let ia = i(vloop)
let ib = ia + 1

* Tian's combination of the two loop gains
let tv = -ac1.va / ac1.vb
let ti = -ia / ib
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopdb = db(loop)
let loopph = cph(loop) * 180 / pi
let fu = 0
let phu = 0
meas ac fu when loopdb = 0 fall = 1
meas ac phu find loopph at = fu
if fu > 0
  let pm = 180 + phu
  let fumhz = fu / 1e6
  echo "pm_deg = $&pm"
  echo "f_unity_mhz = $&fumhz"
end
.endc
.end
