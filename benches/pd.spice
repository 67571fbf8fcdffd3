kasgyr pd bench: supply current in power-down
* ---------------------------------------------------------------------------
* pd.spice    power-down supply current
* ---------------------------------------------------------------------------
* pd stays high while clk runs. The current is taken from a transient, over
* the second microsecond, less the host's iref current.
.include benches/head.spice
.include spice/kasgyr_core.spice
.include spice/kasgyr_logic.spice
.include spice/kasgyr.spice
.options num_threads=1

Vdd    vdd    0      {vdd}
Vpd    pd     0      {vdd}
.param gain_high=0
Vclk   clkin  0      pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
Rclk   clkin  clk    50
Viref  iref   irefm  0
Iref   irefm  0      20u
Rref   irefm  0      1meg
Vimr3  imr3   0      {vdd}
Vimr2  imr2   0      {vdd}
Vimr1  imr1   0      0
Vimr0  imr0   0      0
Vgsel  gsel   0      {gain_high*vdd}
XH     hp     hn     head
XDUT   vdd 0 hp hn outp outn iref imr0 imr1 imr2 imr3 gsel pd clk rdy kasgyr
Coutp  outp   0      0.5p
Coutn  outn   0      0.5p

.control
save i(vdd) i(viref)
tran 1n 2u 0 1n
let i_macro = -i(vdd) - i(viref)
meas tran i_avg avg i_macro from=1u to=2u
let i_pd_analog_ua = i_avg*1e6
echo "i_pd_analog_ua = $&i_pd_analog_ua"
.endc
.end
