kasgyr cmrr bench: common-mode rejection at 100 MHz
* ---------------------------------------------------------------------------
* cmrr.spice    differential and common-mode gain at 100 MHz
* ---------------------------------------------------------------------------
* Common-mode interference reaches the head through two equal 1 pF
* capacitors. The CMRR is the differential gain over the gain from the
* head's common-mode voltage, on the same mismatch sample.
.include benches/head.spice
.include benches/chain.spice
.include spice/kasgyr_core.spice
.include spice/kasgyr.spice
.options num_threads=1

Vdd    vdd   0    {vdd}
XH     hp    hn    head acmag=1
XA     vdd hp hn outp outn chain
Vcm    cm    0    dc 0 ac 0
Ccmp   cm    hp   1p
Ccmn   cm    hn   1p

.control
save hp hn outp outn
ac lin 1 100e6 100e6
let gain_dm = abs(v(outp)-v(outn))/abs(v(hp)-v(hn))
alter v.xh.vsig acmag=0
alter vcm acmag=1
ac lin 1 100e6 100e6
let gain_cm = abs(v(outp)-v(outn))/abs((v(hp)+v(hn))/2)
let cmrr_db = db(ac1.gain_dm/gain_cm)
echo "cmrr_db = $&cmrr_db"
print ac1.gain_dm gain_cm
.endc
.end
