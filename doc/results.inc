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
     - 25.25 dB
     - ff_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - f_low
     - ≤ 1.0 MHz
     - 0.5726 MHz
     - ff_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - f_high
     - ≥ 120.0 MHz
     - 154.6 MHz
     - ss_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - noise
     - ≤ 3.0 nV/rtHz
     - 2.819 nV/rtHz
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
     - 281.7 mV
     - ss_cold
     - extracted kasgyr_core, other blocks schematic
     - met
   * - function_typical
     - ≥ 24.0 and ≤ 28.0 dB
     - 26.72 dB
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - function
     - ≥ 24.0 and ≤ 28.0 dB
     - 26.72 dB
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
     - 10.51 mW
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - offset
     - ≤ 20.0 mV
     - 10.81 mV
     - ss_hot sample 1
     - extracted kasgyr_core, other blocks schematic
     - met
   * - offset_raw
     - printed
     - 44.59 mV
     - ss_hot sample 1
     - extracted kasgyr_core, other blocks schematic
     - stretch
   * - gyrator_pm
     - ≥ 45.0 deg
     - 67.43 deg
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
     - 0.2544 us
     - ss_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - cmrr
     - ≥ 40.0 dB
     - 29.85 dB
     - ff_hot sample 3
     - extracted kasgyr_core, other blocks schematic
     - stretch, missed
   * - pd_current
     - ≤ 5.0 uA
     - 4.198 uA
     - ff_hot temp=85
     - extracted kasgyr_core, other blocks schematic
     - stretch, met
   * - model_f_low
     - ≤ 15.0 %
     - 4.702 %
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
     - 6.682 ns
     - tt
     - configured
     - met
   * - flow_hold
     - ≥ 0.0 ns
     - 0.144 ns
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
     - 24.8 dB
     - ff_hot vdd=1.62
     - extracted kasgyr_core, other blocks schematic
     - met
   * - gain_ss_high_supply
     - ≥ 24.0 and ≤ 28.0 dB
     - 26.83 dB
     - ss_cold vdd=1.98
     - extracted kasgyr_core, other blocks schematic
     - met
   * - trim_drift
     - ≤ 2.0 mV
     - 0.6782 mV
     - ff_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - servo_residue
     - ≤ 1.0 mV
     - 0.7426 mV
     - ss_cold
     - extracted kasgyr_core, other blocks schematic
     - met
   * - model_low_corner
     - ≤ 1.0 MHz
     - 0.5995 MHz
     - ff_hot
     - model fitted to extracted kasgyr_core, other blocks schematic
     - met
   * - model_f_low_high
     - ≤ 15.0 %
     - 4.723 %
     - ff_hot
     - model fitted to extracted kasgyr_core, other blocks schematic
     - met
   * - model_gain_step
     - ≤ 0.1 dB
     - 0.0026 dB
     - ss_cold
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
     - 2.466 us
     - ss_cold clock_period=1.9e-08
     - extracted kasgyr_core, other blocks schematic
     - met
   * - offset_clock_fast
     - ≤ 20.0 mV
     - 0.3189 mV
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
   * - supply_dip_head_current
     - ≤ 0.1 mA
     - 0.08298 mA
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - supply_dip_supply_current
     - ≤ 5.0 uA
     - 0.9841 uA
     - ss_cold
     - extracted kasgyr_core, other blocks schematic
     - met
   * - supply_dip_rdy
     - ≤ 0 ns
     - 0 ns
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - supply_dip_wakeup
     - ≤ 3.0 us
     - 2.589 us
     - ss_cold
     - extracted kasgyr_core, other blocks schematic
     - met
   * - gain_codes_slow
     - ≥ 24.0 and ≤ 28.0 dB
     - 25.85 dB
     - ss_cold
     - extracted kasgyr_core, other blocks schematic
     - met
   * - gain_codes_slow_top
     - ≥ 24.0 and ≤ 28.0 dB
     - 26.08 dB
     - ss_cold
     - extracted kasgyr_core, other blocks schematic
     - met
   * - gain_codes_fast_low_supply
     - ≥ 24.0 and ≤ 28.0 dB
     - 24.75 dB
     - ff_hot vdd=1.62
     - extracted kasgyr_core, other blocks schematic
     - met
   * - gain_codes_fast_low_supply_top
     - ≥ 24.0 and ≤ 28.0 dB
     - 25.05 dB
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
     - 42.96 dB
     - ss_cold
     - extracted kasgyr_core, other blocks schematic
     - met
   * - psrr_100mhz
     - ≥ 30.0 dB
     - 34.01 dB
     - ff_hot
     - extracted kasgyr_core, other blocks schematic
     - met
   * - psrr_gates_20mhz
     - ≤ 10.0 mV
     - 6.479 mV
     - ss_cold
     - extracted kasgyr_core, other blocks schematic
     - met
   * - gain_step_high
     - ≥ 2.5 and ≤ 3.5 dB
     - 3.108 dB
     - ss_cold
     - extracted kasgyr_core, other blocks schematic
     - met
   * - output_level_high
     - ≤ 30.0 mV
     - 4.023e-05 mV
     - tt
     - extracted kasgyr_core, other blocks schematic
     - met
   * - dac_span_high
     - ≥ 240.0 mV
     - 268.8 mV
     - ss_cold gain_high=1
     - extracted kasgyr_core, other blocks schematic
     - met
   * - f_low_high
     - ≤ 1.0 MHz
     - 0.5727 MHz
     - ff_hot gain_high=1
     - extracted kasgyr_core, other blocks schematic
     - met
   * - f_high_high
     - ≥ 120.0 MHz
     - 152.7 MHz
     - ss_hot gain_high=1
     - extracted kasgyr_core, other blocks schematic
     - met
   * - noise_high
     - ≤ 3.0 nV/rtHz
     - 2.756 nV/rtHz
     - ff_hot gain_high=1
     - extracted kasgyr_core, other blocks schematic
     - met
   * - power_high
     - ≤ 11.0 mW
     - 10.51 mW
     - tt gain_high=1
     - extracted kasgyr_core, other blocks schematic
     - met
   * - wakeup_high
     - ≤ 3.0 us
     - 2.589 us
     - tt gain_high=1
     - extracted kasgyr_core, other blocks schematic
     - met
   * - offset_high
     - ≤ 20.0 mV
     - 13.02 mV
     - ff_hot gain_high=1 sample 4
     - extracted kasgyr_core, other blocks schematic
     - met
