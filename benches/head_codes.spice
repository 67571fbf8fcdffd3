kasgyr head_codes bench: head current and headroom at every code
* ---------------------------------------------------------------------------
* head_codes.spice    head current at the 16 codes of imr
* ---------------------------------------------------------------------------
* Three chains carry heads of 30, 41 and 60 ohm. The whole read chain loads
* each head, so the pair's gates and the sense port sit on hp and hn as in
* the read mode. The code lines are changed with alter between operating
* points, which keeps the run's mismatch sample. A source or sink bit that
* is off carries no current, so its device's margin is left out, and the
* least over the bits that are on counts. The saturation margins count only
* the codes whose head drop is at most 0.45 V.
.include benches/head.spice
.include benches/chain.spice
.include spice/kasgyr_core.spice
.include spice/kasgyr.spice
.options num_threads=1

Vdd    vdd   0    {vdd}
XH     hp    hn    head
XA     vdd hp hn outp outn chain code3=0 code2=0 code1=0 code0=0
XH30   hp30  hn30  head rmr=30
XA30   vdd hp30 hn30 outp30 outn30 chain code3=0 code2=0 code1=0 code0=0
XH60   hp60  hn60  head rmr=60
XA60   vdd hp60 hn60 outp60 outn60 chain code3=0 code2=0 code1=0 code0=0

.control
let supply = @vdd[dc]
let source_min = 10
let sink_min = 10
let code = 0
while code < 16

  * Code lines of the three chains
  let bit3 = floor(code / 8)
  let bit2 = floor(code / 4) - 2 * bit3
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  foreach chain xa xa30 xa60
    alter v.{$chain}.vimr3 dc = bit3 * supply
    alter v.{$chain}.vimr2 dc = bit2 * supply
    alter v.{$chain}.vimr1 dc = bit1 * supply
    alter v.{$chain}.vimr0 dc = bit0 * supply
  end
  op
  set n = "$&code"

  * Stripe current, 41 ohm head
  let ihead = (v(hp) - v(xh.mid)) / 41 * 1e3
  echo "i_head_code{$n}_ma = $&ihead"
  if code = 12
    let error12 = (ihead / 8 - 1) * 100
    echo "i_head_error_code12_pct = $&error12"
  end
  if code = 15
    let error15 = (ihead / 10 - 1) * 100
    echo "i_head_error_code15_pct = $&error15"
  end

  * Input pair, from the core's flat extraction
  let vsd_pair = v(xa.xana.xcore.xpair_src) - v(xa.xana.xcore.xpair_c1a)
  let vsd_tail = v(vdd) - v(xa.xana.xcore.xpair_src)
  echo "vsd_pair_code{$n}_v = $&vsd_pair"
  echo "vsd_tail_code{$n}_v = $&vsd_tail"

  * Source and sink output devices of the bits that are on, each head
  if code > 0
    foreach head 30 41 60
      if $head = 41
        set suffix = ""
      else
        set suffix = $head
      end
      let drop = v(hp$suffix) - v(hn$suffix)
      let vsd_source = supply
      let vds_sink = supply
      let source = supply
      let sink = supply
      let bit = 0
      while bit < 4
        set b = "$&bit"
        if floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)) > 0.5
          let vsd = v(xa{$suffix}.xana.xhead.rp{$b}) - v(hp$suffix)
          let vsat = abs(@m.xa{$suffix}.xana.xhead.xpd{$b}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
          let vds = v(hn$suffix) - v(xa{$suffix}.xana.xhead.rn{$b})
          let nsat = abs(@m.xa{$suffix}.xana.xhead.xnd{$b}.msky130_fd_pr__nfet_01v8[vdsat])
          if vsd < vsd_source
            let vsd_source = vsd
          end
          if vds < vds_sink
            let vds_sink = vds
          end
          if vsd - vsat < source
            let source = vsd - vsat
          end
          if vds - nsat < sink
            let sink = vds - nsat
          end
        end
        let bit = bit + 1
      end
      if $head = 41
        echo "vsd_source_code{$n}_v = $&vsd_source"
        echo "vds_sink_code{$n}_v = $&vds_sink"
      end
      let source_mv = source * 1000
      let sink_mv = sink * 1000
      echo "source_margin_code{$n}_{$head}ohm_mv = $&source_mv"
      echo "sink_margin_code{$n}_{$head}ohm_mv = $&sink_mv"
      if drop <= 0.45
        if source < source_min
          let source_min = source
        end
        if sink < sink_min
          let sink_min = sink
        end
      end
    end
  end

  let code = code + 1
end

* Least margins over the three heads, codes with at most 0.45 V of drop
let source_min_mv = source_min * 1000
echo "source_margin_min_mv = $&source_min_mv"
let sink_min_mv = sink_min * 1000
echo "sink_margin_min_mv = $&sink_min_mv"
.endc
.end
