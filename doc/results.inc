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
     - 25.57 dB
     - ss_cold
     - extracted kasgyr_core, other blocks schematic
     - met
   * - f_low
     - ≤ 1.0 MHz
     - 0.5968 MHz
     - ff_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - f_high
     - ≥ 120.0 MHz
     - 167.2 MHz
     - ss_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - noise
     - ≤ 3.0 nV/rtHz
     - 2.391 nV/rtHz
     - ss_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - headroom_10ma
     - ≤ 0.5 dB
     - 0.2573 dB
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
     - 26.67 dB
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - function
     - ≥ 24.0 and ≤ 28.0 dB
     - 26.67 dB
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - wakeup
     - ≤ 3.0 us
     - 2.566 us
     - ss_hot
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
     - 10.95 mV
     - ss_hot sample 1
     - extracted kasgyr_core, other blocks schematic
     - met
   * - offset_raw
     - printed
     - 51.48 mV
     - ss_hot sample 1
     - extracted kasgyr_core, other blocks schematic
     - stretch
   * - gyrator_pm
     - ≥ 45.0 deg
     - 67.25 deg
     - ff_hot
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
     - 0.2604 us
     - ss_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - cmrr
     - ≥ 40.0 dB
     - 41.79 dB
     - tt sample 8
     - extracted kasgyr_core, other blocks schematic
     - stretch, met
   * - pd_current
     - ≤ 5.0 uA
     - 3.597 uA
     - ff_hot temp=85
     - extracted kasgyr_core, other blocks schematic
     - stretch, met
   * - model_f_low
     - ≤ 15.0 %
     - 1.038 %
     - ff_hot
     - model fitted to extracted kasgyr_core, other blocks schematic
     - met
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
     - 7.576 ns
     - tt
     - configured
     - met
   * - flow_hold
     - ≥ 0.0 ns
     - 0.136 ns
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
     - 24.96 dB
     - ff_hot vdd=1.62
     - extracted kasgyr_core, other blocks schematic
     - met
   * - gain_ss_high_supply
     - ≥ 24.0 and ≤ 28.0 dB
     - 27.19 dB
     - ss_cold vdd=1.98
     - extracted kasgyr_core, other blocks schematic
     - met
   * - trim_drift
     - ≤ 2.0 mV
     - 0.5638 mV
     - ff_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - servo_residue
     - ≤ 1.0 mV
     - 0.7329 mV
     - ss_cold
     - extracted kasgyr_core, other blocks schematic
     - met
   * - model_low_corner
     - ≤ 1.0 MHz
     - 0.603 MHz
     - ff_hot
     - model fitted to extracted kasgyr_core, other blocks schematic
     - met
   * - wakeup_clock_slow
     - ≤ 3.0 us
     - 2.955 us
     - tt clock_period=2.3e-08
     - extracted kasgyr_core, other blocks schematic
     - met
   * - wakeup_clock_fast
     - ≤ 3.0 us
     - 2.45 us
     - ss_cold clock_period=1.9e-08
     - extracted kasgyr_core, other blocks schematic
     - met
   * - offset_clock_fast
     - ≤ 20.0 mV
     - 0.35 mV
     - ss_cold clock_period=1.9e-08
     - extracted kasgyr_core, other blocks schematic
     - met
   * - wakeup_powerup
     - ≤ 3.0 us
     - 2.566 us
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
