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
     - 24.21 dB
     - ff_hot
     - schematic
     - met
   * - f_low
     - ≤ 1.0 MHz
     - 0.5948 MHz
     - ff_hot
     - schematic
     - met
   * - f_high
     - ≥ 120.0 MHz
     - 181 MHz
     - ss_hot
     - schematic
     - met
   * - noise
     - ≤ 3.0 nV/rtHz
     - 2.244 nV/rtHz
     - ff_hot
     - schematic
     - met
   * - headroom_10ma
     - ≤ 0.5 dB
     - 0.0505 dB
     - ss_cold
     - schematic
     - met
   * - dac_span
     - ≥ 240.0 mV
     - 252.4 mV
     - ff_hot
     - schematic
     - met
   * - function_typical
     - ≥ 24.0 and ≤ 28.0 dB
     - 27.11 dB
     - tt
     - schematic
     - met
   * - function
     - ≥ 24.0 and ≤ 28.0 dB
     - 24.58 dB
     - ff_hot
     - schematic
     - met
   * - wakeup
     - ≤ 3.0 us
     - 2.619 us
     - ss_cold
     - schematic
     - met
   * - power
     - ≤ 11.0 mW
     - 8.365 mW
     - tt
     - schematic
     - met
   * - offset
     - ≤ 20.0 mV
     - 16.42 mV
     - ss_cold sample 4
     - schematic
     - met
   * - offset_raw
     - printed
     - 33.39 mV
     - ss_hot sample 5
     - schematic
     - stretch
   * - gyrator_pm
     - ≥ 45.0 deg
     - 72.23 deg
     - ss_hot
     - schematic
     - met
   * - cmloop_pm
     - ≥ 45.0 deg
     - 89.56 deg
     - ss_cold
     - schematic
     - met
   * - startup
     - ≤ 1.0 us
     - 0.06077 us
     - tt
     - schematic
     - met
   * - cmrr
     - ≥ 40.0 dB
     - 23.8 dB
     - tt sample 2
     - schematic
     - stretch, missed
   * - pd_current
     - ≤ 5.0 uA
     - 1.713 uA
     - ff_hot temp=85
     - schematic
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
     - 7.452 ns
     - tt
     - configured
     - met
   * - flow_hold
     - ≥ 0.0 ns
     - 0.149 ns
     - tt
     - configured
     - met
   * - flow_route
     - ≤ 0
     - 0
     - tt
     - configured
     - met
   * - servo_residue
     - ≤ 1.0 mV
     - 6.707 mV
     - ss_cold
     - schematic
     - missed
