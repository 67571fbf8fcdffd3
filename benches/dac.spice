kasgyr dac bench: offset DAC span and step at the outputs of the read path
* ---------------------------------------------------------------------------
* dac.spice    offset DAC span and step in the analog chain
* ---------------------------------------------------------------------------
* The DAC's step follows R2, the second stage's output resistance at its
* bias and the DAC's own reference, so the stage is run in the analog chain
* as the macro runs it: pbias from the bias generator, inputs from the first
* stage, and the host's 20 uA into iref with nothing across it.
.include benches/head.spice
.include spice/kasgyr_core.spice
.include spice/kasgyr.spice
.options num_threads=1
.param gain_high=0

* ---------------------------------------------------------------------------
* Supply, reference and static controls
* ---------------------------------------------------------------------------
Vdd    vdd   0    {vdd}
Iref   iref  0    20u

* Head at 8 mA (code 12)
XH     hp    hn   head
Vimr3  imr3  0    {vdd}
Vimr2  imr2  0    {vdd}
Vlow   low   0    0
Vgsel  gsel  0    {gain_high*vdd}

* ---------------------------------------------------------------------------
* Code sequence
* ---------------------------------------------------------------------------
* Code 16 to 20 ns (the operating point), then codes 0, 31, 15 and 15 with
* the half step on, 20 ns each, 100 ps edges
.param t1=20n t2=40n t3=60n t4=80n tr=100p
Vd0    dac0  0    pwl(0 0 {t2} 0 {t2+tr} {vdd})
Vd1    dac1  0    pwl(0 0 {t2} 0 {t2+tr} {vdd})
Vd2    dac2  0    pwl(0 0 {t2} 0 {t2+tr} {vdd})
Vd3    dac3  0    pwl(0 0 {t2} 0 {t2+tr} {vdd})
Vd4    dac4  0    pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0)
Vhalf  half  0    pwl(0 0 {t4} 0 {t4+tr} {vdd})

* ---------------------------------------------------------------------------
* Chain and loads
* ---------------------------------------------------------------------------
XANA   vdd 0 hp hn outp outn iref low low imr2 imr3 low gsel
+      low low low low dac0 dac1 dac2 dac3 dac4 half comp     kasgyr_analog
Coutp  outp  0    0.5p
Coutn  outn  0    0.5p

.save v(outp) v(outn)

.control
tran 0.1n 100n
let vdiff = v(outp) - v(outn)
let vcm   = (v(outp) + v(outn)) / 2
meas tran v16  find vdiff at=19.5n
meas tran v0   find vdiff at=39.5n
meas tran v31  find vdiff at=59.5n
meas tran v15  find vdiff at=79.5n
meas tran v15h find vdiff at=99.5n
meas tran cm16 find vcm   at=19.5n
meas tran cm15 find vcm   at=79.5n

* Span from code 15 with the half step on, the trim's middle
set found = "$?&v0$?&v15$?&v15h$?&v16$?&v31"
if $found = 11111
  let up   = (v31 - v15h) * 1e3
  let down = (v15h - v0) * 1e3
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
