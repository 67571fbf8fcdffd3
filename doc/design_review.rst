=============
Design review
=============

The plan was reviewed before any circuit was designed, by reading it
against the specification, and a second time later for the wake-up and trim
sequence. The table below keeps each fault that held, with its severity, the
fix that the design carries and the row or bench figure that now covers it.
Row names are those of the sign-off configurations. The review of the first
cut follows in its own section.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Low corner at ff_hot. Cc, L and Rb form a second-order high-pass. At
       Q = 0.52 its -3 dB point is 1.48 f0, which reaches 1.04 to 1.18 MHz at
       ff_hot.
     - high
     - Damping set for Q near 0.7 (Rb = 8.2 kohm plus the Rz path through
       the integrator), so the -3 dB point sits at f0.
     - rows f_low and gyrator_pm at every corner
   * - DR2
     - Wake-up with filtered iref mirrors. The head current is 30% of final
       when hold opens, and its late rise leaves 50 to 130 mV of drift at the
       output after rdy, which a trim record ending at 2.2 us does not see.
     - high
     - Filters bypassed during Start. The trim record is read at its end,
       1.7 us after rdy, where the offset is within 0.1 mV of its level at
       10 us, and the trim_end bench follows the drift to 10 us. The
       wake-up time also waits for the output's DC to settle within 5 mV.
     - rows offset, wakeup and trim_drift; figure wakeup.i_head_hold_ma
   * - DR3
     - Servo error at the first strobe at ss_hot. With 2 Rb Cc of 0.4 to
       0.5 us the servo leaves about 3 mV at the output per mV of
       first-stage offset, which the trim stores.
     - high
     - Fast settle raises the T3/T4 tail and so the integrator's gain, and
       Rz in series with Cg damps it. The residue at the first strobe is 4
       to 7 mV at the output in the first cut, above the plan's 1 mV, while
       the trimmed offset meets its limit.
     - row offset with seeds at every corner; figure
       wakeup.servo_residue_mv
   * - DR4
     - DAC span at ss_cold and step at ff_hot, with the DAC biased from the
       beta multiplier.
     - medium
     - DAC mirrored from iref, later from iref and the bias generator
       together (DR37).
     - rows dac_span and offset
   * - DR5
     - Noise at ss_hot from the common-mode loop's zero resistor on the
       whole sink's gate.
     - high
     - Main sink mirrored with a filtered gate. The OTA drives only a small
       slice, which carries the zero.
     - row noise; figure noise.noise_head_bias_nv
   * - DR6
     - Noise at tt from T5/T6 with split 25 uA tails.
     - medium
     - T5/T6 at 1.3 uA a side with a mirror load.
     - row noise; figure noise.noise_core_nv, and noise.noise_gyrator_nv
       where the core is simulated from its schematic
   * - DR7
     - Power-down current with clk running. The controller's flops draw
       about 28 uA from the clock at ff_hot, which ngspice cannot see.
     - medium
     - A kit clock gate stops the controller's clock while pd is high and
       after rdy. The pd bench adds the controller's leakage, estimated
       from its Liberty.
     - row pd_current; rows logic_bench and logic_reset
   * - DR8
     - Noise with a short-channel excess factor of 1.5 at ss_hot.
     - medium
     - Pair tail at 3 mA.
     - row noise at ss_hot
   * - DR9
     - CI time with a 20 ps maximum step in the whole-circuit benches.
     - medium
     - Maximum step of 0.5 ns. The wake-up figures were the same to four
       digits at 0.5 and 1 ns. Since DR35 the step is 2 ns.
     - CI time recorded with the results table
   * - DR10
     - Operating point over corners. The first-stage outputs move with I R
       of the bias, from 0.37 V at ss_cold to 0.58 V at ff_hot.
     - low
     - Headroom checked at both ends. The cascode keeps the pair's Vsd at
       0.27 V or more.
     - row headroom_10ma at ss_cold
   * - DR11
     - End of fast settle just before the search. A steady current in a
       proportional damping path, or a null that moves between the two
       modes, steps x when fast settle ends, and the trim stores the
       transient.
     - high
     - Damping by Rz in series with Cg, which carries no steady current.
       Fast settle ends 1.2 us before the first strobe. The T3/T4 mirror
       runs in weak inversion in both modes and T3/T4 at L = 2, which cut
       the null shift from 40 mV to a few mV at the first stage's output,
       and the fast-settle tail is four times the normal one.
     - row offset with seeds at every corner; figure
       wakeup.servo_residue_mv

Review of the first cut
=======================

The first cut was reviewed in turn, against the specification and the
plan, with its own sign-off figures and a few runs that no bench of the
project makes (the supply crossings, an operating point of each stage over
the supply, the common-mode admittance of each head terminal). The table
below keeps each fault that held, with the fix and the run that shows it.
Figures are from the extracted core unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - Gain at the supply crossings. The ac bench gave 22.65 dB at ff,
       1.62 V, 85 C and 29.02 dB at ss, 1.98 V, -20 C (schematic). The
       tails' standard pfet units sat in triode at 1.62 V, the pair at
       L = 0.15 lost its gain to its own output resistance at ff, and the
       beta multiplier's current rose 9% over the supply range.
     - high
     - lvt tail units of W = 16, L = 2 on pbias, pair at L = 0.2 with lvt
       cascodes, second stage at L = 0.2, beta multiplier at L = 2 with an
       L = 4 mirror. The gain is 24.97 dB at ff, 1.62 V and 27.20 dB at
       ss, 1.98 V. The first stage's tail still has only 0.17 V at ss,
       -20 C, 1.62 V.
     - rows gain_ff_low_supply and gain_ss_high_supply; design notes on
       the resizing
   * - DR13
     - CMRR at 100 MHz of 24 dB at tt on every seed. The sink's filtered
       gate followed hn through the sink's gate-drain capacitance, so hn
       presented 4.3 mS to ground against 1.0 mS at hp.
     - medium
     - Sink gate filter capacitor raised from 4 to 48 pF, with a stronger
       start-up boost and bypass so that the head current still settles in
       the Start phase. The balance costs about 0.3 nV/rtHz of noise.
     - row cmrr over ten seeds (43.2 to 50.8 dB at tt)
   * - DR14
     - The cascode bias put XMNS in triode, with vcg at 0.11 V, and the
       pair's Vsd at 0.16 V at ff_hot.
     - medium
     - Cascodes and their replica are lvt at the pair's current density,
       which raises vcg to 0.48 to 0.64 V.
     - rows gain and headroom_10ma; the ac bench prints the pair's and the
       cascode's Vsd at codes 12 and 15
   * - DR15
     - Trimmed offset tail at ss_cold, which five seeds a corner cannot
       show.
     - medium
     - The servo residue was brought within its share (DR11). Over 30
       seeds at each corner on the current design (``make mismatch``), the
       trimmed offset is at most 15.8 mV at ss_cold (mean 5.2, sigma
       3.7 mV) and 13.2 mV at ff_hot (mean 6.0, sigma 3.6 mV), with no
       sample over 20 mV. The mean plus three sigma is 16.6 mV at ff_hot.
       In the high gain setting it is at most 13.0 mV (ff_hot).
       The distribution is kept in the datasheet's section on wake-up and
       trim.
     - row offset; ``make mismatch``
   * - DR11
     - Servo error at the first strobe, 4.8 mV at the output at tt and up
       to 6.7 mV over the corners in the first cut.
     - high
     - Integrator mirror at a sixteenth of its gate area and a damping
       resistor added in fast settle. The error left at the slow corners
       came from the state that fast settle handed over, not from its null:
       T5/T6 balanced 6.5 mV from Cg's reset level, and at ss_cold hold
       opened before the head's common mode had settled. T5/T6 are now
       W = 20, L = 2 on a W = 16, L = 4 mirror, and Start lasts 36 cycles.
       Once hn was held low, T5/T6 balanced 3 mV below the reset level and
       fast settle drove the output off its null, so fast settle now lasts
       2 cycles and normal settling 73. The sign-off run's wakeup bench
       gives 0.12 mV at tt, 0.18 mV at ss_cold, 0.40 mV at ss_hot and
       0.27 mV at ff_hot.
     - row servo_residue
   * - DR16
     - The DAC gate's short pull-up leaks into the 1 Mohm filter after the
       trim.
     - low
     - Pull-up of W = 0.42, L = 1. With the DAC near one end at ff_hot the
       output moves 0.38 mV after rdy, against 6.6 mV with the short one.
     - row trim_drift (bench trim_end)
   * - DR17
     - An ideal 0 V source stood inside kasgyr_headbias as the common-mode
       loop's probe point.
     - low
     - The loop break is brought out as the ports sm and sense, joined in
       the top level and opened by the cmloop bench's probe.
     - row cmloop_pm

Splitting the input pair into two half pairs, one gate on hn and one on hp
with a coupling capacitor each, was proposed for the CMRR and not taken. The
half on hp would sit 0.33 to 0.41 V above the other, and its common source
would need 1.79 V at ss_cold and 10 mA, above the 1.62 V supply. The
conversion was found at the head terminals (DR13) in any case.

Review of the drawn core and of the operating space
===================================================

Once every binding row was met with the core drawn, the landed design was
read again, with runs that no bench of the project made then (the gain at
every head code, the common-mode loop at code 15, the head current over the
corners), and the plan for what follows it (head codes and heads of 30 to
60 ohm, a power-on reset, a second gain setting) was read before it was
built. The table below keeps each fault that held, with the fix and the
run that covers it. Figures are from the extracted core unless they say
otherwise, and the rows named are those of signoff/kasgyr.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR18
     - Gain at low head codes at ss_cold: 21.85 dB at code 2 and 23.09 dB
       at code 4. The common-mode loop held the head's midpoint at 0.60 V,
       so hn rose at low codes and the pair's tail lost its headroom.
     - medium
     - The loop holds hn at 5 uA of iref in 67 kohm of poly (0.35 V at
       tt, 0.32 to 0.40 V over the corners and crossings), so the pair
       sees the same bias at every code.
     - rows gain_codes_slow, gain_codes_slow_top,
       gain_codes_fast_low_supply and gain_codes_fast_low_supply_top
       (codes bench, codes 3 to 15)
   * - DR19
     - Common-mode OTA in triode at code 15 at ff, 1.62 V, 85 C, with a
       loop gain of 5.1 dB at 1 kHz.
     - medium
     - lvt OTA mirror of W = 8, L = 2 and a slice three times wider, so
       the slice needs 0.61 V at its gate.
     - rows cmloop_pm_code15, cmloop_gain_code15 and their ff, 1.62 V
       rows (cmloop bench at codes 12 and 15)
   * - DR20
     - Noise row without the pair's gate resistance, about 27 ohm a gate
       with fingers contacted at one end.
     - low
     - Every finger of the pair and the cascodes contacted at both ends
       (8.95 ohm a gate at tt). The noise bench puts the drawn resistance,
       computed from the layout and the kit's poly figures, in series with
       each gate.
     - row noise (noise bench, figure noise_gate_nv)
   * - DR21
     - Head current against its code: 7.71 to 8.70 mA at code 12 and 9.61
       to 10.83 mA at code 15 over the corners.
     - medium
     - DAC and reference cell at L = 1, cascodes on the iref mirror and
       the pfet-to-nfet step. The remaining spread follows the process.
     - rows head_current_code12 and head_current_code15 at the four
       corners and both supply crossings (head_codes bench)
   * - DR22
     - Supply ramp with pd low: the controller was never reset.
     - medium
     - Power-on reset cell kasgyr_por; the controller's reset is pd or the
       power-on reset.
     - rows por_release, por_hysteresis, por_current (por bench),
       powerup_pd_low_rdy and wakeup_powerup_pd_low (powerup_pd_low bench)
   * - DR23
     - A power-on reset that starts the wake-up on its own release runs
       the search at a supply where the DAC is dead.
     - high
     - An arming latch, cleared by the power-on reset and set only by a
       high pd, so a wake-up starts only on a fall of pd after the
       release.
     - row por_hold_rdy (supply held at the release level); the
       controller's testbench, which catches the planted fault
       por_wake_on_release
   * - DR24
     - Second gain setting by a load ratio lowers the output pole and
       grows the DAC step.
     - high
     - Fixed. Source degeneration between split tails (163 ohm of poly),
       in for the normal setting and shunted to 35 ohm by a switched poly
       branch for the high one. The step is 2.91 to 3.11 dB, f_high in the
       high setting at least 152.7 MHz, and the DAC span at least 268.8 mV
       there, in the clean-clone sign-off run (datasheet, "Gain
       settings").
     - rows gain_step_high, f_high_high, f_low_high, noise_high,
       dac_span_high, offset_high (five seeds at ss_hot and ff_hot),
       power_high and wakeup_high
   * - DR25
     - Head source headroom with hn held low and a 60 ohm head at code 15.
     - medium
     - The head's drop is limited to 0.45 V. The DAC's poly is 345 ohm and
       its switches doubled, with no cascode on the source.
     - rows head_source_margin and head_sink_margin, 30, 41 and 60 ohm
       heads at ss_cold and ss_hot (head_codes bench)
   * - DR26
     - Supply rejection criterion set at the head rather than at the
       pair's gates.
     - medium
     - The criterion is x - hn at the pair's gates, which the psrr bench
       prints. The source's gate stays referred to vdd. The cause was the
       bit switches, whose gates sat on the rails, and the source's
       admittance to vdd. The switch gates now sit on filtered rails, and
       RC networks that carry no DC give each head terminal the
       admittance to vdd and to vss that the other presents. At code 12
       the rejection is 43.0 to 49.1 dB at 20 MHz and 34.0 to 38.0 dB at
       100 MHz, with 3.2 to 6.5 mV per volt at the pair's gates.
     - rows psrr_20mhz, psrr_100mhz and psrr_gates_20mhz (psrr bench)
   * - DR27
     - CI time with every block extracted and the new rows.
     - low
     - One wakeup record took 2 min 16 s at tt with the core extracted
       (three records run side by side on 8 cores). The per-code gain is
       one .ac over copies of the chain, and long seed runs stay in make
       targets. The whole of .ci/run took 2021 s on a clean clone with
       make mismatch running beside it at the lowest priority, over the
       30-minute aim, so the time stayed open until DR35.
     - CI time recorded with the results table
   * - DR28
     - imr or gsel changed while the macro reads.
     - low
     - The controller holds imr[3:0] and gsel in latches that are open
       only while pd is high and are cleared while the power-on reset
       asserts (DR30).
     - the controller's testbench (the pins changed during a read) and
       reset test

Review of the operating space and the power-on reset
====================================================

The design with the operating space closed and the power-on reset added
was read again, with runs outside the project's benches at other codes,
heads and corners, a supply dip while reading, and a timed clean-clone
run of .ci/run. The table below keeps each fault that held. The cases
without a fix are the next work, in the order of their severity and of
CI's cost.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR29
     - Supply and common-mode rejection away from code 12 and tt. The
       balance networks of hp and hn are fixed values set at code 12.
       Supply rejection at 20 MHz is 34.5 dB at code 3 (tt), and CMRR at
       100 MHz without mismatch is 38.0 dB at ss_cold and 33.9 dB at
       ff_hot at code 12.
     - high
     - Open. A balance that follows the code and holds over the corners.
     - not yet run in the sign-off configuration
   * - DR30
     - A supply dip while reading, with the pins already at code 15,
       leaves the head biased at code 15 with rdy low and the analog at
       full current until pd is pulsed.
     - high
     - Fixed. The analog blocks take their power-down from the controller
       (pd, the power-on reset, or not armed since it), and the held code
       and gain setting are cleared while the reset asserts. After the dip
       the head current peaks at 0.083 mA while the supply returns, rdy
       stays low, the supply current is 0.72 uA (tt) and 0.98 uA (ss_cold)
       until the pd pulse, and the wake-up from it takes 2.589 us.
     - rows supply_dip_head_current, supply_dip_supply_current,
       supply_dip_rdy and supply_dip_wakeup (supply_dip bench, tt and
       ss_cold); the controller's testbench and reset test
   * - DR31
     - At ss_cold a fall to 0.7 V in 0.5 us is caught 0.95 us later,
       while rdy stays high.
     - low
     - Fixed as a statement. The datasheet gives, from the reset cell
       alone at tt and ss_cold, the dips from 1.62 V that it catches and
       how late, and asks the host to pulse pd after any other supply
       event below 1.62 V. No faster detector was added.
     - make dips (the datasheet's dips table); the supply_dip bench
   * - DR32
     - Noise on a 60 ohm head at code 11, 3.10 nV/rtHz at tt and 3.43 at
       ff_hot. The common-mode OTA's noise reaches the slice's gate
       through the zero network.
     - medium
     - Open. sg is to be kept quiet above the loop's crossover.
     - not yet run in the sign-off configuration
   * - DR33
     - A second gain setting by a larger second-stage tail lifts the
       outputs by about 0.16 V.
     - medium
     - Fixed. The tails carry 0.75 mA a side, and matched nfet sinks at
       the outputs, fed from a replica of the pair, take the added
       0.32 mA a side back, so R2 carries 0.43 mA as before. The output
       level moves by less than 0.001 mV between the settings, and stays
       within 3.1 mV of the former stage's at every corner.
     - rows output_level_high and gain_step_high at every corner
   * - DR34
     - Strap resistance in the head-current paths, which a
       capacitance-only extraction leaves out.
     - medium
     - Open. It applies once the head bias is drawn.
     - the head bias is not drawn
   * - DR35
     - CI's cost. A clean clone ran .ci/run in 2086 s on 8 cores and 207
       CPU minutes, 57% of the rows' time in the 22 trim records, which
       would take about 110 minutes on 2 cores.
     - high
     - Each whole-circuit record ends 4.5 us after pd's fall, trim_end
       keeps its 10 us, and all run at a 2 ns maximum step, which the
       clock's edges make nearly free. Every changed figure stayed within
       0.08 mV, 0.001 dB and 0.1 ns (design notes, "Whole-circuit records
       longer than their figures need"). The planted fault of a
       controller that wakes on the reset's release is caught by the
       controller's testbench. .ci/run on a clean clone with an empty HOME
       took 585 s on 8 cores and 58.8 CPU minutes.
     - the CPU and wall time that .ci/run prints; the README's CI line
   * - DR36
     - The specification's stretch CMRR row ran at tt only, while the
       specification holds it at every corner.
     - medium
     - The locked row names every corner. The clean-clone run gives 29.9
       dB at worst (ff_hot), with 14 of the 40 samples under 40 dB at
       ss_cold, ss_hot and ff_hot. The miss is DR29's and stays listed.
     - row cmrr (stretch) at every corner with ten seeds; signoff/pending
       key cmrr-corners
   * - DR37
     - DAC span at ff_hot in the high setting, 221.3 mV in the analog
       chain.
     - low
     - Fixed. The DAC's reference sums iref and a pbias unit, and the span
       is at least 268.8 mV.
     - rows dac_span and dac_span_high
   * - DR38
     - A head signal during the wake-up moves the stored code, because the
       search reads the output at single strobes.
     - medium
     - Fixed as a statement. The datasheet requires a quiet head from
       pd's fall until rdy rises.
     - not run

Changes since the review
========================

The design departs from the reviewed plan in the points below. The review
of the first cut read their first versions. The versions below came with
its fixes and have not yet had an independent review of their own.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - Cascoded input pair at L = 0.2, lvt cascodes biased from a replica
       of the tail node, lvt tail units
     - A pfet_01v8 at L = 0.15 has gm/gds of 5 to 11, which alone held the
       first stage to a gain of 3.4. Standard tail units sat in triode at
       1.62 V (DR12).
   * - T3/T4 and T5/T6 in weak inversion without degeneration resistors,
       tails from pbias
     - The split tails' mismatch across R3 moved the servo's null between
       the two fast-settle modes. In weak inversion gm follows the
       beta multiplier's 1/R.
   * - Damping of fast settle by Rz in series with Cg, no proportional path
     - A proportional path carries a steady current that steps x when fast
       settle ends.
   * - Beta multiplier core at L = 2 on 3.4 kohm
     - At the pair's L = 0.15 the gain spread 3.7 dB over corners, and at
       L = 0.5 the core current followed the supply (DR12).
   * - Common-mode loop on hn at a 67 kohm poly reference, source DAC at
       L = 1 with 345 ohm cells, cascoded reference mirrors, keepers on the
       off bits
     - The pair's tail kept its headroom only at high codes, the OTA left
       saturation at code 15, and the head current followed the supply
       (DR18, DR19, DR21, DR25).
   * - Filtered rails for the bit switches' gates and RC balance networks
       on hp and hn (444 ohm and 87 pF to vss, 1.03 kohm and 68 pF and
       1.9 pF to vdd)
     - Supply rejection of 23 to 28 dB, and a CMRR of 29 dB once hn was
       held low (DR26). The networks cost about 0.4 dB of gain at ff,
       1.62 V and raise the noise to 2.79 nV/rtHz at ff_hot.
   * - Power-on reset cell and an arming latch in the controller, held
       head code
     - DR22, DR23 and DR28.
   * - Second stage with split tails of 0.75 mA, degeneration switched by
       gsel and matched sinks at the outputs; active power 10.51 mW at tt
     - A wider pair at the former current gave at most a 1.7 dB step, and
       the sinks keep the output level (DR24, DR33). The power is above
       the plan's 9.4 mW budget and within the 11 mW limit.
   * - The analog blocks' power-down and the held settings from the
       controller, cleared by the power-on reset
     - DR30.
   * - Whole-circuit records to 4.5 us after pd's fall at a 2 ns maximum
       step, trim_end to 10 us
     - The plan's 0.1 ns until rdy and 5 ns after cannot be set within one
       ngspice transient, and the records cost 207 CPU minutes (DR35).
   * - Wake-up counts 36, 2 fast, 73, 15 and 1 cycles, rdy at 2.55 us
     - Hold opens after the head's common mode has settled at ss_cold
       (DR11). Fast settle's null lay away from the normal one and its end stepped
       Cg, and with hn held low T5/T6 balance 3 mV below Cg's reset level,
       so the servo residue reached 1.5 mV at ss_cold.
