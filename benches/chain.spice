* ---------------------------------------------------------------------------
* chain.spice    analog chain with static controls
* ---------------------------------------------------------------------------
* The controller's lines are held at their read-mode levels (hold, fast
* settle and filter bypass open, DAC at midscale) for the small-signal
* benches. iref comes from a 20 uA source with 1 Mohm across it, and each
* output carries 0.5 pF.
.subckt chain vdd hp hn outp outn code3=1 code2=1 code1=0 code0=0 dac=16 gain_high=0

* Reference current
Iref   iref  0    20u
Rref   iref  0    1meg

* Head current code
Vimr3  imr3  0    {code3*vdd}
Vimr2  imr2  0    {code2*vdd}
Vimr1  imr1  0    {code1*vdd}
Vimr0  imr0  0    {code0*vdd}

* Gain setting, 1 for the high one
Vgsel  gsel  0    {gain_high*vdd}

* Read-mode controls
Vlow   low   0    0
Vdac4  dac4  0    {floor(dac/16)*vdd}
Vdac3  dac3  0    {(floor(dac/8)-2*floor(dac/16))*vdd}
Vdac2  dac2  0    {(floor(dac/4)-2*floor(dac/8))*vdd}
Vdac1  dac1  0    {(floor(dac/2)-2*floor(dac/4))*vdd}
Vdac0  dac0  0    {(dac-2*floor(dac/2))*vdd}

XANA   vdd 0 hp hn outp outn iref imr0 imr1 imr2 imr3 low gsel
+      low low low low dac0 dac1 dac2 dac3 dac4 low comp     kasgyr_analog

* Output loads
Coutp  outp  0    0.5p
Coutn  outn  0    0.5p
.ends chain
