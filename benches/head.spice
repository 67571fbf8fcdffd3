* ---------------------------------------------------------------------------
* head.spice    bench model of the 41 ohm MR head
* ---------------------------------------------------------------------------
* The stripe is noiseless so that .noise reports the amplifier alone. The
* signal source sits in series with the stripe, and each terminal carries
* 1 pF of lead and slider capacitance to ground. rmr sets other stripes of
* the 30 to 60 ohm range.
.subckt head hp hn acmag=0 sinamp=0 sinfreq=20e6 rmr=41
Rmr   hp  mid  {rmr}  noisy=0
Vsig  mid hn   dc 0 ac {acmag} sin(0 {sinamp} {sinfreq})
Cp    hp  0    1p
Cn    hn  0    1p
.ends head

* The same head with its tone gated by rdy, so that it starts once the
* offset is trimmed.
.subckt head_gated hp hn gate sinamp=2m sinfreq=20e6
Rmr   hp  mid  41     noisy=0
Bsig  mid hn   v = {sinamp} * sin(2 * pi * {sinfreq} * time) * u(v(gate) - {vdd/2})
Cp    hp  0    1p
Cn    hn  0    1p
.ends head_gated
