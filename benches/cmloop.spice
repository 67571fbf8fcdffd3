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

* Tian's probe between the sense port and the OTA's input
Vloop   sm    sense dc 0 ac 0
Iprobe  0     sense dc 0 ac 0

.options num_threads=1
.save v(hp) v(hn) v(sm) v(sense) i(vloop) v(xdut.tail) v(xdut.sg)
.save @m.xdut.xpb.msky130_fd_pr__pfet_01v8_lvt[vdsat] @v.xhead.vsig[i]

.control
let supply = @vdd[dc]
let pm_worst = 360
foreach code 12 15

  * Code lines, 12 sets imr3 and imr2 only
  if $code = 15
    alter vimr1 dc = supply
    alter vimr0 dc = supply
  end
  op
  let ihead = @v.xhead.vsig[i] * 1000
  let vcm = (v(hp) + v(hn)) / 2
  let vhn = v(hn)
  echo "i_head_code{$code}_ma = $&ihead"
  echo "v_cm_code{$code} = $&vcm"
  echo "v_hn_code{$code} = $&vhn"

  * OTA output device, |Vds| above its saturation voltage
  let vds_ota = v(xdut.tail) - v(xdut.sg)
  let vdsat_ota = abs(@m.xdut.xpb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let ota_margin = vds_ota - vdsat_ota
  echo "ota_margin_code{$code}_v = $&ota_margin"

  * voltage injection
  alter @iprobe[acmag] = 0
  alter @vloop[acmag] = 1
  ac dec 40 1k 1g
  let va = v(sm)
  let vb = v(sense)
  set vplot = $curplot

  * current injection
  alter @vloop[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1k 1g
  let ia = i(vloop)
  let ib = ia + 1

  * Tian's combination of the two loop gains
  let tv = -{$vplot}.va / {$vplot}.vb
  let ti = -ia / ib
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loopdb = db(loop)
  let loopph = cph(loop) * 180 / pi
  let gain_1k = loopdb[0]
  echo "loop_1khz_code{$code}_db = $&gain_1k"
  let fu = 0
  let phu = 0
  meas ac fu when loopdb = 0 fall = 1
  meas ac phu find loopph at = fu
  if fu > 0
    let pm = 180 + phu
    let fumhz = fu / 1e6
    echo "pm_code{$code}_deg = $&pm"
    echo "f_unity_code{$code}_mhz = $&fumhz"
    if pm < pm_worst
      let pm_worst = pm
    end
  else
    let pm_worst = -360
  end
end

* The locked figure is the worse of the two codes
if pm_worst > -360
  echo "pm_deg = $&pm_worst"
end
.endc
.end
