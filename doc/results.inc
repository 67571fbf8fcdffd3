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
     - 25.29 dB
     - ff_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - f_low
     - ≤ 1.0 MHz
     - 0.5729 MHz
     - ff_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - f_high
     - ≥ 120.0 MHz
     - 165.6 MHz
     - ss_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - noise
     - ≤ 3.0 nV/rtHz
     - 2.788 nV/rtHz
     - ff_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - headroom_10ma
     - ≤ 0.5 dB
     - 0.0331 dB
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
     - 26.7 dB
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - function
     - ≥ 24.0 and ≤ 28.0 dB
     - 26.7 dB
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - wakeup
     - ≤ 3.0 us
     - 2.589 us
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - power
     - ≤ 11.0 mW
     - 9.143 mW
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - offset
     - ≤ 20.0 mV
     - 14.26 mV
     - ss_cold sample 2
     - extracted kasgyr_core, other blocks schematic
     - met
   * - offset_raw
     - printed
     - 40.17 mV
     - ss_hot sample 5
     - extracted kasgyr_core, other blocks schematic
     - stretch
   * - gyrator_pm
     - ≥ 45.0 deg
     - 67.44 deg
     - ff_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - cmloop_pm
     - ≥ 45.0 deg
     - 74.33 deg
     - ff_hot
     - schematic
     - met
   * - startup
     - ≤ 1.0 us
     - 0.2788 us
     - ss_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - cmrr
     - ≥ 40.0 dB
     - 29.88 dB
     - ff_hot sample 3
     - extracted kasgyr_core, other blocks schematic
     - stretch, missed
   * - pd_current
     - ≤ 5.0 uA
     - 3.855 uA
     - ff_hot temp=85
     - extracted kasgyr_core, other blocks schematic
     - stretch, met
   * - model_f_low
     - ≤ 15.0 %
     - 4.69 %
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
     - 6.399 ns
     - tt
     - configured
     - met
   * - flow_hold
     - ≥ 0.0 ns
     - 0.146 ns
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
     - 24.54 dB
     - ff_hot vdd=1.62
     - extracted kasgyr_core, other blocks schematic
     - met
   * - gain_ss_high_supply
     - ≥ 24.0 and ≤ 28.0 dB
     - 26.89 dB
     - ss_cold vdd=1.98
     - extracted kasgyr_core, other blocks schematic
     - met
   * - trim_drift
     - ≤ 2.0 mV
     - 0.682 mV
     - ff_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - servo_residue
     - ≤ 1.0 mV
     - 0.4029 mV
     - ss_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - model_low_corner
     - ≤ 1.0 MHz
     - 0.5998 MHz
     - ff_hot
     - model fitted to extracted kasgyr_core, other blocks schematic
     - met
   * - wakeup_clock_slow
     - ≤ 3.0 us
     - 2.966 us
     - tt clock_period=2.3e-08
     - extracted kasgyr_core, other blocks schematic
     - met
   * - wakeup_clock_fast
     - ≤ 3.0 us
     - 2.467 us
     - ss_cold clock_period=1.9e-08
     - extracted kasgyr_core, other blocks schematic
     - met
   * - offset_clock_fast
     - ≤ 20.0 mV
     - 0.329 mV
     - ss_cold clock_period=1.9e-08
     - extracted kasgyr_core, other blocks schematic
     - met
   * - wakeup_powerup
     - ≤ 3.0 us
     - 2.589 us
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - por_release
     - ≤ 1.62 V
     - 1.458 V
     - ss_cold
     - schematic
     - met
   * - por_hysteresis
     - ≥ 10.0 mV
     - 103.1 mV
     - ss_cold
     - schematic
     - met
   * - por_current
     - ≤ 0.4 uA
     - 0.1651 uA
     - ff_hot temp=85
     - schematic
     - met
   * - powerup_pd_low_rdy
     - ≤ 0 ns
     - 0 ns
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - wakeup_powerup_pd_low
     - ≤ 3.0 us
     - 2.589 us
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - por_hold_rdy
     - ≤ 0 ns
     - 0 ns
     - tt
     - schematic
     - met
   * - gain_codes_slow
     - ≥ 24.0 and ≤ 28.0 dB
     - 25.66 dB
     - ss_cold
     - extracted kasgyr_core, other blocks schematic
     - met
   * - gain_codes_slow_top
     - ≥ 24.0 and ≤ 28.0 dB
     - 25.88 dB
     - ss_cold
     - extracted kasgyr_core, other blocks schematic
     - met
   * - gain_codes_fast_low_supply
     - ≥ 24.0 and ≤ 28.0 dB
     - 24.5 dB
     - ff_hot vdd=1.62
     - extracted kasgyr_core, other blocks schematic
     - met
   * - gain_codes_fast_low_supply_top
     - ≥ 24.0 and ≤ 28.0 dB
     - 24.79 dB
     - ff_hot vdd=1.62
     - extracted kasgyr_core, other blocks schematic
     - met
   * - head_current_code12
     - ≥ -5.0 and ≤ 5.0 %
     - 3.474 %
     - ff_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - head_current_code15
     - ≥ -5.0 and ≤ 5.0 %
     - -3.436 %
     - ss_cold
     - extracted kasgyr_core, other blocks schematic
     - met
   * - head_current_code12_ff_low_supply
     - ≥ -5.0 and ≤ 5.0 %
     - 0.3627 %
     - ff_hot vdd=1.62
     - extracted kasgyr_core, other blocks schematic
     - met
   * - head_current_code15_ff_low_supply
     - ≥ -5.0 and ≤ 5.0 %
     - 0.0416 %
     - ff_hot vdd=1.62
     - extracted kasgyr_core, other blocks schematic
     - met
   * - head_current_code12_ss_high_supply
     - ≥ -5.0 and ≤ 5.0 %
     - -0.1752 %
     - ss_cold vdd=1.98
     - extracted kasgyr_core, other blocks schematic
     - met
   * - head_current_code15_ss_high_supply
     - ≥ -5.0 and ≤ 5.0 %
     - -0.4147 %
     - ss_cold vdd=1.98
     - extracted kasgyr_core, other blocks schematic
     - met
   * - head_source_margin
     - ≥ 0.0 mV
     - 246.5 mV
     - ss_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - head_sink_margin
     - ≥ 0.0 mV
     - 98.31 mV
     - ss_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - cmloop_pm_code15
     - ≥ 45.0 deg
     - 76.07 deg
     - ff_hot
     - schematic
     - met
   * - cmloop_gain_code15
     - ≥ 20.0 dB
     - 36.6 dB
     - ff_hot
     - schematic
     - met
   * - cmloop_pm_code15_ff_low_supply
     - ≥ 45.0 deg
     - 76.94 deg
     - ff_hot vdd=1.62
     - schematic
     - met
   * - cmloop_gain_code15_ff_low_supply
     - ≥ 20.0 dB
     - 32.78 dB
     - ff_hot vdd=1.62
     - schematic
     - met
   * - psrr_20mhz
     - ≥ 40.0 dB
     - 42.98 dB
     - ss_cold
     - extracted kasgyr_core, other blocks schematic
     - met
   * - psrr_100mhz
     - ≥ 30.0 dB
     - 34.03 dB
     - ff_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - psrr_gates_20mhz
     - ≤ 10.0 mV
     - 6.466 mV
     - ss_cold
     - extracted kasgyr_core, other blocks schematic
     - met
