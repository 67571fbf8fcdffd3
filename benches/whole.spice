* ---------------------------------------------------------------------------
* whole.spice    macro with controller, head and host sources
* ---------------------------------------------------------------------------
* pd falls at 0.2 us with a 100 ps edge. clk has 100 ps edges through
* 50 ohm, and its period is the parameter clock_period (20 ns, 50 MHz,
* unless a row sets it). The head is at 8 mA (code 12), and its 2 mV tone at
* 20 MHz starts when rdy rises. The meters in the head and iref lines let the
* benches take their currents out of the supply power.
.include benches/head.spice
.include spice/kasgyr_core.spice
.include spice/kasgyr_logic.spice
.include spice/kasgyr.spice
.options num_threads=1
.param clock_period=20n gain_high=0

Vdd    vdd    0      {vdd}
Vpd    pd     0      pwl(0 {vdd} 0.2u {vdd} 0.2001u 0)
Vclk   clkin  0      pulse(0 {vdd} 5n 0.1n 0.1n {clock_period/2-0.1n} {clock_period})
Rclk   clkin  clk    50

* Host reference and head code
Viref  iref   irefm  0
Iref   irefm  0      20u
Rref   irefm  0      1meg
Vimr3  imr3   0      {vdd}
Vimr2  imr2   0      {vdd}
Vimr1  imr1   0      0
Vimr0  imr0   0      0
Vgsel  gsel   0      {gain_high*vdd}

* Head
Vhead  hp     hpm    0
XH     hpm    hn     rdy    head_gated sinamp=2m sinfreq=20e6

XDUT   vdd 0 hp hn outp outn iref imr0 imr1 imr2 imr3 gsel pd clk rdy kasgyr

* Loads
Coutp  outp   0      0.5p
Coutn  outn   0      0.5p
Crdy   rdy    0      20f
