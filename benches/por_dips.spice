kasgyr por_dips bench: power-on reset on short supply dips
* ---------------------------------------------------------------------------
* por_dips.spice    power-on reset response to supply dips
* ---------------------------------------------------------------------------
* Twenty copies of the cell as the por bench uses it, each on a supply of
* its own. Every supply starts at {vdd}, falls in 0.5 us from 1 us to its
* dip level, stays there for 0.2 to 2 us and returns in 0.5 us. A copy's
* reset asserts when por_n falls through half of its supply, and the delay
* runs from 1.5 us, where the supply reaches the dip level. A copy that
* asserts also prints how long it stays asserted. Each copy must be
* released before the dip and again at the end of the record, 2 us after
* the longest dip, or it prints nothing.
.options num_threads=1

* Dip to 0.7 V
V700_200    s700_200    0  pwl(0 {vdd} 1u {vdd} 1.5u 0.7 1.7u 0.7 2.2u {vdd})
V700_500    s700_500    0  pwl(0 {vdd} 1u {vdd} 1.5u 0.7 2u 0.7 2.5u {vdd})
V700_1000   s700_1000   0  pwl(0 {vdd} 1u {vdd} 1.5u 0.7 2.5u 0.7 3u {vdd})
V700_2000   s700_2000   0  pwl(0 {vdd} 1u {vdd} 1.5u 0.7 3.5u 0.7 4u {vdd})
X700_200    s700_200    0  p700_200    kasgyr_por
X700_500    s700_500    0  p700_500    kasgyr_por
X700_1000   s700_1000   0  p700_1000   kasgyr_por
X700_2000   s700_2000   0  p700_2000   kasgyr_por

* Dip to 0.8 V
V800_200    s800_200    0  pwl(0 {vdd} 1u {vdd} 1.5u 0.8 1.7u 0.8 2.2u {vdd})
V800_500    s800_500    0  pwl(0 {vdd} 1u {vdd} 1.5u 0.8 2u 0.8 2.5u {vdd})
V800_1000   s800_1000   0  pwl(0 {vdd} 1u {vdd} 1.5u 0.8 2.5u 0.8 3u {vdd})
V800_2000   s800_2000   0  pwl(0 {vdd} 1u {vdd} 1.5u 0.8 3.5u 0.8 4u {vdd})
X800_200    s800_200    0  p800_200    kasgyr_por
X800_500    s800_500    0  p800_500    kasgyr_por
X800_1000   s800_1000   0  p800_1000   kasgyr_por
X800_2000   s800_2000   0  p800_2000   kasgyr_por

* Dip to 0.9 V
V900_200    s900_200    0  pwl(0 {vdd} 1u {vdd} 1.5u 0.9 1.7u 0.9 2.2u {vdd})
V900_500    s900_500    0  pwl(0 {vdd} 1u {vdd} 1.5u 0.9 2u 0.9 2.5u {vdd})
V900_1000   s900_1000   0  pwl(0 {vdd} 1u {vdd} 1.5u 0.9 2.5u 0.9 3u {vdd})
V900_2000   s900_2000   0  pwl(0 {vdd} 1u {vdd} 1.5u 0.9 3.5u 0.9 4u {vdd})
X900_200    s900_200    0  p900_200    kasgyr_por
X900_500    s900_500    0  p900_500    kasgyr_por
X900_1000   s900_1000   0  p900_1000   kasgyr_por
X900_2000   s900_2000   0  p900_2000   kasgyr_por

* Dip to 1.0 V
V1000_200   s1000_200   0  pwl(0 {vdd} 1u {vdd} 1.5u 1.0 1.7u 1.0 2.2u {vdd})
V1000_500   s1000_500   0  pwl(0 {vdd} 1u {vdd} 1.5u 1.0 2u 1.0 2.5u {vdd})
V1000_1000  s1000_1000  0  pwl(0 {vdd} 1u {vdd} 1.5u 1.0 2.5u 1.0 3u {vdd})
V1000_2000  s1000_2000  0  pwl(0 {vdd} 1u {vdd} 1.5u 1.0 3.5u 1.0 4u {vdd})
X1000_200   s1000_200   0  p1000_200   kasgyr_por
X1000_500   s1000_500   0  p1000_500   kasgyr_por
X1000_1000  s1000_1000  0  p1000_1000  kasgyr_por
X1000_2000  s1000_2000  0  p1000_2000  kasgyr_por

* Dip to 1.2 V
V1200_200   s1200_200   0  pwl(0 {vdd} 1u {vdd} 1.5u 1.2 1.7u 1.2 2.2u {vdd})
V1200_500   s1200_500   0  pwl(0 {vdd} 1u {vdd} 1.5u 1.2 2u 1.2 2.5u {vdd})
V1200_1000  s1200_1000  0  pwl(0 {vdd} 1u {vdd} 1.5u 1.2 2.5u 1.2 3u {vdd})
V1200_2000  s1200_2000  0  pwl(0 {vdd} 1u {vdd} 1.5u 1.2 3.5u 1.2 4u {vdd})
X1200_200   s1200_200   0  p1200_200   kasgyr_por
X1200_500   s1200_500   0  p1200_500   kasgyr_por
X1200_1000  s1200_1000  0  p1200_1000  kasgyr_por
X1200_2000  s1200_2000  0  p1200_2000  kasgyr_por

.control
foreach depth 700 800 900 1000 1200
  foreach length 200 500 1000 2000
    save s{$depth}_{$length} p{$depth}_{$length}
  end
end
tran 2n 6u 0 5n

foreach depth 700 800 900 1000 1200
  foreach length 200 500 1000 2000
    let half = v(p{$depth}_{$length}) - 0.5*v(s{$depth}_{$length})
    meas tran half_before find half at=0.9u
    meas tran half_after find half at=6u
    meas tran half_least min half from=1u to=6u
    if half_before > 0
      if half_after > 0
        if half_least < 0
          meas tran t_assert when half=0 fall=1 td=1u
          meas tran t_release when half=0 rise=1 td=$&t_assert
          let delay_us = (t_assert - 1.5e-6)*1e6
          let asserted_us = (t_release - t_assert)*1e6
          echo "caught_{$depth}mv_{$length}ns = 1"
          echo "delay_{$depth}mv_{$length}ns_us = $&delay_us"
          echo "asserted_{$depth}mv_{$length}ns_us = $&asserted_us"
        else
          echo "caught_{$depth}mv_{$length}ns = 0"
        end
      end
    end
  end
end
.endc
.end
