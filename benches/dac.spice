kasgyr dac bench: second stage offset DAC span, step and gain
* ---------------------------------------------------------------------------
* dac.spice    second stage offset DAC span and gain
* ---------------------------------------------------------------------------
.options num_threads=1

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Vpd   pd    0     0
Vbyp  byp   0     0
Vgsel gsel  0     {gain_high*vdd}
.param gain_high=0
Vclk  clk   0     0

* pbias diode, 10 uA unit
XMPB  pbias pbias vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Ipb   pbias 0     10u

* iref diode, 20 uA sunk by the host
XMR1  iref  iref  vdd  vdd  sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR2  iref  iref  vdd  vdd  sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR3  iref  iref  vdd  vdd  sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR4  iref  iref  vdd  vdd  sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Iref  iref  0     20u
Rref  iref  0     1meg

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* Both inputs rest at the first stage's level; the ac drive is differential.
Vcm   cm    0     0.41
Vsa   cm    sa    dc 0 ac 0.5
Vsb   cm    sb    dc 0 ac 0.5 180
Ra    sa    ina   300
Rb    sb    inb   300

* ---------------------------------------------------------------------------
* Code sequence
* ---------------------------------------------------------------------------
* 0 to 20 ns code 16 (the operating point of the ac run), then codes 0, 31
* and 15 for 20 ns each, with 100 ps edges.
.param t1=20n t2=40n t3=60n tr=100p
Vd0   dac0  0     pwl(0 0 {t1} 0 {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} {vdd})
Vd1   dac1  0     pwl(0 0 {t1} 0 {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} {vdd})
Vd2   dac2  0     pwl(0 0 {t1} 0 {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} {vdd})
Vd3   dac3  0     pwl(0 0 {t1} 0 {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} {vdd})
Vd4   dac4  0     pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0)
Vhalf half  0     0

* ---------------------------------------------------------------------------
* Stage and loads
* ---------------------------------------------------------------------------
XS2   vdd 0 ina inb outp outn pbias iref byp pd gsel dac0 dac1 dac2 dac3 dac4 half kasgyr_stage2
XCMP  vdd 0 outp outn clk q pd kasgyr_comp
CLP   outp  0     0.5p
CLN   outn  0     0.5p

.save v(outp) v(outn)

.control
ac lin 1 20e6 20e6
let gain_db = db(mag(v(outp) - v(outn)))
set found = "$?&gain_db"
if $found = 1
  echo "gain_a2_db = $&gain_db"
end

tran 0.1n 80n
let vdiff = v(outp) - v(outn)
let vcm   = (v(outp) + v(outn)) / 2
meas tran v16  find vdiff at=19.5n
meas tran v0   find vdiff at=39.5n
meas tran v31  find vdiff at=59.5n
meas tran v15  find vdiff at=79.5n
meas tran cm16 find vcm   at=19.5n
meas tran cm15 find vcm   at=79.5n

* Print nothing from a measure that found no value
set found = "$?&v0$?&v15$?&v16$?&v31"
if $found = 1111
  let mid  = (v15 + v16) / 2
  let up   = (v31 - mid) * 1e3
  let down = (mid - v0) * 1e3
  let span = up
  if down < up
    let span = down
  end
  let step = (v16 - v15) * 1e3
  echo "span_mv = $&span"
  echo "span_up_mv = $&up"
  echo "span_down_mv = $&down"
  echo "step_mv = $&step"
end
set found = "$?&cm15$?&cm16"
if $found = 11
  let vcmout = (cm15 + cm16) / 2
  echo "v_cm_out = $&vcmout"
end
.endc

.end
