=============
Design review
=============

The plan was reviewed before any circuit was designed, by reading it
against the specification, and a second time later for the wake-up and trim
sequence. The table below keeps each fault that held, with its severity, the
fix that the design carries and the row or bench figure that now covers it.
Row names are those of the sign-off configuration.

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
     - Filters bypassed during Start. The trim record runs to 10 us and is
       read at its end, and the wake-up time also waits for the output's DC
       to settle within 5 mV.
     - rows offset and wakeup; figure wakeup.i_head_hold_ma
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
     - DAC mirrored from iref, so its span follows R2 alone.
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
       digits at 0.5 and 1 ns.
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
       Fast settle ends 1.02 us before the first strobe. The T3/T4 mirror
       runs in weak inversion in both modes and T3/T4 at L = 2, which cut
       the null shift from 40 mV to a few mV at the first stage's output,
       and the fast-settle tail is four times the normal one.
     - row offset with seeds at every corner; figure
       wakeup.servo_residue_mv

Changes since the review
========================

The first cut departs from the reviewed plan in the points below. They have
not yet had a review of their own.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - Cascoded input pair, cascodes at L = 0.18 biased from a replica of
       the tail node
     - A pfet_01v8 at L = 0.15 has gm/gds of 5 to 11, which alone held the
       first stage to a gain of 3.4.
   * - T3/T4 and T5/T6 in weak inversion without degeneration resistors,
       tails from pbias
     - The split tails' mismatch across R3 moved the servo's null between
       the two fast-settle modes. In weak inversion gm follows the
       beta multiplier's 1/R.
   * - Damping of fast settle by Rz in series with Cg, no proportional path
     - A proportional path carries a steady current that steps x when fast
       settle ends.
   * - Wake-up counts 30, 30 fast, 50, 15 and 1 cycles, rdy at 2.53 us
     - Fast settle ends 1.02 us before the first strobe.
   * - Beta multiplier core at L = 0.5 on 3.4 kohm
     - At the pair's L = 0.15 the gain spread 3.7 dB over corners.
