.. Written by tools/results.py from a sign-off run's values.csv.

Figures from ``signoff run signoff/kasgyr.toml``, worst over the corners and samples that each row names.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Netlist
     - Status
   * - gain
     - ≥ 24.0 and ≤ 28.0 dB
     - 26.44 dB
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - f_low
     - ≤ 1.0 MHz
     - 0.5998 MHz
     - ff_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - f_high
     - ≥ 120.0 MHz
     - 166.8 MHz
     - ss_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - noise
     - ≤ 3.0 nV/rtHz
     - 2.382 nV/rtHz
     - ss_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - headroom_10ma
     - ≤ 0.5 dB
     - 0.2576 dB
     - ss_cold
     - extracted kasgyr_core, other blocks schematic
     - met
   * - dac_span
     - ≥ 240.0 mV
     - 269.9 mV
     - ff_hot
     - schematic
     - met
   * - function_typical
     - ≥ 24.0 and ≤ 28.0 dB
     - 26.69 dB
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - function
     - ≥ 24.0 and ≤ 28.0 dB
     - 26.69 dB
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - wakeup
     - ≤ 3.0 us
     - 2.566 us
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - power
     - ≤ 11.0 mW
     - 8.802 mW
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - offset
     - ≤ 20.0 mV
     - 11.67 mV
     - ff_hot sample 4
     - extracted kasgyr_core, other blocks schematic
     - met
   * - offset_raw
     - printed
     - 50.5 mV
     - ss_cold sample 1
     - extracted kasgyr_core, other blocks schematic
     - stretch
   * - gyrator_pm
     - ≥ 45.0 deg
     - 69.78 deg
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - cmloop_pm
     - ≥ 45.0 deg
     - 80.42 deg
     - ss_cold
     - schematic
     - met
   * - startup
     - ≤ 1.0 us
     - 0.2577 us
     - ss_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - cmrr
     - ≥ 40.0 dB
     - 43.2 dB
     - tt sample 8
     - extracted kasgyr_core, other blocks schematic
     - stretch, met
   * - pd_current
     - ≤ 5.0 uA
     - 3.578 uA
     - ff_hot temp=85
     - extracted kasgyr_core, other blocks schematic
     - stretch, met
   * - model_f_low
     - ≤ 15.0 %
     - not measured
     - 
     - 
     - open
   * - logic_bench
     - ≤ 0
     - 0
     - tt
     - configured
     - met
   * - logic_reset
     - ≤ 0
     - 0
     - tt
     - configured
     - met
   * - flow_setup
     - ≥ 0.0 ns
     - 6.938 ns
     - tt
     - configured
     - met
   * - flow_hold
     - ≥ 0.0 ns
     - 0.143 ns
     - tt
     - configured
     - met
   * - flow_route
     - ≤ 0
     - 0
     - tt
     - configured
     - met
   * - gain_ff_low_supply
     - ≥ 24.0 and ≤ 28.0 dB
     - 24.97 dB
     - ff_hot vdd=1.62
     - extracted kasgyr_core, other blocks schematic
     - met
   * - gain_ss_high_supply
     - ≥ 24.0 and ≤ 28.0 dB
     - 27.2 dB
     - ss_cold vdd=1.98
     - extracted kasgyr_core, other blocks schematic
     - met
   * - trim_drift
     - ≤ 2.0 mV
     - 0.383 mV
     - ff_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - servo_residue
     - ≤ 1.0 mV
     - 5.81 mV
     - ss_cold
     - extracted kasgyr_core, other blocks schematic
     - missed
