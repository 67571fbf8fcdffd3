kasgyr head_codes bench: head current and headroom at every code
* ---------------------------------------------------------------------------
* head_codes.spice    head current at the 16 codes of imr
* ---------------------------------------------------------------------------
* The whole read chain loads the head, so the pair's gates and the sense
* divider sit on hp and hn as in the read mode. The code lines are changed
* with alter between operating points, which keeps the run's mismatch
* sample. A source or sink bit that is off carries no current, so its
* device's headroom is left out and the least over the bits that are on is
* printed.
.include benches/head.spice
.include benches/chain.spice
.include spice/kasgyr_core.spice
.include spice/kasgyr.spice
.options num_threads=1

Vdd    vdd   0    {vdd}
XH     hp    hn    head
XA     vdd hp hn outp outn chain code3=0 code2=0 code1=0 code0=0

.control
let supply = @vdd[dc]
let code = 0
while code < 16

  * Code lines
  let bit3 = floor(code / 8)
  let bit2 = floor(code / 4) - 2 * bit3
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  alter v.xa.vimr3 dc = bit3 * supply
  alter v.xa.vimr2 dc = bit2 * supply
  alter v.xa.vimr1 dc = bit1 * supply
  alter v.xa.vimr0 dc = bit0 * supply
  op
  set n = "$&code"

  * Stripe current
  let ihead = (v(hp) - v(xh.mid)) / 41 * 1e3
  echo "i_head_code{$n}_ma = $&ihead"

  * Input pair, from the core's flat extraction
  let vsd_pair = v(xa.xana.xcore.xpair_src) - v(xa.xana.xcore.xpair_c1a)
  let vsd_tail = v(vdd) - v(xa.xana.xcore.xpair_src)
  echo "vsd_pair_code{$n}_v = $&vsd_pair"
  echo "vsd_tail_code{$n}_v = $&vsd_tail"

  * Source and sink output devices, bits that are on
  if code > 0
    let vsd_source = supply
    let vds_sink = supply
    let bit = 0
    while bit < 4
      set b = "$&bit"
      if floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)) > 0.5
        let source = v(xa.xana.xhead.rp{$b}) - v(hp)
        let sink = v(hn) - v(xa.xana.xhead.rn{$b})
        if source < vsd_source
          let vsd_source = source
        end
        if sink < vds_sink
          let vds_sink = sink
        end
      end
      let bit = bit + 1
    end
    echo "vsd_source_code{$n}_v = $&vsd_source"
    echo "vds_sink_code{$n}_v = $&vds_sink"
  end

  let code = code + 1
end
.endc
.end
