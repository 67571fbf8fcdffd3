=====================================
kasgyr read preamplifier — datasheet
=====================================

1. Description
==============

kasgyr is the read preamplifier of a hard-disk-drive preamp chip, a hard
macro on SKY130 at 1.8 V. It biases a 41 ohm single-stripe MR head with a
4-bit programmable current and amplifies the head's differential signal by
26 dB. Its input pair is a cascoded, symmetrical pfet_01v8 pair. One gate
sits on the head's hn terminal, the other (x) on a single 30 pF
cap_mim_m3_1 coupling capacitor from hp, and a three-pair gm-C gyrator
copies hn's DC onto x. At signal frequencies the gyrator is an inductor of
about 3 mH between x and hn, so the coupling capacitor, the inductor and the
damping resistor form a second-order high-pass at about 0.5 MHz. The same
loop is the first stage's DC servo.

A resistively loaded second stage with a 5-bit current-steering offset DAC
drives the outputs. Its pair has a tail a side with poly degeneration
between the two sources, and gsel shunts most of the degeneration to add
3 dB (section 9). A StrongARM comparator on the outputs lets the
controller trim the offset by successive approximation at the end of every
wake-up. A beta-multiplier bias on res_high_po sets the amplifier's
currents, so the gain follows the ratio of poly resistors. The head current
is mirrored from the host's 20 uA reference. The DAC's units are mirrored
from that reference and the bias generator's current together, so that
the DAC's step follows R2. A Verilog-A model
of the read path, fitted to block benches at each corner, serves the
records that are too long for transistor simulation (section 8).

The head bias holds hn, the pair's gate level, at a poly reference near
0.35 V, so the pair's bias is the same at every head code and only hp moves
with the head's drop. A power-on reset holds the controller in its
power-down state while the supply is low. The controller holds the head
code and the gain setting from pd's fall to its rise and powers the analog
blocks down for pd, for the power-on reset and until pd is pulsed after a
reset.

2. Pins
=======

The macro has the following pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, one supply for analog and logic
   * - hp, hn
     - analog
     - head terminals; head current flows from hp to hn; no signal from
       pd's fall until rdy rises
   * - outp, outn
     - analog out
     - differential output, each loaded by 0.5 pF
   * - iref
     - analog in
     - 20 uA reference sunk by the host; stays on in power-down
   * - imr[3:0]
     - digital in
     - head current code, 0.667 mA a step; held by the controller from
       pd's fall to its rise
   * - gsel
     - digital in
     - gain select, high adds 3 dB; held like imr[3:0]
   * - pd
     - digital in
     - power-down, high is off; its fall starts the wake-up; after a
       power-on reset the macro stays powered down until pd is pulsed
   * - clk
     - digital in
     - controller clock, 43.5 to 52.6 MHz, 50 MHz nominal
   * - rdy
     - digital out
     - high once the wake-up and trim are done

3. Operating conditions
=======================

The figures of section 4 hold under the conditions below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - Head
     - 30 to 60 ohm, 1 pF from each terminal to ground, any code whose
       drop (hp - hn) is at most 0.45 V (section 7); the figures of
       section 4 hold a 41 ohm head at 8 mA (code 12)
   * - Output load
     - 0.5 pF on each output
   * - Controller clock
     - 43.5 to 52.6 MHz (section 5), 50 MHz in the figures of section 4
   * - Locked corners
     - tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, high R and C),
       ss_hot (1.62 V, 85 C, high R and C), ff_hot (1.98 V, 85 C, low R and C)
   * - Crossings
     - ff_lowv (ff, 1.62 V, 85 C, low R and C), ss_highv (ss, 1.98 V,
       -20 C, high R and C), ff_rhigh (ff, 1.98 V, 85 C, high R and C),
       ss_rlow (ss, 1.62 V, -20 C, low R and C)

4. Electrical characteristics
=============================

The table below gives each row's minimum, typical and maximum value. The
minimum and maximum are taken over the locked corners of the sign-off run
in ``make test``, with its mismatch seeds where a row names them, and over
the four crossings of ``make crossings``, which run without mismatch. Each
cell names the corner, and the seed where there is one. The typical value
is the figure at tt, or the median of tt's seeds. Rows that set their own
corner or supply are taken from the sign-off run alone. The last column
says whether the figure comes from the extracted core with the other
blocks' schematics (extraction), from schematics alone, or from the
Verilog-A model. Noise is an estimate from .noise.

.. include:: characteristics.inc

The sign-off run's own table, with each row's worst value against its
limit, is in the README.

The noise row includes the drawn gate resistance of the pair, which the
capacitance-only extraction leaves out. The noise bench puts a resistor in
series with each gate of M1 and M2, computed from the layout's fingers and
contacts and the kit's poly sheet and contact resistance of the corner
(8.95 ohm a gate at tt before its temperature coefficient). Its share at
20 MHz is 0.57 to 0.71 nV/rtHz over the corners in the sign-off run. The
largest share is the head bias's, 1.5 to 2.0 nV/rtHz, most of it the
common-mode OTA's noise current, which the balance networks of the head
terminals now divide between hp and hn (design notes, "Common-mode
rejection over mismatch"). It sets the worst noise, 2.82 nV/rtHz at
ff_hot.

Gain and input noise at tt and the two extreme corners are shown below,
from the ac and noise benches of the same sign-off run.

.. figure:: gain.png

   Gain and input-referred noise against frequency, head at 8 mA, extracted
   core (drawn by tools/plots.py)

The supply rejection of the read path is held by the project's rows
psrr_20mhz and psrr_100mhz (at least 40 and 30 dB at code 12) and
psrr_gates_20mhz, the ripple that reaches the pair's gates (x - hn, at most
10 mV per volt of vdd at 20 MHz). Two measures set it. The bit switches'
gates sit on filtered rails, so that the supply does not modulate their
on-resistance, and each head terminal is given, through RC networks that
carry no DC, the admittance to vdd and to vss that the other presents, so
that a supply ripple reaches hp and hn alike (design notes, "Supply
rejection from the bit switches and the source's admittance"). The networks
are fitted at code 12, and other codes reject less. The table below gives
the figures of ``make user-figures``, with ten seeds at tt.

.. include:: user_figures.inc
   :end-before: .. head current table

5. Wake-up and trim
===================

The controller counts cycles of its clock from the synchronised fall
of pd. Its clock is gated off while pd is high and after rdy rises.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - Time from pd's fall at 50 MHz
     - Action
   * - Start
     - 36
     - 0.03 to 0.75 us
     - bias starts; iref filters bypassed; x held on hn; integrator reset
   * - Fast settle
     - 2
     - 0.75 to 0.79 us
     - filter bypass opens one cycle before hold; integrator tail raised
       four times, with more damping resistance
   * - Settle
     - 73
     - 0.79 to 2.25 us
     - servo at its normal bandwidth
   * - Search
     - 15
     - 2.25 to 2.55 us
     - five SAR steps of three cycles (set, strobe, read)
   * - Round
     - 1
     - 2.55 us
     - half-step cell on, rdy rises

The head must carry no signal from pd's fall until rdy rises, because the
search reads the output at single strobes, and a head signal during the
search can move the stored code so far that the trimmed offset fails the
specification's 20 mV limit.

.. figure:: wakeup.png

   Differential output and controller lines during a wake-up at tt,
   extracted core (drawn by tools/plots.py). The head's 20 MHz tone starts when
   rdy rises.

The wake-up time runs from pd's fall to the latest of rdy's rise, the end of
the last 20 MHz period whose output amplitude is more than 1 dB from its
final value, and the end of the last period whose mean is more than 5 mV
from its final value.

The clock may run from 43.5 to 52.6 MHz. The wake-up is a count of about
128 cycles, so at the slow end it approaches 3 us, and the rows
wakeup_clock_slow (43.5 MHz, tt and ss_hot) and wakeup_clock_fast
(52.6 MHz, ss_cold) hold it there in the sign-off run, at 2.966 us (tt
and ss_hot) and 2.466 us. At the fast end the servo has the least time to settle before the first
strobe, and the trim stores what is left of its error. The row
offset_clock_fast holds the trimmed offset at 52.6 MHz at ss_cold and
ss_hot, without mismatch (0.32 mV at most). The two ends were found by
wakeup and trim runs at 42.6 to 62.5 MHz made before T5/T6 were resized
(design notes, "Clock range of the wake-up"). At 42.6 MHz the wake-up took
3.016 us at tt. At 55.6 MHz the trimmed offset at ss_cold was 20.8 mV
without mismatch. The resize lowered the servo's error at the first
strobe, and the fast end has not been searched again since.

A power-on reset cell (kasgyr_por) holds the controller in its power-down
state (rdy low, DAC at reset, clock gated) while vdd is low. After its
release a wake-up starts only on a fall of pd, never on the release
itself, because on a slow ramp the release comes well below 1.62 V, where
the bias and the iref mirrors do not yet work and a search would store an
end code. The table below gives the cell's levels on 200 us ramps (por
bench, sign-off run).

.. list-table::
   :header-rows: 1

   * - Corner
     - Release (V)
     - Re-assert (V)
     - Hysteresis (mV)
   * - tt
     - 1.307
     - 1.179
     - 128
   * - ss_cold
     - 1.458
     - 1.355
     - 103
   * - ss_hot
     - 1.065
     - 0.876
     - 189
   * - ff_hot
     - 1.107
     - 0.934
     - 173

At the four crossings of ``make crossings`` the release spans 1.047 V
(ff_rhigh) to 1.529 V (ss_rlow), with low passives at the slow corner
raising it most.

pd must fall once vdd is within its range and the reset has released. On
a fast ramp the release lags the supply, at ss_cold until the end of a
2 us ramp, so pd should fall at least 1 us after vdd reaches 1.62 V. A fall
of pd before the release leaves the controller in power-down until pd is
pulsed again. With pd low through the ramp, rdy stays low until pd is
pulsed. Three benches cover the sequence, each from a supply ramp with clk
running and iref and imr[3:0] at their levels. The powerup bench ramps vdd
in 2 us with pd high and releases pd 2 us after the ramp (row
wakeup_powerup). The powerup_pd_low bench holds pd low through the ramp and
pulses it from 5.0 to 5.5 us (rows powerup_pd_low_rdy and
wakeup_powerup_pd_low). The por_hold bench holds vdd at the reset's own
release level for 20 us or more with pd low (row por_hold_rdy). rdy was
never high before the pulse, nor at the release level, and the wake-up from
the pulse's fall is the wakeup row's (section 4).

A supply dip that the power-on reset catches while the macro reads powers
the analog blocks down and clears the held settings to code 0 and the
normal gain, even with pd low. The head then carries no bias current, rdy
stays low and the macro draws its power-down current until pd is pulsed.
The wake-up from the pulse's fall trims at the setting that the pins hold
at that time. The supply_dip bench wakes the macro at code 12, changes the
pins to code 15 and the high gain setting while it reads, lowers vdd from
its nominal level to 0.7 V in 0.5 us, holds it there for 1 us and returns
in 0.5 us, and pulses pd 1 us after the return. In the sign-off run the
head current from the reset's assertion to the pulse peaked at 0.083 mA
(tt) and 0.078 mA (ss_cold), the charging current while the supply
returns, rdy was never high, and the supply current before the pulse,
without the controller's leakage, was 0.72 and 0.98 uA (rows
supply_dip_head_current, supply_dip_rdy and supply_dip_supply_current).
The wake-up from the pulse took 2.589 us at both corners (row
supply_dip_wakeup).

The reset cell alone was run on shorter and shallower dips from 1.62 V,
with 0.5 us edges, in ``make dips``. A dip that the table marks not caught
leaves the controller and the held settings as they were, with the analog
blocks running at whatever supply the dip leaves them. The host should
pulse pd after any supply event below 1.62 V that the table does not show
to be caught. Below about 0.9 V rdy is not defined.

.. include:: dips.inc

The trimmed offset's spread over mismatch is taken from a longer run than
the sign-off's five seeds a corner, 30 seeds in both gain settings at
ss_cold, where the DAC's span is least, and at ff_hot, where the sign-off
run's trimmed offset in the high setting is largest, on the current
design. No sample exceeds 20 mV. In the normal setting the mean plus three
sigma is 16.2 mV at ss_cold and 16.6 mV at ff_hot, and in the high setting
13.4 and 15.5 mV.

.. include:: mismatch.rst

6. Power-down
=============

While pd is high the bias generator, the head current, the amplifier and
the comparator are off, the controller's clock is gated, and rdy is low.
The host's 20 uA reference into iref stays on and is not counted. The
power-down current (row pd_current in section 4) is the supply current of
the analog blocks from a transient with clk running, plus the controller's
leakage, which is estimated from the kit's ff_100C_1v95 Liberty on a Yosys
mapping of the controller, because ngspice runs the controller in Icarus.
The power-on reset cell draws at most 0.17 uA of it at 85 C (row
por_current). The controller holds
imr[3:0] in a latch that is open while pd is high, and gsel likewise, so a change of
the pins while the macro reads takes effect at the next wake-up, which
trims at the new setting. A rising pd takes effect at once, and a falling
pd starts the wake-up of section 5. The analog blocks take their
power-down from the controller, which asserts it while pd is high, while
the power-on reset asserts, and after a reset until pd has been high once.
The reset clears the held settings to code 0 and the normal gain.

7. Head current
===============

The head current is set by imr[3:0] in steps of a sixteenth of the current
at code 15 (0.667 mA), mirrored from iref through a chain whose mirrors are
cascoded, so that the current follows the process but not the supply. The
common-mode loop holds hn at about 0.35 V, so hp sits above it by the
head's own drop. A head of 30 to 60 ohm may take any code whose drop is at
most 0.45 V, which is every code on a 30 or 41 ohm head and codes 1 to 11
(up to 7.3 mA) on a 60 ohm head. Over that range the head's source and
sink stay saturated at 1.62 V at ss_cold and ss_hot (rows head_source_margin
and head_sink_margin), and the gain over codes 3 to 15 stays within 24 to
28 dB at ss_cold and at ff with 1.62 V and 85 C (rows gain_codes_slow,
gain_codes_slow_top, gain_codes_fast_low_supply and
gain_codes_fast_low_supply_top). Codes 12 and 15 are held within 5% of
8 and 10 mA at the four corners and the two supply crossings (rows
head_current_code12 and head_current_code15 and their crossing rows). Each
row's figures are in section 4. The current at each code is given below,
from the head_codes bench (``make user-figures``).

.. include:: user_figures.inc
   :start-after: .. head current table

8. Read path model
==================

model/kasgyr.va is a differential small-signal model of the read path in
read mode, compiled with OpenVAF and run through ngspice's OSDI interface.
It holds the coupling capacitor Cc from hp to x, the capacitance Cx and the
damping resistor Rb from x to hn, the first stage as a gain A1 with one
pole, the gyrator as an integrator (g3/Cg with the damping zero Rz Cg and
the output resistance at its node g) followed by the transconductance g5
into x with the pole of its mirror diode, and the second stage as a gain A2
with one pole. Seen from x the
gyrator is an inductance L = 1/(A1 g5 g3/Cg). The noise sources are the
amplifier's input noise at x, Rb's thermal noise, the gyrator's output
noise into x and the head bias's noise across the head. The output offset
before trim is a constant at the outputs. The model parameter gain_high
selects the gain setting: the second stage's gain and pole, the
amplifier's input noise and the offset before trim are fitted in each
setting, and the other parameters are shared. The model's amplifier noise is
fitted to a front-end bench without the pair's gate resistance, which only
the noise bench adds (section 4), so the model reads about 0.07 nV/rtHz
low at 20 MHz.

The model bench (benches/model.py) fits every parameter at the corner that
it runs. Its block benches are the coupling capacitor alone, and the front
end in read mode with the servo loop closed at DC and open at signal
frequencies, x driven against hn, and the second stage and comparator as
loads (benches/model/front.spice), run once in each gain setting. It then
runs the read path on transistors and on the model with the same head and
loads in both settings, and prints the model's low corner error against
the transistors' (rows model_f_low and model_f_low_high) and the error of
its gain step (row model_gain_step, at most 0.003 dB). The tables below
come from the model bench of the sign-off run.

.. include:: model.inc

``make eye`` runs the model fitted at each corner over one period of a
PRBS-15 NRZ pattern at 100 and 200 Mb/s. Because the read path's low corner
lies near 0.5 MHz, long runs of equal bits pull the baseline. The eye keeps
31 to 46% of its ideal height at 100 Mb/s and 53 to 62% at 200 Mb/s, where
the same runs of equal bits last half as long. A read channel that feeds
NRZ data to this part needs a code with bounded runs, or baseline
restoration of its own.

.. include:: eye.inc

.. figure:: eye.png

   Eye of the model at tt, and the departure of the eye-centre samples from
   their ideal level at the corner with the most wander (drawn by
   tools/eye.py)

9. Gain settings
================

gsel selects the read gain. The second stage's pair (W = 20 um by 16
fingers at L = 0.2 a side) has a tail of 70 lvt units a side, 0.75 mA at
tt, and 163 ohm of res_high_po (Rn) joins the two sources. In the normal
setting Rn degenerates the pair (gm2 Rn / 2 = 0.77), which sets the second
stage's gain to 4.2. With gsel high an lvt switch at the midpoint of a
second poly branch shunts Rn down to 35 ohm, and the gain rises by 3 dB.
Because the degeneration follows the poly of R2 and of the bias
generator, whose current sets gm2, the step stays between 2.91 and
3.11 dB over the corners. The degeneration carries no DC, and matched nfet sinks at the
outputs take the 0.32 mA a side that the tails carry above the load's
0.43 mA, so neither the output level nor the output pole moves with the
setting. The controller holds gsel from pd's fall to its
rise, so the trim always runs at the setting that the macro reads with.
The table below gives the figures of the sign-off run in both settings,
head at 8 mA, extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Gain, normal (dB)
     - 26.11
     - 25.89
     - 26.10
     - 25.25
   * - Gain step (dB)
     - 3.10
     - 3.11
     - 2.97
     - 2.91
   * - f_high, normal / high (MHz)
     - 187.8 / 186.2
     - 169.0 / 165.4
     - 154.6 / 152.7
     - 200.0 / 202.6
   * - f_low, normal / high (MHz)
     - 0.475 / 0.475
     - 0.413 / 0.413
     - 0.389 / 0.389
     - 0.573 / 0.573
   * - Noise at 20 MHz, normal / high (nV/rtHz)
     - 2.58 / 2.52
     - 2.44 / 2.37
     - 2.59 / 2.52
     - 2.82 / 2.76
   * - DAC span, normal / high (mV)
     - 295 / 277
     - 282 / 269
     - 335 / 317
     - 301 / 277
   * - Output level shift between the settings (mV)
     - below 0.001
     - below 0.001
     - below 0.001
     - below 0.001

The rows are gain_step_high (3.0 +- 0.5 dB), f_high_high, f_low_high,
noise_high, dac_span_high and output_level_high (at most 30 mV, without
mismatch). At tt in the high setting the whole circuit draws 10.51 mW
(row power_high) and wakes in 2.589 us (row wakeup_high), the same as in
the normal setting. The trimmed offset in the high setting, with five
seeds at ss_hot and ff_hot, is at most 7.3 and 13.0 mV (row offset_high).
The same five seeds at the other two corners in the high setting gave at
most 6.8 mV at tt and 6.5 mV at ss_cold (``signoff sim
signoff/kasgyr.toml trim --corner tt,ss_cold --samples 5 --at
gain_high=1``), so the row holds the two corners with the largest
offsets. The DAC's step is 6% smaller in the high setting (18.0 against
19.2 mV at tt in the dac bench), because the pair's output resistance
takes more of R2 with less degeneration.

The gain step at the supply crossings is 2.73 dB (ff, 1.62 V, 85 C) and
3.27 dB (ss, 1.98 V, -20 C), because the tails follow the supply
(``signoff sim signoff/kasgyr.toml gain_step --corner ff_hot --at
vdd=1.62``, and the same at ss_cold with 1.98 V). A
change of gsel while the macro reads takes effect at the next wake-up.

10. Blocks
==========

The circuit has seven analog blocks and one controller.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - kasgyr_biasgen
     - beta multiplier at L = 2 on a 3.4 kohm res_high_po, start-up,
       power-down, output diode of twenty lvt tail units
   * - kasgyr_headbias
     - iref diode, 4-bit lvt pfet DAC at L = 1 into hp with cascoded
       reference mirrors and keepers on the off bits, nfet sink from hn
       with a slice driven by a one-stage OTA that holds hn at 5 uA in
       67 kohm of poly; a 48 pF filter on the sink's gate; filtered rails
       for the bit switches' gates and RC networks that balance hp and hn
       to vdd and vss
   * - kasgyr_inpair
     - pfet_01v8 pair at L = 0.2 with lvt cascodes, 3.1 mA tail of lvt
       units, 250 ohm res_high_po loads
   * - kasgyr_gyrator
     - T3/T4 integrator into 6.9 pF, T5/T6 into x, 8.2 kohm damping resistor,
       hold and reset switches, fast-settle tail and damping resistor
   * - kasgyr_stage2
     - pfet pair at L = 0.2 with a 0.75 mA tail a side, 163 ohm of poly
       degeneration between the sources and a switched poly shunt for the
       high gain setting, 0.96 kohm loads with 0.32 mA sinks, 5-bit DAC and
       half-step cell on a reference summed from iref and pbias
   * - kasgyr_comp
     - pfet-input StrongARM with an SR latch
   * - kasgyr_por
     - power-on reset: seven-diode divider with MIM capacitors, an nfet on
       its three-sevenths tap against a long lvt pull-up chain, hysteresis
       nfet, output inverter
   * - kasgyr_ctrl
     - wake-up sequencer, SAR search, arming latch for the power-on reset,
       the analog blocks' power-down, latches that hold the head code and
       the gain setting (rtl/kasgyr_ctrl.sv)

11. Core layout
===============

The core (kasgyr_core: input pair, gyrator and Cc) is drawn by
layout/kasgyr_core.py with gdstk and measures 387 by 346 um. Its transistors
stand in two rows on either side of a routing channel, the pfets above it
and the nfets, poly resistors and Cg below. Each net has one met4 track in
the channel, and met3 verticals join every group's met2 bands and gate
straps to it. Cc stands above the pfets with its top plates brought down the
left edge to x. A met3 plate of the same size on hn stands beside it and is
brought down the right edge, so that hp and hn see nearly the same plate
capacitance to the substrate (232 fF and 261 fF in the extraction).

.. figure:: core_layout.png

   The core, with Cc at the upper left, its dummy plate on hn at the upper
   right, the pfet row above the channel and Cg at the lower right (drawn by
   tools/layout_png.py)

The matched devices are arranged as the table below gives. Every
transistor strip has a dummy finger at each end, whose gate and outer
diffusion are tied to the neighbouring region.

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - XM1, XM2
     - one row of 120 fingers of 20/0.2 um, ABBA by finger pairs around
       their drains, in one well on the common source; every gate finger
       contacted at both ends
   * - XMCA, XMCB
     - 30, 60 and 30 fingers of 20/0.35 um, pfet_01v8_lvt, in three wells on
       their sources (A, B, A); gates contacted at both ends
   * - XMT
     - 300 units of 16/2 um, pfet_01v8_lvt, in five rows of 60
   * - XMG3, XMG4 and XMG5, XMG6
     - two fingers each, ABBA with A's drains at the ends, pfet_01v8_lvt in
       wells on their sources
   * - XMM3, XMM4 and XMM5, XMM6
     - two fingers each, ABBA with the diode's drains at the ends
   * - XMMR
     - 20 fingers of 5/1 um in two rows
   * - XRLA, XRLB
     - res_high_po_5p73 side by side between dummy resistors
   * - XRB, XRZ, XRZF, XRR
     - res_high_po_0p35 side by side between dummy resistors
   * - XCC
     - 24 units of 25 by 25 um in four columns and six rows on one met3
       plate
   * - XCG
     - 6 units of 24 by 24 um in three columns and two rows

The core has a configuration of its own (signoff/kasgyr_core.toml), which
holds it to the kit's KLayout and Magic DRC decks, LVS against its
schematics, a capacitance extraction, and the phase margin of its gyrator
loop in bench fixtures (benches/core_gyrator.spice). The table below gives
the figures of ``signoff run signoff/kasgyr_core.toml`` in the CI run of
section 12, whose verdict was SIGNOFF PASS. The core measures
133,700 um2 in that run.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC
     - no error in either deck
   * - LVS
     - match
   * - Extraction
     - 8.55 pF of wiring capacitance, 1.36 pF of it between x and hp
   * - Gyrator loop phase margin (at least 45 degrees)
     - 70.4 (tt), 67.5 (ss_cold), 70.8 (ss_hot), 101.3 (ff_hot) degrees
   * - Planted fault (tap contacts left out)
     - caught by LVS

The main configuration simulates the extracted core, with its parallel
fingers merged, in every bench that holds it. Its other blocks are
simulated from their schematics.

12. Verification status
=======================

The figures of sections 4, 8, 9 and 11 that name the sign-off run come from
``signoff run signoff/kasgyr.toml`` and ``signoff run
signoff/kasgyr_core.toml`` in ``make test``, as CI ran it on a clean clone
of commit 6c512ad with an empty HOME on 8 cores, in 502 s and 53.9 CPU
minutes. Both
configurations gave SIGNOFF PASS. Every binding row of the specification
is built and met at the locked corners. The stretch row cmrr, which the
specification holds at every corner, is missed at ss_cold, ss_hot and
ff_hot (29.9 dB at worst, ff_hot), so it stands in signoff/pending, and it
gates nothing. The tables that name
``make crossings``, ``make user-figures``, ``make eye`` and ``make
mismatch`` come from those targets, run outside CI on the same design.

The sign-off run plants five faults, each in a copy of the project, and
each is caught: the core's tap contacts left out (LVS of the core), the
gyrator's Rb drawn a decade long (row gyrator_pm), its Rz drawn a decade
long (the model's low corner, row model_low_corner), the SAR's decision
inverted and a controller that wakes on the power-on reset's release (both
by the controller's testbench).

The controller's testbench and reset test run in Icarus, and its layout
comes from OpenROAD's stock flow with a 5% derate. Noise is an estimate
from .noise, which ngspice's clocked circuits do not change. The
power-down current adds the controller's leakage as an estimate from the
kit's ff_100C_1v95 Liberty, because the controller runs in Icarus. For the
same reason the active power holds the controller's output buffers but not
its registers, whose clock is gated off after rdy.

Some figures have no limit in the specification and are weak. NRZ data
with long runs of equal bits closes the eye by more than half at 100 Mb/s
(section 8). The supply rejection is held at code 12 only, and its budget
of 5 mV per volt at the pair's gates is missed at tt and ss_cold. The
head current is within its 5% limit but outside its 3% budget at ss_cold
and ff_hot. The clock range's fast end was found before the last change to
T5/T6 and has not been searched again (section 5). The active power,
10.51 mW at tt, is within its 11 mW limit but above the 9.4 mW budget
of the plan, because the second stage's tails carry 0.64 mA more for the
high gain setting and the DAC's reference, with its units, adds 0.10 mW.
At the crossings the power reaches 11.07 mW (ff_rhigh) and 12.10 mW
(ff_lowv, low passives), so ``make crossings`` reports the rows power and
power_high as missed at both, where the specification holds power at tt
only. The gain step meets its 3.0 +- 0.2 dB budget at the
four corners but not at the supply crossings (section 9). The dips table
of section 5 comes from the reset cell alone, and the supply_dip bench
runs one dip, to 0.7 V for 1 us, on the whole circuit.
