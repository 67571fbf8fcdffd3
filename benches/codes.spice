kasgyr codes bench: gain and headroom at head codes 3 to 15
* ---------------------------------------------------------------------------
* codes.spice    midband gain and headroom at every head code
* ---------------------------------------------------------------------------
* One copy of the chain a code, each with its own head, in one .ac run at
* the midband frequency. The tail's saturation voltage comes from a replica
* of one tail finger held at the tail's own gate and drain voltages,
* because the flat extraction names its devices by number.
.include benches/head.spice
.include benches/chain.spice
.include spice/kasgyr_core.spice
.include spice/kasgyr.spice
.options num_threads=1

Vdd    vdd   0    {vdd}

XH3   hp3   hn3   head acmag=1
XA3   vdd hp3 hn3 outp3 outn3 chain code3=0 code2=0 code1=1 code0=1
Egt3   gt3   0    xa3.xana.pbias 0 1
Est3   st3   0    xa3.xana.xcore.xpair_src 0 1
XT3   st3   gt3   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=2.64 as=2.64 pd=16.33 ps=16.33

XH4   hp4   hn4   head acmag=1
XA4   vdd hp4 hn4 outp4 outn4 chain code3=0 code2=1 code1=0 code0=0
Egt4   gt4   0    xa4.xana.pbias 0 1
Est4   st4   0    xa4.xana.xcore.xpair_src 0 1
XT4   st4   gt4   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=2.64 as=2.64 pd=16.33 ps=16.33

XH5   hp5   hn5   head acmag=1
XA5   vdd hp5 hn5 outp5 outn5 chain code3=0 code2=1 code1=0 code0=1
Egt5   gt5   0    xa5.xana.pbias 0 1
Est5   st5   0    xa5.xana.xcore.xpair_src 0 1
XT5   st5   gt5   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=2.64 as=2.64 pd=16.33 ps=16.33

XH6   hp6   hn6   head acmag=1
XA6   vdd hp6 hn6 outp6 outn6 chain code3=0 code2=1 code1=1 code0=0
Egt6   gt6   0    xa6.xana.pbias 0 1
Est6   st6   0    xa6.xana.xcore.xpair_src 0 1
XT6   st6   gt6   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=2.64 as=2.64 pd=16.33 ps=16.33

XH7   hp7   hn7   head acmag=1
XA7   vdd hp7 hn7 outp7 outn7 chain code3=0 code2=1 code1=1 code0=1
Egt7   gt7   0    xa7.xana.pbias 0 1
Est7   st7   0    xa7.xana.xcore.xpair_src 0 1
XT7   st7   gt7   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=2.64 as=2.64 pd=16.33 ps=16.33

XH8   hp8   hn8   head acmag=1
XA8   vdd hp8 hn8 outp8 outn8 chain code3=1 code2=0 code1=0 code0=0
Egt8   gt8   0    xa8.xana.pbias 0 1
Est8   st8   0    xa8.xana.xcore.xpair_src 0 1
XT8   st8   gt8   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=2.64 as=2.64 pd=16.33 ps=16.33

XH9   hp9   hn9   head acmag=1
XA9   vdd hp9 hn9 outp9 outn9 chain code3=1 code2=0 code1=0 code0=1
Egt9   gt9   0    xa9.xana.pbias 0 1
Est9   st9   0    xa9.xana.xcore.xpair_src 0 1
XT9   st9   gt9   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=2.64 as=2.64 pd=16.33 ps=16.33

XH10  hp10  hn10  head acmag=1
XA10  vdd hp10 hn10 outp10 outn10 chain code3=1 code2=0 code1=1 code0=0
Egt10  gt10  0    xa10.xana.pbias 0 1
Est10  st10  0    xa10.xana.xcore.xpair_src 0 1
XT10  st10  gt10  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=2.64 as=2.64 pd=16.33 ps=16.33

XH11  hp11  hn11  head acmag=1
XA11  vdd hp11 hn11 outp11 outn11 chain code3=1 code2=0 code1=1 code0=1
Egt11  gt11  0    xa11.xana.pbias 0 1
Est11  st11  0    xa11.xana.xcore.xpair_src 0 1
XT11  st11  gt11  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=2.64 as=2.64 pd=16.33 ps=16.33

XH12  hp12  hn12  head acmag=1
XA12  vdd hp12 hn12 outp12 outn12 chain code3=1 code2=1 code1=0 code0=0
Egt12  gt12  0    xa12.xana.pbias 0 1
Est12  st12  0    xa12.xana.xcore.xpair_src 0 1
XT12  st12  gt12  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=2.64 as=2.64 pd=16.33 ps=16.33

XH13  hp13  hn13  head acmag=1
XA13  vdd hp13 hn13 outp13 outn13 chain code3=1 code2=1 code1=0 code0=1
Egt13  gt13  0    xa13.xana.pbias 0 1
Est13  st13  0    xa13.xana.xcore.xpair_src 0 1
XT13  st13  gt13  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=2.64 as=2.64 pd=16.33 ps=16.33

XH14  hp14  hn14  head acmag=1
XA14  vdd hp14 hn14 outp14 outn14 chain code3=1 code2=1 code1=1 code0=0
Egt14  gt14  0    xa14.xana.pbias 0 1
Est14  st14  0    xa14.xana.xcore.xpair_src 0 1
XT14  st14  gt14  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=2.64 as=2.64 pd=16.33 ps=16.33

XH15  hp15  hn15  head acmag=1
XA15  vdd hp15 hn15 outp15 outn15 chain code3=1 code2=1 code1=1 code0=1
Egt15  gt15  0    xa15.xana.pbias 0 1
Est15  st15  0    xa15.xana.xcore.xpair_src 0 1
XT15  st15  gt15  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=2.64 as=2.64 pd=16.33 ps=16.33

.control
op
let tail_min = 10
let source_min = 10
let sink_min = 10

* Headroom at each code, source and sink over the bits that are on
let code = 3
while code < 16
  set n = "$&code"
  let tail = v(vdd) - v(xa{$n}.xana.xcore.xpair_src) - abs(@m.xt{$n}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let tail_mv = tail * 1000
  echo "tail_margin_code{$n}_mv = $&tail_mv"
  if tail < tail_min
    let tail_min = tail
  end
  let source = 10
  let sink = 10
  let bit = 0
  while bit < 4
    set b = "$&bit"
    if floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)) > 0.5
      let vsd = v(xa{$n}.xana.xhead.rp{$b}) - v(hp{$n})
      let vsat = abs(@m.xa{$n}.xana.xhead.xpd{$b}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      if vsd - vsat < source
        let source = vsd - vsat
      end
      let vds = v(hn{$n}) - v(xa{$n}.xana.xhead.rn{$b})
      let nsat = abs(@m.xa{$n}.xana.xhead.xnd{$b}.msky130_fd_pr__nfet_01v8[vdsat])
      if vds - nsat < sink
        let sink = vds - nsat
      end
    end
    let bit = bit + 1
  end
  let source_mv = source * 1000
  echo "source_margin_code{$n}_mv = $&source_mv"
  let sink_mv = sink * 1000
  echo "sink_margin_code{$n}_mv = $&sink_mv"
  if source < source_min
    let source_min = source
  end
  if sink < sink_min
    let sink_min = sink
  end
  let code = code + 1
end

let tail_min_mv = tail_min * 1000
echo "tail_margin_min_mv = $&tail_min_mv"
let source_min_mv = source_min * 1000
echo "source_margin_min_mv = $&source_min_mv"
let sink_min_mv = sink_min * 1000
echo "sink_margin_min_mv = $&sink_min_mv"

* Midband gain at each code. The vectors here live in the ac plot, so the
* extremes start after the analysis.
ac lin 1 20e6 20e6
let gain_min = 100
let gain_max = -100
let code = 3
while code < 16
  set n = "$&code"
  let gain = db(v(outp{$n}) - v(outn{$n}))
  echo "gain_code{$n}_db = $&gain"
  if gain < gain_min
    let gain_min = gain
  end
  if gain > gain_max
    let gain_max = gain
  end
  let code = code + 1
end
echo "gain_min_db = $&gain_min"
echo "gain_max_db = $&gain_max"
.endc
.end
