============
Design notes
============

Each note records a design failure met while building and revising the
design and drawing its core, with its cause and the fix that went in. The
figures come from single-corner runs made while designing, either
``signoff sim signoff/kasgyr.toml BENCH`` at the corner named or an ngspice
deck of one block with the same kit models, from the gm/ID tables of
``make tables``, and for the layout from ``signoff extract`` and
``signoff run signoff/kasgyr_core.toml --only drawn``.

1. Input pair gain limited by the pfet's own output resistance
==============================================================

The first input pair, a plain pfet_01v8 pair at L = 0.15 with 315 ohm loads,
gave a first-stage gain of 3.4 in place of 6.3 (.ac of the core at tt). A pfet_01v8 at L = 0.15 has a
gm/gds of only 7.7 at tt and 5.2 at ff_hot, so its own output resistance
(about 390 ohm) sat in parallel with the load. Longer channels raise the
threshold by 0.1 to 0.15 V, which the tail cannot afford at 1.62 V and
-20 C. The pair is now cascoded, with the cascode gate taken from a replica
that follows the tail node, and the cascode at L = 0.18, where gm/gds is
about 20.

2. Beta multiplier at the pair's length did not hold g1 Rl
==========================================================

With the beta multiplier's core at the input pair's L = 0.15, the pair's
g1 Rl moved from 4.8 (ss_cold) to 7.4 (ff_hot), a 3.7 dB spread (operating
points of the bias generator and the pair at each corner), because
drain-induced barrier lowering at that length spoils the square-law
relation the beta multiplier relies on. At L = 0.5 the spread is 0.4 dB.
The core now runs at L = 0.5 with a 3.4 kohm res_high_po.

3. Thresholds higher than the plan assumed
==========================================

The plan's hand estimates took a pfet_01v8 Vsg of 0.65 to 0.75 V. The kit's
models need 0.78 V at tt and 0.98 V at ss_cold at L = 0.15 and the pair's
density, and 1.0 to 1.17 V at L = 0.3 to 1. The input pair's wells are tied
to its common source, the second stage runs at L = 0.18 with its wells on its
tail, and the gyrator and the DAC switches use pfet_01v8_lvt where a
standard device could not turn on within the headroom.

4. Wide mirror fingers carried less than their share
====================================================

A W = 20 L = 1 pfet on pbias carried about 15% less than five W = 4 L = 1
units at the same gate voltage, from narrow-width effects in the unit. The
second stage's tail, the input pair's tail and the bias generator's output
diode are built from W = 4 units with m copies. Before the input pair's tail
was changed, widening the bias generator's output diode from one W = 8
device to ten W = 4 units cut the pair's current and took 1.2 dB off the
gain at tt (ac bench).

5. The kit's poly resistors ignore m and mult
=============================================

The first head bias DAC used one res_high_po per bit with m set to the
bit's weight, and gave 2 mA in place of 8 mA. The kit's resistor
subcircuits ignore both m and mult, so every bit now has separate unit
resistors.

6. pfet switch on the iref node did not conduct
===============================================

The second stage's DAC filter bypass was a lone pfet between the filtered
gate and iref. iref sits near 0.64 V, so the switch had almost no
overdrive. The DAC current then settled with the filter's 3 us time
constant, and the output drifted by 55 mV after the trim. The bypass is now
a transmission gate.

7. Integrator reset too weak to charge Cg within the Start phase
================================================================

The integrator reset connected Cg to a replica diode carrying 1.3 uA, which
would take about 4 us to charge 6.9 pF to its 0.5 V level. At hold release
g sat 0.4 V below the reference, the transconductor saturated and the
servo took more than 2 us to recover. The replica now carries twenty times
the current in twenty times the width, the reset switch acts on the
capacitor's own node, and the bias generator's output branch carries 0.1 mA
so that pbias slews its 15 pF of tail gates within 0.2 us of the pd fall.

8. Fast settle moved the servo's null
=====================================

With the T3/T4 mirror at W = 2, the sixteen-fold fast-settle tail pushed
the mirror into strong inversion, and the Vds mismatch between its diode
and the integrator node put the fast-settle null 40 mV off at the first
stage's output. When fast settle ended the servo had to move x by 8 mV at
its slow rate, and the trim stored the transient (22 mV after trim in the
wakeup bench at tt).
The mirror now runs in weak inversion at W = 20 in both modes and T3/T4 run
at L = 2, which cut the shift to a few mV. Five-seed trim benches at tt, with
T3/T4 still at L = 1, gave at most 13.3 mV after trim with a four-fold
tail in fast settle and 10.8 mV with none. At ss_hot both gave 15.2 mV.
The fast-settle tail is now four times the normal one, which keeps the
faster start for a large first-stage offset at a small null shift. The
servo residue at the first strobe is still 4 to 7 mV at the output, above
the 1 mV that the plan's offset budget allows, while the trimmed offset
meets its limit at every corner and seed.

9. Comparator latch metastable at the operating point
=====================================================

The comparator's SR latch settles with both outputs at mid-supply in an
operating-point solution, and ngspice then needs gmin stepping. The
whole-circuit benches start with pd high, from a transient, so the latch
resolves there.

10. Co-simulation sees no reset at time zero
============================================

ngspice hands Icarus the pin levels before its processes start, so a pd
that is high from time zero makes no edge in the controller. The
controller resets on the first clk edge instead, 10 ns into the run. Every
whole-circuit bench runs clk from the start.

11. Stock flow's port buffers
=============================

The stock flow's buffer_ports picked the delay cell clkdlybuf4s18_1 for all
13 port buffers, which cost about 1 ns at the slow corner and made the hold
repair add delay gates on comp. The flow now names buf_2 for the port
buffers, and comp carries a minimum input delay of 0.5 ns, which it cannot
beat because the strobe register and the comparator come first.

12. Head bias leg switches starved or leaked
============================================

nfet switches in the head bias unit legs sat near 0.9 V, lost their
overdrive to the body effect and starved the legs. Their lvt pfet
replacements leaked 0.6 uA each at ff_hot and 85 C, as did lvt DAC switches
(5 uA in all). The legs are now switched off at their gates and the DAC
switches are standard pfets, which leaves 0.63 uA of power-down leakage in
the block at ff_hot (block deck at 85 C).

13. Sink share spread over corners
==================================

With the main sink mirrored from iref units, its share of the head current
moved by 5% over corners against the source DAC, and the OTA's slice
saturated at the ss and ff corners. The sink reference now comes from a
copy of the DAC cell on the filtered DAC gate, which holds the slice at 6%
to 8% of the head current at every corner (cmloop bench).

14. Head common mode moved with the corners
===========================================

A reference of iref times poly alone moved the head's common mode by -9% to
+14% over corners. Half the reference is now a fraction of the supply, so
that the two spreads largely cancel, and the common mode stays at 0.597 to
0.623 V (cmloop bench, all four corners).

15. Common-mode loop shape
==========================

The head's common mode is resistive up to about 40 MHz (about 330 ohm of
the large devices' output resistance), not the integrator the plan
assumed. The loop is compensated as a single OTA integrator on 1.25 pF,
with its RC zero at 33 MHz, for 90 to 106 degrees of margin (cmloop bench).

16. Leakage across the gate filter resistor
===========================================

A short pull-up on the head bias DAC gate leaked 6 nA at ff_hot, which put
6 mV across the 1 Mohm filter resistor and stepped the head current by 0.9%
when the bypass opened. The pull-up now has L = 1.

17. Bench measures that failed silently
=======================================

A failed .meas keeps its old value, and ngspice's ``$?&vec`` test does not
work inside ``if``, so the DAC bench first printed stale values. It now
copies the test into a variable and prints nothing for a failed measure.
In the whole-circuit record, ``v(vdd) -i(vdd)`` in a wrdata line was read
as the single expression ``v(vdd)-i(vdd)`` and shifted every later column.
The record's reader caught the wrong column count, and the record now
writes ``i(vdd)`` and negates it in the measurement code.

18. pbias kicked by the tails it feeds
======================================

The start-up bench first timed pbias to within 5 mV of its final value and
read 2.94 us at tt. The beta multiplier itself had settled within 40 ns,
but the drains of the large tails on pbias kicked it by 4 mV while the head
current settled. The bench now times the beta multiplier's core node to
within 2 mV, which is 1% of its current.

19. Exact SAR thresholds in the controller's testbench
======================================================

An offset of exactly -31 DAC steps compared as slightly positive in
floating point, so the testbench's reference expected code 30 where the
model gave 31. The behavioural comparator and the reference now share one
decision function, and the sweep's end points sit just inside and outside
the thresholds.

20. Coupling capacitor's plates reversed in the schematic
=========================================================


The core's schematic wrote Cc as ``XCC hp x``. The first terminal of
cap_mim_m3_1 is its top plate (capm, reached from met4), so this put the
met3 bottom plate, with its capacitance to the substrate, on x. The line is
now ``XCC x hp``, which puts the bottom plate on hp, where the head drives
it. The kit's model has no plate parasitic, so the schematic's figures do
not move. In the extraction hp carries 232 fF to vss, and hn 254 fF through
the dummy met3 plate drawn to match it.

21. Dummy gates left floating
=============================

The first transistor units drawn by layout/kasgyr_core.py (two fingers and a
dummy at each end) extracted as three devices in place of one, with two gate
nets of their own. The dummy's poly stopped at the 0.13 um endcap, 0.07 um
short of its tie pad. Each dummy finger now runs up into its pad, which li
ties to the outer diffusion region, so LVS drops the dummies as shorted
devices.

22. li enclosure of the diffusion contacts
==========================================

The first whole core failed li.5 at 1114 places in KLayout's deck and 4456
in Magic's. The licon column of each source and drain region was spread to
within 0.04 um of the diffusion's ends, and the li strip, only as wide as
the licon, enclosed the end contacts by 0.06 um along the strip. The
contacts now keep 0.06 um from the diffusion's ends, so the li strip, which
overhangs the diffusion by 0.02 um, encloses them by the 0.08 um that the
rule asks in one direction.

23. Poly resistor implant spacing
=================================

psdm.1 (0.38 um) failed between neighbouring res_high_po_5p73 loads. The
resistor cell was as wide as the rpm spacing asks, but the resistor's psdm
reaches 0.775 um past its poly, further than its rpm. The cell width now
also allows both psdm overhangs and 0.4 um between them, and the row's
substrate tap keeps 1.3 um from the poly ends for the same reason.

24. Bar-shaped vias at the resistor heads
=========================================

via.1a_b failed at every resistor head, where the via1 was drawn as one
0.15 by 0.6 um bar. Outside the kit's own module cuts a via1 must be a
0.15 um square, so each head now carries a column of square vias.

25. Resistor heads shorted across their row
===========================================

The first extraction of the whole core reported vss shorted to hn, o1a, o1b
and x. The channel's verticals were claimed for each group as a whole, so
the met2 stub from a resistor head to its net's vertical could cross the
heads of its neighbours. Each resistor now claims its verticals within its
own cell.

26. Whole-circuit benches slow on the finger-by-finger extraction
=================================================================

With the core's layout key set, the wakeup bench at tt took 8 min 40 s, in
place of 2 min 20 s on the schematic, over the same 17,903 time points.
Magic writes each of the core's 644 fingers and dummies as a device of its
own, where the schematic gives one device with m. tools/merge_fingers.py
merges fingers of one size on the same nets into one device with m and mult
equal to their count, and keeps every wiring capacitor. The main
configuration simulates that netlist as the core's extraction, and signoff
checks it against the schematic and against Magic's capacitance. The
wakeup bench then took 2 min 57 s and gave the same t_wake_us (2.569) and
gain (27.07 dB) as the finger-by-finger netlist, and the ac bench the same
gain and corners to four digits. The core's own configuration keeps Magic's
netlist.

27. Noise shares of the flat core
=================================

On the extracted core the noise bench printed a zero share for the input
pair and the gyrator, because the extraction is one flat subcircuit with
renumbered devices. The post script now prints the core's share as a whole
(1.54 nV/rtHz at tt), and the pair and gyrator shares only where the core is
simulated from its schematic.

28. Planted Rb fault in a drawn block
=====================================

The planted fault that draws Rb a decade long changed only the gyrator's
schematic. Once the core was simulated from its layout, that change no
longer reached the benches, so the fault could not move gyrator_pm. The
patch now carries the same slip into the layout script's resistor table,
and the fault's build remakes the extraction. gyrator_pm then reads 17.2 to
18.1 degrees over the four corners (the gyrator bench in the fault's copy),
against 71.2 to 77.2 degrees without it.

29. Gain out of its window where supply and process cross
=========================================================

At ff, 1.62 V, 85 C the ac bench gave 22.65 dB, and at ss, 1.98 V, -20 C
29.02 dB. An operating point of the chain at eight corners (the four locked
ones, both supply crossings, and ff and ss with the other side's passives)
showed three causes. The standard pfet tail unit (W = 4, L = 1) needed
1.27 V of Vsg and left triode only above 0.4 V of Vsd, so at 1.62 V the
first stage's tail (0.17 to 0.24 V) and the second stage's (0.14 to 0.19 V)
carried 15% to 30% less than their mirror ratio. The pair at L = 0.15 has a
gm/gds of 5 at ff_hot, which cost the first stage 30% of g1 Rl. The beta
multiplier's core current rose 9% from 1.62 to 1.98 V, because its L = 0.5
pfets see drain voltages that follow the supply.

Every tail on pbias is now an lvt unit (W = 8, L = 1, Vsg 0.75 V at tt),
with the bias generator's output diode of the same unit. The pair runs at
L = 0.2, where gm/gds is 18 to 45 at the same gm/ID, with lvt cascodes. The
second stage's pair runs at L = 0.2. The beta multiplier's pfets run at
L = 2 and its nfet mirror at L = 4, which holds its current within 4.5% over
the supply range. The ac bench then gave 25.1 to 27.2 dB at all eight
corners on the schematic. Once the tail units had moved to L = 2 (note 38)
it gave 24.97 to 27.20 dB on the extracted core at the four locked corners
and both supply crossings. Two other candidates failed. A pair at L = 0.15
with lvt cascodes gained 0.08 V of tail headroom at ss_cold but gave 22.3 dB
at ff, 1.62 V. An lvt second-stage pair at L = 0.5 kept its tail saturated
everywhere, but its gm/gds at ff_hot left 23.3 dB at ff, 1.62 V.

The first stage's tail still has only 0.17 V at ss, -20 C and 1.62 V, where
it carries less than its ratio, so the gain at ss moves 1.6 dB between 1.62
and 1.98 V.

30. Cascode bias in triode
==========================

The cascode bias of the first cut put the replica sink XMNS in triode, with
vcg at 0.11 V at tt (operating point of the chain). A standard cascode at
L = 0.18 needs a Vsg as large as the pair's, and the pair's gates sit at
hn, so the cascode gate had to sit within 0.15 V of ground. The cascodes
are now lvt at the pair's current density, and the replica XMCR with them,
which raises vcg to 0.48 to 0.64 V over the corners. The ac bench prints the
pair's Vsd (0.32 to 0.43 V) and the cascode's (0.23 to 0.84 V) at codes 12
and 15.

31. DAC step after the second stage changed
===========================================

With R2 raised to 0.96 kohm and the pair's output resistance no longer in
parallel with it, the DAC's step grew to 27.4 mV at ss_hot (dac bench),
above the 22 mV that the offset budget allows. The unit is now W = 12.9 in
place of 15.5, which gives a step of 23.0 mV at ss_hot and a span of
249 mV at ff_hot, the corner that bounds the span.

32. Kick at the end of fast settle
==================================

The servo's error at the first strobe was 4.8 mV at the output at tt
(wakeup bench). A record of the integrator at tt showed its cause: when
fast settle ended, the T3/T4 mirror's diode fell by 70 mV, and the charge
on its W = 20, L = 4 gates reached Cg through XMM4 before the mirror
settled. That stepped Cg by 7 mV, and the servo took the whole normal
phase to pull back the 4 mV that it left at the first stage. Three
attempts failed before the fix. Extra mirror devices switched in at their
gates in fast settle shared charge with d3 and threw the first stage 36 mV
off at the start of fast settle. The same devices switched in their drains
moved d3 by 30 mV at the end of fast settle, because the drain switches and
the tail switch do not open together. A shorter fast phase (15 cycles, and
65 of normal settling) gave 1.7 mV at tt and no better at ss_cold. The
mirror is now W = 5, L = 1 (the replica diode with it), a sixteenth of the
gate area at the same density, and fast settle adds RzF in series with Rz
for damping at its fourfold integrator gain. The error at the first strobe
was then 0.16 mV at tt and 0.20 mV at ff_hot, and 8.7 and 5.7 mV at ss_cold
and ss_hot.

The small mirror has its own cost. Its output resistance is lower, and in
fast settle its diode sits 70 mV above g, so the fast-settle null lies 2 to
3.5 mV from the normal one at the first stage's output (records of the
integrator at tt and ss_hot). Fast settle now lasts 15 cycles and normal
settling 65, which leaves 1.3 us to pull back that step. With the head bias
of the common-mode balance and the L = 2 tails, the sign-off run gives
0.01 mV at tt, 0.48 mV at ff_hot, 3.3 mV at ss_hot and 5.8 mV at ss_cold.
A mirror of constant density, with three more units switched in by their
drains in fast settle, removed the null shift but kicked Cg by 1.8 mV at the
end of fast settle (tt), because the mirror switches open a few ns before
the tail switch. It was not kept.

33. DAC gate pull-up leaking after the trim
===========================================

The trim_end bench pushes the search near one end of the DAC with bench
resistors that stand for a large second-stage offset. At ff_hot the
output's DC moved 6.6 mV between rdy and the end of the record with the
W = 1, L = 0.15 pull-up on dgate, and 0.63 mV with a W = 0.42, L = 1
pull-up (one resistor into outp, before the tails moved to L = 2). The long
one is in the design, and the sign-off run gives 0.38 mV.

The same bench left 12 mV of trimmed offset, where half a step at ff_hot is
8 mV. Its last decision was wrong: with the output at -4.8 mV the comparator
read it as positive. Near an end of the DAC most of the steering switches
hang on one output, so outp and outn carry unequal capacitance, and the
comparator's kickback moves them by different amounts while it decides. A
first version of the bench, with one resistor into outp only, made the two
outputs' impedances unequal as well and left 18 mV. The bench now has equal
resistors from vdd into outp and from outn to ground. The kickback error is
not mended. It does not show at the trim bench's codes, which stay within a
few steps of midscale, and the trimmed offset at the DAC's end stays within
its 20 mV limit.

34. DAC bench fed from a standard-pfet diode
============================================

After the tails moved to lvt units, the dac bench still made pbias with its
own standard pfet diode, so the second stage's tail ran at several times
its current and the outputs sat at 1.6 V. The bench's diode is now the lvt
tail unit, as in the bias generator.

35. Common-mode rejection lost at the sink's filtered gate
==========================================================

The cmrr bench gave 24.7 dB at tt (23.8 to 25.5 dB over its ten seeds). An
.ac of the same chain at tt, with a current injected at hp and then at hn,
gave each terminal's admittance to ground from the impedance matrix: hp
presented 1.0 mS and 1.7 pF, hn 4.3 mS and 1.9 pF, both flat from 20 to
100 MHz. The capacitances matched and the conductances did not, and a
difference of 3.3 mS against the head's 49 mS (two times 1/41 ohm) accounts
for the 6.3% of a common-mode drive that appeared between hp and hn.
Zero-volt meters in series with each part showed that the sink's drains
alone carried 4.3 mS, against 0.9 mS below 1 kHz in a deck of the block with
its terminals forced. The sink's gate-drain capacitance moved ng by 9.5% of
hn above the gate filter's corner, because ng was held only by 4 pF, and the
sink's lightly degenerated transconductance turned that swing into 3.4 mS.
The DAC gate pg, loaded by the DAC's much larger gates, moved by 2.7% of hp
and added 0.38 mS on the other side. The slice, M2's gate, Rb and the sense
divider together added less than 0.1 mS.

The sink's gate filter capacitor is now 48 pF. In a sweep of that capacitor
(an ngspice deck of the cmrr bench, nominal), 16, 32, 48 and 64 pF gave
35.8, 45.1, 52.9 and 53.5 dB at tt, and 48 pF gave the best worst figure
over the four corners and the four crossed corners (41.1 dB, at ss, 1.62 V
and -20 C with low res and cap). With it, hn presents 1.4 mS at 100 MHz, and
the cmrr bench gives 50.7 dB at tt and 45.1 to 55.1 dB over the ten seeds.
Note that x still follows hp only within 0.7% at 100 MHz, from its own
capacitance against Cc in the core, which alone would hold the figure near
43 dB with perfectly matched terminals.

Matched terminals send about two fifths of every noise current at hn through
the head, where a fifth went before. The head bias share of the input noise
rose from 0.79 to 1.36 nV/rtHz and the total from 1.89 to 2.17 nV/rtHz
(noise bench, tt), and from 2.24 to 2.50 nV/rtHz at ff_hot. The gain rose by
0.1 dB at tt (ac bench), because hn no longer loads the head's signal.

36. Sink gate too slow at wake-up with the larger filter capacitor
==================================================================

With only the gate filter capacitor raised to 48 pF, the wakeup bench gave
4.8 mA of head current and -4.0 dB of gain at tt, and 2.6 mA and -18.6 dB at
ss_hot. A transient of the same deck at tt showed the cause. The boosted
sink reference (120 uA during the Start phase) could charge 48 pF at only
about 2 V/us, so the source DAC came up first and drove the common mode
towards vdd, and ng had reached only 0.66 V of its 0.90 V when the bypass
opened. The 2 Mohm filter then held it there.

The reference boost now has twenty copies in place of two, each side with
one resistor of a twentieth of the unit's value, and its pfets take their
gate from pref. When they were on pg, turning them off stepped pg by 9 mV
just as its filter opened, and the head current settled 1.7% high (same
transient). At ss_hot the W = 4 bypass left ng 0.1 V below ns at the end of
Start, because its nfet has little overdrive at 1.62 V, and the head current
stayed at 6.8 mA (wakeup bench). The bypass devices are now W = 40. The
wakeup bench now gives 2.57 us at tt, ss_hot and ff_hot and 2.68 us at
ss_cold, with the head current at hold within 0.25% of its final value at
tt, ss_hot and ff_hot and 1.4% at ss_cold (2.4% before the change).

37. Common-mode OTA out of saturation at ff, 1.62 V and 85 C
============================================================

The cmloop bench at ff, 1.62 V, 85 C with low res and cap (a crossing of the
specification's ranges, run from a scratch configuration that adds it) gave
a phase margin of 122 degrees, but a loop gain of only 7.7 dB at 1 kHz,
against 36 dB at tt. The slice needed 0.89 V at its gate, while the OTA's
output pfet XPb leaves saturation above about 0.8 V there, with its tail at
vref plus one lvt source-gate voltage (1.06 V). An operating point of the
same deck gave XPb a drain-source voltage of 0.16 V against 0.24 V of
saturation. The first cut gave 7.9 dB at the same crossing.

The slice is now lvt, which brings its gate to 0.79 V and the loop gain at
1 kHz to 17.6 dB at that crossing and from 21 to 33 dB at ff_hot (cmloop
bench), with 78 to 95 degrees of margin at the four corners and the four
crossings. With the loop now holding the common mode at its reference, that
crossing sits at 0.545 V with hn at 0.377 V, where hn presents 2.5 mS
against 1.3 mS at hp, and the cmrr bench there falls from 50.3 to 37.7 dB
(nominal). The reference follows the poly and the supply, which cancel at
the four corners and add at the crossings (vref from 0.385 to 0.534 V), so
that figure is left to a review of the reference.

38. Power-down leakage of the lvt tails
=======================================

With the tails moved to lvt units of W = 8, L = 1, the pd bench gave
5.02 uA at ff_hot and 85 C, over the 5 uA of the stretch row, where the
first cut had 1.71 uA. An operating point of the macro in power-down put
2.6 uA in the first stage's tail and 0.7 uA in the second stage's. Their
gates sit at vdd, but the pair and its loads pull the common source down
to 0.37 V, and the drain-induced barrier lowering of the L = 1 units at
1.6 V of Vds raises their leakage. A unit of W = 16, L = 2, at the same
W/L, leaked 4.9 nA against 8.7 nA (a device deck at ff_hot and 85 C). Every
tail unit is now W = 16, L = 2. Their four times larger gate area loads
pbias with about 100 pF, so the bias generator's output diode is twenty
units (0.2 mA) to keep pbias's slew within the Start phase. The L = 2 units
also keep their mirror ratio better at low Vsd, which raised the gain at
ss_cold by 0.4 dB, and the loads were shortened to recentre the gain.

39. Crossed corners
===================

Every block's shortest bench, and the whole-circuit wake-up and trim benches
for the comparator and controller, were run once outside CI at the four
crossings that the specification's ranges allow, on the extracted core
(``signoff sim`` with a scratch configuration that adds the four corners).
The table below gives the figures. ff_lowv is ff at 1.62 V and 85 C with
low passives, ss_highv ss at 1.98 V and -20 C with high passives, ff_rhigh
ff at 1.98 V and 85 C with high passives, and ss_rlow ss at 1.62 V and
-20 C with low passives.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ff_lowv
     - ss_highv
     - ff_rhigh
     - ss_rlow
   * - ac, gain (dB)
     - 24.97
     - 27.20
     - 25.74
     - 25.87
   * - ac, f_low (MHz)
     - 0.599
     - 0.426
     - 0.366
     - 0.741
   * - ac, f_high (MHz)
     - 216
     - 186
     - 174
     - 236
   * - noise (nV/rtHz)
     - 2.16
     - 2.15
     - 2.40
     - 2.08
   * - gyrator, phase margin (degrees)
     - 74.3
     - 68.1
     - 72.8
     - 73.5
   * - cmloop, phase margin (degrees)
     - 95.4
     - 78.1
     - 83.0
     - 81.2
   * - dac, span (mV)
     - 263
     - 337
     - 338
     - 258
   * - startup (us)
     - 0.246
     - 0.133
     - 0.159
     - 0.214
   * - wakeup (us)
     - 2.565
     - 2.567
     - 2.565
     - 2.564
   * - trim, offset without mismatch (mV)
     - 1.63
     - 0.55
     - 1.23
     - 0.74
   * - cmrr without mismatch (dB)
     - 39.4
     - 41.5
     - 43.1
     - 50.9

The first cut failed here on the gain, 22.65 dB at ff_lowv and 29.02 dB at
ss_highv, which note 29 mends and the rows gain_ff_low_supply and
gain_ss_high_supply now hold. The head bias's common-mode OTA left
saturation at ff_lowv, which note 37 mends. Every block works at all four
crossings, and every binding row's figure is within its limit there. The
CMRR stretch figure falls to 39.4 dB at ff_lowv, where the head's common
mode sits at 0.545 V and the sink presents more conductance at hn than the
source at hp. The outputs' common mode falls to 0.40 V at ss_rlow (dac
bench), below the 0.45 V that the plan gives for the comparator, and the
trim still works there.

40. Inner-net probes on the extracted core
==========================================

With the core simulated from its extraction, the ac bench stopped with an
invalid vector on its first line that printed the pair's Vsd, because the
extraction is one flat subcircuit whose inner nets carry names such as
xpair_src in place of xpair.src. The bench now probes the extracted names.
It therefore runs only on the extracted core, and ``signoff sim`` with
``--schematic`` fails on those lines.

41. Servo residue at the slow corners
=====================================

The servo's error at the first strobe was 5.8 mV at the output at ss_cold
and 3.3 mV at ss_hot (wakeup bench). A copy of the wakeup bench recorded
the first stage's output, x against hn, the integrator's nodes, hn and the
head current from pd's fall to 6 us, at all four corners. The head current
was within 1 uA of its final value from 2.2 us on, 0.04 mV across the head.
No slow tail of the integrator's finite gain showed either. From the end of
fast settle to rdy, three-pole fits of the first stage's output left 6 to
13 uV rms, and their slowest poles were the normal loop's complex pair,
with a decay time of 0.42 us at tt, 0.50 us at ss_cold, 0.52 us at ss_hot
and 0.36 us at ff_hot. Over the 1.3 us before the strobe that pair keeps 5
to 8% of the state error that fast settle hands over, and the error handed
over was large. Cg sat 5.2 mV above its normal level at tt, 14.8 mV at
ss_cold and 10 mV at ss_hot when fast settle ended.

Two causes put it there. Cg is reset to vr, but T5/T6 balanced 6.5 mV below
vr at tt, ss_cold and ss_hot and 12 mV below it at ff_hot, because their L = 1
pair and W = 2 mirror followed the 0.27 V between d5 and x. At ss_cold, hold
also opened while the head's common mode was still 60 mV low and its
voltage 2.2 mV high, both settling with a time constant near 30 ns, which
put 2 mV on x through Cc. Fast settle removes neither within its 0.3 us.
With a scratch controller that held fast settle for 4 us at ss_cold, its
loop decayed with real poles at 0.34 and 0.16 us, because RzF damps it
slightly beyond critical, and its null lay 0.8 mV from the normal one at the
first stage's output. The 2 to 3.5 mV seen at the end of fast settle before
(note 32) was that loop's unfinished approach, not its null. A scratch
controller that opened hold 0.2 us later at ss_cold cut the first stage's
error at the strobe from 1.37 to 0.40 mV, about 1.7 mV at the output.

T5/T6 are now W = 20, L = 2 on a W = 16, L = 4 mirror, whose diode sits near
x, and balance 1.0 to 2.1 mV below vr (operating points of the chain with
the extracted core). Start lasts 36 cycles and normal settling 59, so the
search and rdy keep their times. The wakeup bench gives 0.11 mV at tt,
0.73 mV at ss_cold, 0.52 mV at ss_hot and 0.44 mV at ff_hot, and a wake-up
time of 2.57 us at every corner, where ss_cold took 2.68 us before. The
trim bench's five seeds give at most 8.0, 9.8, 10.9 and 7.4 mV at the four
corners in that order. Against the last sign-off run the gyrator's worst
phase margin fell from 69.8 to 67.2 degrees (ff_hot), and the worst gain,
corners and noise of the ac and noise benches moved by at most 0.03 dB,
0.5% and 0.01 nV/rtHz.

42. Read path model
===================

The first build of model/kasgyr.va drew no current at all in ngspice.
OpenVAF compiles a white_noise source whose power depends on a parameter
into a device that contributes nothing, with no message. Each noise source
is now a unit white noise on a node of its own, scaled where it is used,
and a resistor written that way gives the same output noise as ngspice's
own.

The first fit took the head bias's noise as a current across the head,
measured with x held to hn, and the model's input noise came out 7% below
the transistors' at tt and 11% below at ss_cold (model bench). Part of that
noise reaches hp and hn in common mode and turns differential at x, whose
coupling capacitor has no twin on hn. The bench now takes the head bias
devices' share of the noise at x itself, with x set free, and the model
lands within 2.5% of the transistors at every corner.

The integrator's output resistance was fitted but not declared in the
model, and ngspice only warned that the card held an unknown parameter.
The model now has it, and the model bench and tools/eye.py fail on that
warning. The model's low corner moved from 1% to 2 to 3% above the
transistors'.

When T5/T6 grew to L = 2 on a W = 16, L = 4 mirror (note 41), the model's
low corner error rose to 5.1% at tt and 6.7% at ss_rlow (sign-off run and
make crossings on that design). The larger mirror puts a pole near 7 MHz
at d5, and the transconductor lagged by 7.6 degrees at 1 MHz, which the
model's real g5 left out. The model now holds that pole, fitted from the
lag at 1 MHz, and the error is 0.4 to 1.0% at the four corners (model
bench).

The first eye runs gave eye heights that changed by a factor of two between
two fits that differed by 0.2% in one parameter. Trapezoidal integration
had stepped the output by 14 mV at one edge, and the servo held the error
for microseconds. The eye deck now integrates with Gear's method, and its
eye height moves by 0.2% when the step is halved.

43. Supply rejection
====================

The supply rejection of the read path is 23 to 28 dB at 20 and 100 MHz
over the corners (psrr bench, make user-figures), with a spread of about
1 dB over ten mismatch seeds, so it is systematic. A supply ripple moves hp
by 0.52 V per volt at 20 MHz and hp - hn by 51 mV per volt (a scratch copy
of the psrr bench at tt that printed the two terminals). The head's source
DAC is a pfet array whose drains sit on hp, so its drain capacitance to the
well couples vdd into hp, while the sink on hn is referred to vss. That
reading of the cause was not tested by a run. The head's common mode also
moves with the supply, and the single coupling capacitor is expected to
turn part of it into a difference at x, as it does with the head bias's
common-mode noise (note 42). The specification sets no limit on supply
rejection, and the design keeps it as it is. A matching capacitance from
hn to vdd, or a source referred through a filtered gate to a quiet
supply, would be the first cures to try. Note 54 gives the cause that a
run later found and the cure that went in.

44. Supply ramp with pd low
===========================

The controller is reset by pd alone, so pd must be high while the supply
ramps. A scratch copy of the powerup bench with pd held low through the
2 us ramp and after it (``signoff sim`` at tt from a scratch configuration
that adds the deck, record to 14 us) showed what follows when that step is
missed. With no edge on pd the registers were never reset, and in Icarus
they stayed unknown to the end of the record. The co-simulation passed them
to the analog blocks as low levels, so hold, byp, fast, strobe, half, rdy
and the DAC lines stayed low throughout. rdy never rose and no search ran.
The iref filters were never bypassed and x was never held on hn, so the
head current had reached only 3.9 mA at 14 us and was still rising, and the
output sat at -293 mV, at the end of the DAC's span. In silicon the registers would instead start in
whatever state the ramp leaves them. A count that starts past the last
phase would raise rdy at once, with an untrimmed DAC code and the clock
gated off, which the co-simulation cannot show.

With pd high through the ramp the powerup bench gives a wake-up of
2.566 us at tt and 2.565 us at ss_cold from pd's fall, with trimmed
offsets of 0.49 and 0.66 mV. The wakeup bench, with no ramp, gives the
same 2.566 us at tt. The power-on reset of note 47 now covers the ramp
with pd low.

45. Clock range of the wake-up
==============================

The ends of the clock range were found with ``signoff sim`` of the wakeup
and trim benches, with the rows' clock_period parameter, on the design
before note 41 changed T5/T6 and the Start count. The table below gives
those runs. The output DC is the wakeup bench's at 6 us without mismatch,
and the trim column gives the range of the trimmed offset over five seeds.

.. list-table::
   :header-rows: 1

   * - Clock
     - Corner
     - Wake-up (us)
     - Servo error (mV)
     - Output DC (mV)
     - Trim, 5 seeds (mV)
   * - 62.5 MHz
     - ss_cold, ss_hot
     - 2.373, 2.342
     - 18.7, 21.8
     - -20.7, -22.3
     -
   * - 55.6 MHz
     - ss_cold
     - 2.502
     - 17.5
     - -20.8
     - 6.6 to 18.8
   * - 55.6 MHz
     - ss_hot
     - 2.351
     - 11.3
     - 0.60
     - 1.1 to 15.8
   * - 52.6 MHz
     - ss_cold
     - 2.441
     - 10.7
     - 0.73
     - 2.2 to 14.8
   * - 52.6 MHz
     - ss_hot
     - 2.441
     - 5.7
     - 0.60
     - 1.1 to 11.9
   * - 43.5 MHz
     - all four
     - 2.955 to 2.956
     - 0.29 to 0.68
     - 0.54 to 1.32
     - 2.2 to 10.6 (ss_cold)
   * - 42.6 MHz
     - tt
     - 3.016
     - 0.30
     - 0.54
     -

The wake-up is a count of about 128 cycles, so 43.5 MHz is the slowest
clock that meets 3 us. At 55.6 MHz the servo's error at the first strobe
left the trimmed output 20.8 mV off at ss_cold without mismatch, so
52.6 MHz is the fastest clock kept. After note 41 the rows at both ends
pass in the sign-off run, and the fast end was not searched again.

46. Gate resistance of the input pair
=====================================

The noise row had no gate resistance in it, because the extraction holds
capacitance only and the kit's model has none. The pair's fingers
(60 a device, 20/0.2 um) were contacted at one end, about 27 ohm a gate.
Every finger of the pair and of the cascodes is now contacted at both
ends. In the pair's strip, which holds two gate nets, the row nearest the
diffusion at each end contacts the other net's fingers through poly heads
of their own, joined on li and met1, and the row beyond it is the bar that
the net's own fingers run through to. One npc shape covers both rows at
each end, because two would stand 0.21 um apart against the 0.27 um npc
spacing. The core keeps its size (387 by 346 um), and in the extraction x
and hn gain 32 and 36 fF of wiring capacitance, 26 fF of it between them.

The first bench with the resistance loaded a copy of the merged extraction
in which each pair gate sat behind a resistor, under the core's own name.
signoff drops a deck's own definition of a listed cell and supplies its
own, so that run simulated the unchanged extraction and gave the earlier
2.2043 nV/rtHz at tt without a warning. The noise bench is now a command
bench (benches/noise.py). It moves the gates of M1 and M2 in the netlist
that signoff supplies for the corner behind resistors with
tools/gate_resistors.py and runs the same deck, and it fails when either
device's 60 fingers are not all found.

The resistance comes to 8.95 ohm a gate at tt, 10.66 ohm with the slow
corners' high resistors and 7.44 ohm at ff_hot, each before the poly's
temperature coefficient. That is more than the 6.7 ohm of Rd/12 alone,
because each finger reaches its near contact through 0.4 um of poly and
one licon, and its bar through 0.98 um. The table below gives the noise
bench at each corner (``signoff sim signoff/kasgyr.toml noise``) on the
extraction of this layout. The gate share is that of the two resistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input noise (nV/rtHz)
     - Gate share (nV/rtHz)
   * - tt
     - 2.276
     - 0.565
   * - ss_cold
     - 2.389
     - 0.552
   * - ss_hot
     - 2.490
     - 0.692
   * - ff_hot
     - 2.365
     - 0.581

47. Power-on reset that came up released
========================================

The power-on reset needs about 0.2 uA at 1.98 V and 85 C, so every device
with a full supply on its gate is a long chain of L = 20 units, and the
release must still sit between the registers' own working level and
1.62 V at every corner. Four topologies were tried on 200 us ramps (an
ngspice deck of the cell at each corner) before the one that went in.

.. list-table::
   :header-rows: 1

   * - Topology
     - What it did
     - Cause
   * - Diode-connected pfet over a pull-down gated by the cell's own
       output, inverter and feedback
     - Came up released at every corner and never asserted
     - Both states are stable at low vdd, and the diode charged the sense
       node faster than the inverter raised the pull-down's gate
   * - Long pull-up over an nfet diode clamp, inverter on the clamp
     - Released from 0.36 V on at tt
     - The clamp holds the inverter's nfet near its threshold at every
       supply above it, so the nfet beat its long pull-up from the start
   * - Diode stack current mirrored against a long pull-up chain
     - Released, asserted and released again as the supply rose
     - Both currents are exponential in subthreshold with different slopes
       and cross twice
   * - Five-diode divider with an nfet on its tap, without capacitors
     - The tap at two fifths lagged the ramp, at 0.21 of vdd
     - The diodes carry picoamperes at low vdd, too little to charge the
       tap's own junctions at the ramp's rate

The cell now divides vdd by a string of seven equal pfet diodes, each in
its own well, with a MIM capacitor across each so that the division holds
on a ramp, and compares the tap at three sevenths of vdd, through an nfet,
with a chain of ten lvt pfets whose gates sit at vss. The chain's low
threshold keeps the output asserted at low vdd, where the nfet sees only
three sevenths of the supply. Two further faults showed on the way. At
ss_hot the output rose between 0.35 and 0.64 V on a 200 us ramp, although
an operating point there was asserted, because the chain could not charge
its own output node at the ramp's rate, and a MIM capacitor from vdd to
that node fixed it. A balanced output inverter also read a partly raised
node as released at low vdd, so the inverter's nfet is now the stronger
device.

The por bench gives the figures below (``signoff sim`` at each corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Release (V)
     - Re-assert (V)
     - Hysteresis (mV)
     - Current (uA)
   * - tt
     - 1.307
     - 1.179
     - 128
     - 0.113
   * - ss_cold
     - 1.458
     - 1.355
     - 103
     - 0.065
   * - ss_hot
     - 1.065
     - 0.876
     - 189
     - 0.059
   * - ff_hot
     - 1.107
     - 0.934
     - 173
     - 0.165

At tt and 85 C the current is 0.104 uA. The kit's dfrtp_1, in an ngspice
deck of its netlist with a 1 us clock, took its reset and clocked a 1 in
from 0.8 V at ss_cold, 0.6 V at tt and ss_hot and 0.5 V at ff_hot, so at
every corner the release and the re-assert level sit above the level where
the controller's registers work, and the output is asserted from there up
to the release (por_n within 0.1 mV of 0 at 0.6 V in the por bench). The same deck with 20 us and 2 ms
ramps moved the release at ss_cold to 1.484 and 1.435 V. On the 2 us ramp
of the power-up benches the release lags, to 1.47 V at tt and to 7 ns
after the end of the ramp at ss_cold (an ngspice deck of the cell), because
the chain charges the MIM capacitor on its output node. A fall of pd before
the release leaves the controller waiting for the next pulse, so on a fast
ramp pd must fall some time after the supply reaches its range.

48. Second transient in one deck lost the co-simulation
=======================================================

The first version of the por_hold bench found the release level in one
transient, set the supply's level with alterparam, and ran a second
transient after reset. In the second run d_cosim reported mismatched
input and output counts (8/0 and 15/0), so the controller had no ports
and rdy stayed low for a reason that proved nothing. The bench now runs
once. A second copy of the cell on the ramp opens a track-and-hold at its
own release, and the supply of the cell under test and the controller
comes from that hold, so it follows the same ramp and stays at exactly the
release level.

49. Common-mode loop on the pair's gate level
=============================================

The common-mode loop held the head's midpoint at 0.60 V, so hn rose at low
codes, and at ss_cold the pair's tail lost its headroom (21.85 dB at code
2). The loop now senses hn itself, through a 2 kohm resistor that only
isolates the sense port, and holds it at a reference of 5 uA of iref in
67 kohm of poly. hp alone moves with the head's drop, so the pair sees the
same bias at every code. The codes bench gives a worst gain over codes 3 to 15 of 25.93 dB at
ss_cold (run codes4_sscold) and 24.93 dB at ff_hot at 1.62 V (run
codes4_ff162), with the tail at least 58 mV above saturation at ss_cold.

The reference has no supply term and spreads with the poly's corner and
temperature alone. A deck of the head bias with a 41 ohm head at code 12
gave the levels in the table below, -9% to +13% about tt, where the former
reference spread by -14% to +19% over the same cases.

.. list-table::
   :header-rows: 1

   * - Case
     - vref (V)
     - hn (V)
   * - tt
     - 0.351
     - 0.353
   * - ss_cold
     - 0.372
     - 0.373
   * - ss_hot
     - 0.396
     - 0.397
   * - ff_hot
     - 0.326
     - 0.329
   * - ff_hot at 1.62 V
     - 0.318
     - 0.322
   * - ss_cold at 1.98 V
     - 0.381
     - 0.382

The level trades the pair's tail at ss_cold against the sink at ff and
1.62 V. With 80 kohm (0.415 V at tt) the tail kept no margin at ss_cold,
with 70 kohm it kept 43 mV (codes bench, ss_cold), and 67 kohm leaves
58 mV to the tail and 53 mV to the sink at ff and 1.62 V (codes bench, run
codes4_sscold, and head_codes bench, run hc4_ff162).

Two faults of the loop showed on the way. The OTA's W = 2, L = 4 mirror
diode sat near 0.8 V, above the sensed hn of 0.33 V by more than the lvt
input pair's Vsg, so the diode side's input device ran at the edge of
triode and hn settled 30 mV below the reference at ff and 1.62 V. The
mirror is now lvt, W = 8, L = 2, and hn follows the reference within 4 mV.
The OTA's output device also left saturation at code 15 at ff and 1.62 V
(-27 mV of margin), because the slice needed 0.81 V at its gate. The slice
is now three times wider and needs 0.61 V there. The cmloop bench, now at
codes 12 and 15, gives at code 15 a loop gain at 1 kHz of 32.8 dB and 88.5
degrees of margin at ff_hot at 1.62 V, and at least 84.0 degrees at either
code over the four corners (runs cm5_*).

50. Head current against its code
=================================

The head current is the source DAC's, so its accuracy is that of the
chain from the iref diode through Pub, Nb, Nc and the reference cell to
the DAC. Each stage's drain voltage followed the supply or the code while
its reference stayed put. Three attempts were made, judged by the head
current at codes 12 and 15 against 8.00 and 10.00 mA over the four
corners and the two supply crossings.

1. The DAC's poly was cut from 462 to 231 ohm a cell and its switches
   doubled, for the source's headroom with hn held low, with L = 0.5 as
   before. Code 12 gave 7.84 to 9.09 mA (head bias deck), worse than the
   7.71 to 8.70 mA before, because lighter degeneration raised the DAC's
   output conductance against the diode reference.
2. The reference cell's drain was held at one lvt Vsg above vref by a
   cascode, with a pfet follower from the cascode's far end back to the
   gate. pref spans 0.5 to 1.2 V over the cases and the follower's Vsg
   moves against it, so Nc's drain fell to 0.02 V at ss_cold and code 15
   gave 2.63 mA there (head bias deck). It was dropped.
3. The DAC and its reference cell went to L = 1 with 0.26 V of
   degeneration (345 ohm of poly and a 52 ohm switch a cell), Pub got an
   lvt cascode with its gate on irp, so that its Vsd no longer follows
   vdd, Nc got a wide lvt cascode with its gate on nb, and the reference
   poly was set for 8.00 mA at tt. The head_codes bench gives the errors
   below (runs hc4_*).

.. list-table::
   :header-rows: 1

   * - Case
     - Code 12 (%)
     - Code 15 (%)
   * - tt
     - +0.09
     - -0.17
   * - ss_cold
     - -3.17
     - -3.44
   * - ss_hot
     - -1.61
     - -1.91
   * - ff_hot
     - +3.48
     - +3.18
   * - ff_hot at 1.62 V
     - +0.37
     - +0.05
   * - ss_cold at 1.98 V
     - -0.18
     - -0.41

The 5% limit is met and the 3% budget is missed by 0.5% at ss_cold and
ff_hot. The spread follows the process, not the supply. At code 12 the
head bias deck splits it into the bench's own iref source, whose 1 Mohm
adds 0.38 to 0.91 uA to the diode's 20 uA with its voltage (2.6%), Pub
against the diode (1.2%), Nc against Nb (0.8%) and the DAC against its
reference cell (2.3%). The last is what a reference cell whose drain
follows hp would remove, and attempt 2 shows that a follower cannot give
it the range. It needs an amplifier that holds the reference's drain at
hp and still slews the DAC gates within the Start phase.

51. DAC gate slew and the off bits at wake-up
=============================================

At L = 1 the DAC gates load pg with about 55 pF, against 16 pF before.
With the 80 uA reference cell the wakeup bench gave a head current of 7.60
mA at hold and 7.70 mA at 6 us at tt, short of its 8.00 mA, and a servo
residue of 1.98 mV at ss_cold. A boost of four more reference cells and
sixteen Nc units while byp was high brought pg down in time, but when it
ended the boost units' gate charge landed on nb, pref fell to 0.22 V for
half a microsecond and pulled pg down by 2 mV through its filter (a copy of
the wakeup bench at ss_cold that recorded the head bias's nodes). The
reference cell now runs at 240 uA all the time, 0.3 mW more at tt, with no
switch to end.

The head current still crept up by 0.9 uA between the end of fast settle
and the first strobe. A transient of the head bias alone showed pg falling
50 uV a microsecond with nothing leaking into it. The sources of the off
bits float behind their switches, and after a wake-up they leaked down
through their own devices for microseconds and drew pg with them through
the devices' gate capacitance. A keeper nfet now holds an off bit's source
at hp, which leaves its device with no drain-source voltage. The creep is
0.10 uA (wakeup bench, ss_cold).

52. Servo residue with the new head bias
========================================

The wakeup bench's servo residue at ss_cold is 1.52 mV against the 1.0 mV
of the servo_residue row, and 1.86 and 0.80 mV at the two ends of the
clock range (run wk7_sscold), where the former head bias gave 0.73, 0.71
and 0.62 mV (scratch copies of the same deck). At tt it is 0.21 mV. The
head current is flat from hold on, within 0.1 uA, so the creep of note 51
was not the cause. The first stage's output stands at 1.46 mV at the end
of fast settle, against 1.13 mV before, and rises to 1.65 mV after it
where it used to fall. The normal loop then decays it as before, with a
time constant near 0.7 us.

Scratch copies of the wakeup bench at ss_cold, each with one part of the
head bias changed, put the cause in neither half alone. The new source
with the former midpoint loop gave 1.20 mV, the former source with the new
loop 1.38 mV, the new design with hn raised to the former 0.44 V 1.36 mV,
with the loop's crossover halved 1.44 mV, with the former OTA mirror and
slice 1.48 mV, and with the loop sensing the midpoint above 50 kHz through
capacitors 1.82 mV. Note 41 found the state handed over at hold to be the
lever, and a later hold cut the residue by three there, but the controller
is outside the head bias. Note 56 gives the cause.

53. Common-mode rejection with hn held low
==========================================

The cmrr bench gives 28.6 to 29.8 dB over its ten seeds at tt (run
cmrr1_tt), against 41.8 dB before, so the stretch row's 40 dB is missed.
An .ac of the same chain without mismatch, with a current injected at hp
and then at hn, gave each terminal's admittance at 100 MHz from the
impedance matrix (a scratch copy of the bench). hp presents 0.58 mS and 5.6 pF, where it presented
0.94 mS and 4.0 pF, because the L = 1 DAC has more drain and gate-drain
capacitance and less coupling through pg. hn presents 2.50 mS and 4.3 pF,
where it presented 1.35 mS and 4.3 pF. With the head bias deck's
reference resistor raised so that hn sits higher, hn's conductance fell
to 1.92, 1.71 and 1.42 mS at about 75, 80 and 90 kohm, so it follows hn's
level. It did not follow the loop's sense resistor (2 to 200 kohm), its
crossover (integrator doubled or quadrupled), the slice's width, the
sink's width or length, or a doubled sink filter capacitor. A 1.6 pF
capacitor from hn to ground, which matches the capacitances, brings the
figure to 31.6 dB at 67 kohm and to 41.5 dB only with hn near 0.47 V,
where the pair's tail has no headroom at ss_cold. A deck of the head bias
alone at tt and code 12, with zero-volt meters in the drains at hn, put
2.0 of hn's 2.6 mS in the sink bits that are on (1.34 mS in bit 3) and
0.47 mS in the slice, and 1.8 mS in all at 80 kohm. The sink's drains sit
about 0.23 V above its light degeneration with hn at 0.35 V, and its
output conductance at 100 MHz rises as that falls. No balance was put in.

54. Supply rejection from the bit switches and the source's admittance
======================================================================

With the head bias of note 49 the psrr bench gave 28.5 dB at 20 MHz and
25.7 dB at 100 MHz at tt, and 24.9 dB at 20 MHz at ss_cold, with x - hn at
35.2 mV per volt at tt and 53.8 mV per volt at ss_cold (runs base_tt and
base_corners). A scratch copy of the psrr bench at tt and code 12 held hp
and hn at AC ground through 1 uF, with zero-volt meters in the drains of
the source, the sink and the slice. A volt of vdd at 20 MHz drove 0.95 mA
out of the source into hp and drew 0.40 mA into the sink from hn, while the
source's own output conductance at hp is 0.57 mS. The rest came from the
bit switches. The source's pfet switches have their gates on vss and the
sink's nfet switches on vdd, so a ripple moves their overdrive and their
on-resistance, and both currents rise together. That is a difference across
the head, and it grows at the low supply, where the switches have the least
overdrive.

The on bits' switch gates now sit on two quiet rails, vsq for the source's
switches (5 kohm to vss, 20 pF to vdd) and vdq for the sink's (5 kohm to vdd,
20 pF to vss). The injection at hp fell to 0.59 mA per volt, its output
conductance alone, and at hn to 0.05 mA per volt. x - hn at 20 MHz became
22.0 to 23.6 mV per volt over the four corners (run rails1).

What remains is the source's admittance to vdd, 0.57 mS and about 2 pF at
hp. The two head terminals, the head between them, and their admittances to
vdd and to vss form a bridge. A common-mode signal leaves no difference when
the two terminals' total admittances match, and a supply ripple leaves none
when each terminal's admittance to vdd is the same fraction of its total.
Both hold when hn presents to vdd what hp presents to vdd, and hp presents
to vss what hn presents to vss. hn therefore gets 1.03 kohm in series with
68 pF to vdd and 1.9 pF to vdd, and hp gets 444 ohm in series with 87 pF to
vss. No element carries DC. The values were fitted at the four corners with
a linear model of the two terminals (their admittance matrix, the supply's
injection into each, and the transfer from each to x, all taken from
scratch copies of the psrr bench) and then run in the benches. The rows
give the figures in the table below (run bal2, code 12).

.. list-table::
   :header-rows: 1

   * - Corner
     - 20 MHz (dB)
     - 100 MHz (dB)
     - x - hn, 20 MHz (mV/V)
     - x - hn, 100 MHz (mV/V)
   * - tt
     - 44.6
     - 35.2
     - 5.3
     - 15.8
   * - ss_cold
     - 43.0
     - 38.0
     - 6.5
     - 11.5
   * - ss_hot
     - 49.1
     - 35.4
     - 3.2
     - 15.6
   * - ff_hot
     - 46.3
     - 34.0
     - 4.3
     - 17.8

The rows of 40 and 30 dB and the 10 mV per volt at the gates are met. The
budget of 5 mV per volt is missed at tt and ss_cold. The nfet shunt from hp
with its gate coupled to vdd was not needed. Before the cause was found, capacitors of 1 to 4 pF
from hn to vdd and from hp to vss were tried on the former head bias, and
x - hn at 20 MHz rose from 45.7 to 47.5 mV per volt (scratch copies of the
psrr bench, tt), because the source's current, not its capacitance, was
the path. The balance is set for code 12,
and because the source's and the sink's conductances scale with the code,
the rejection at other codes is lower and has not been run.

55. Common-mode rejection over mismatch
=======================================

With the balance of note 54 first fitted for the nominal circuit, the cmrr
bench gave 44.0 dB at tt without mismatch (run bal1) but 37.2 to 51.9 dB
over its ten seeds (run cmrr10_tt). Once the systematic conversion was
cancelled, mismatch set the figure. The admittance at hn at 100 MHz spread
from 3.1 to 4.1 mS over ten seeds where hp's spread by 2% (scratch copies
of the cmrr deck), because the sink's drains sit close to the edge of
saturation and its output conductance follows small shifts of its bias.
The same model put the nominal conversion to one side of the seeds' cloud.
hp's balance resistor went from 512 to 444 ohm, which moves the nominal
point to the cloud's centre. The bench then gave 55.4 dB without mismatch
(run bal2) and 41.9 to 49.0 dB over the ten seeds (run cmrr10_b2).

The balance costs gain and noise, because the added conductances load the
head and a noise current at either terminal now divides more evenly between
the two. The worst gain over codes 3 to 15 at ff, 1.62 V and 85 C fell from
24.93 dB (note 49, run codes4_ff162) to 24.50 dB (run codes_b2), and the ac
bench at ff_hot and 1.62 V gave 24.54 dB (run cmloop_ac_b2) against the
24.96 dB of the sign-off results table. The noise rose from 2.15 to
2.55 nV/rtHz at tt and from 2.35 to 2.56 nV/rtHz at ss_hot (runs noise_base,
noise_base_sshot and noise_b2), and the head bias's share at tt from 1.30 to
1.83 nV/rtHz. The two balance resistors add 0.13 and 0.08 nV/rtHz at tt. The rest is the common-mode
loop's OTA, 1.56 nV/rtHz at tt, whose noise current reaches hn through the
slice. Before the balance, hp's admittance was small against hn's and such
a current stayed mostly at hn. Now it divides between the terminals, and
about 1.6 times as much of it appears across the head. The common-mode
loop keeps at least 74.3 degrees of margin (cmloop bench, ff_hot, run
cmloop_ac_b2).

The wakeup bench gives 2.566 us at tt and ss_cold, with a servo residue of
0.19 mV at tt and 0.57 mV at ss_cold (run wakeup_b2), against the 1.52 mV
of note 52. The head current is 7.730 mA at hold and 7.745 mA at the end at
ss_cold, where note 52 found it flat within 0.1 uA. The gap is 23 uA with
a 19 ns clock and 2.5 uA with a 23 ns clock, so it is a transient that
decays with a time constant near 70 ns and is still running when hold
starts, one cycle after byp falls. Shorting the quiet rails to their
supplies while byp was high left it unchanged (run wakeup_b3), so the rails
are not its cause. With the balance networks left out, the gap was 0.9 uA
and the servo residue 1.51 mV (run wakeup_nobal), so the networks cause the
gap and also bring the residue down. Shorting their resistors with nfets
while byp was high made it worse, with 12 uA of overshoot at hold and a
residue of 2.34 mV at ss_cold (run wakeup_b4), and was dropped. The gap
stays, at 0.2% of the head current at hold.

56. Integrator reset off the transconductor's balance
=====================================================

The servo residue of note 52 comes from the state that hold hands over.
Cg is reset to vr, and the servo's final level of g is where T5/T6 balance
with xg at x. With hn held at 0.37 V at ss_cold, x sits 0.23 V below d5
(0.60 V), and the balance lies 3.0 mV below vr, where note 41 found 1.0 to
2.1 mV with x near d5. That was read from a copy of the wakeup bench at
ss_cold that recorded Cg, g, vr, d3, d5 and x against hn through the
phases. Without mismatch the first stage's output is at its null when hold
opens, and the 3.0 mV on Cg is what the servo then has to remove. The same
copy with Cg reset to 3 mV below vr gave 0.83 mV in place of 1.50 mV.

Fast settle did not help either. Its null lay 1.45 mV from the normal one
at the first stage's output (x - hn 0.29 mV), so over its 15 cycles it drove
the output away from the null it had at hold, and its end stepped Cg up by
0.7 mV. With 2 fast cycles and the 3 mV lower reset, the copy gave 0.42 mV.

The counts were then moved between the phases in copies with their own
controller builds (ss_cold, 50 MHz). Start stayed at 36 cycles, because an
earlier hold puts the head's last settling on x, and a later one leaves
less time for the normal loop.

.. list-table::
   :header-rows: 1

   * - Start, fast, normal cycles
     - Servo residue (mV)
   * - 36, 15, 59
     - 1.50
   * - 46, 15, 49
     - 2.54
   * - 36, 25, 49
     - 2.19
   * - 36, 8, 66
     - 1.15
   * - 36, 4, 70
     - 1.03
   * - 36, 2, 72
     - 1.00
   * - 36, 0, 74
     - 1.09

Fast settle now lasts 2 cycles and normal settling 73, one cycle more in
all. These trials ran on the head bias of note 49, before the balance
networks of note 54 went in. On that head bias the wakeup bench gave
0.95 mV at ss_cold, 0.06 mV at tt, 0.60 mV at ss_hot and 0.27 mV at
ff_hot, with rdy at 2.545 us and a wake-up of 2.589 us at every corner, and
at the ends of the clock range 2.966 us at tt with a 23 ns clock and
2.466 us at ss_cold with a 19 ns clock, where the servo residue was 1.24 mV
against 1.86 mV before. Without mismatch at 19 ns the trimmed offset was
0.37 mV at ss_cold and 0.23 mV at ss_hot.

The balance networks of note 54 alone brought the residue at ss_cold to
0.57 mV with the former counts (wakeup bench, ss_cold, 50 MHz). With both
the networks and the new counts it is 0.14 mV at ss_cold and 0.09 mV at
tt (the same bench), so both went in. The cure that removes the cause is a
transconductor that balances at vr with x at hn's level, for example a
mirror whose diode sits near x, which needs an lvt nfet that the core's
drawing script does not yet place.

57. Whole-circuit records longer than their figures need
========================================================

The sign-off run took 207 CPU minutes, and the trim records alone were
57% of it. A wakeup record at tt with ngspice's own statistics (a copy of
the bench's deck) spent 77 s on 6 us, 53 s of it loading the matrix, at
2,990 accepted points a microsecond. Of the points in each 0.5 us, about
1,000 sat at the 0.5 ns maximum step and 540 were shorter, set by the
clock's edges, which cut the step at every breakpoint. The rate was the
same before and after rdy, so no phase was cheaper than another.

Two measurements set the cure. The trimmed offset settles within about
1.3 us of rdy and then stays within 0.1 mV up to 10 us (the trim records
of run records_before cut at 4.5, 5 and 10 us), and the wake-up figures
need the record only to about 1.3 us past rdy at the slowest clock. At 1
and 2 ns maximum step, the wake-up time, gain and power at tt were those
of 0.5 ns to four digits, and 5 ns saved only 7% more points, because the
clock's edges then set most steps. The trim, wakeup, powerup and
powerup_pd_low records now end 4.5 us after the fall of pd, trim_end
keeps its 10 us for the drift, and all five run at a 2 ns maximum step.
The clock runs to the end of every record.

The two runs below are ``signoff sim signoff/kasgyr.toml`` of the five
benches at every corner and seed that their rows name, before the change
(run records_before, six jobs) and after it (run records_after, eight
jobs). The table gives each bench's summed record time and its largest
change of figure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Records
     - Before (s)
     - After (s)
     - Largest change
   * - trim
     - 22
     - 4241
     - 1035
     - offset 0.072 mV (ss_hot, 52.6 MHz), raw offset 0.001 mV
   * - wakeup
     - 7
     - 736
     - 326
     - wake-up 0 ns, gain 0.001 dB, power 0.3 uW, servo residue 0.053 mV
   * - powerup
     - 1
     - 230
     - 64
     - wake-up 0 ns, offset 0.008 mV
   * - powerup_pd_low
     - 2
     - 500
     - 153
     - wake-up 0 ns, rdy before the pulse 0 ns, offset 0.073 mV
       (ss_cold), release 0.3 mV
   * - trim_end
     - 1
     - 162
     - 78
     - drift 0.009 mV, offset 0.008 mV

The offsets move by the settling left after 4.5 us, and the servo residue
by the final level of the first stage that it is taken against.

A copy of a run's deck must be run with HOME at that run's spice folder,
whose .spiceinit sets ngspice's HSPICE-compatible behaviour. Without it the
copy of trim's tt sample 1 drew another mismatch sample with the same seed
(a raw offset of 12.6 mV against 37.8 mV), so its figures could not be
set against the run's. The 1 and 2 ns trials at tt above ran without it,
and the table's runs went through signoff itself. The
planted fault of a controller that wakes on the power-on reset's release
is now aimed at the controller's testbench, which catches it with 439
failures, in place of four por_hold records of about 150 s.

58. Second gain setting
=======================

gsel adds 3 dB in the second stage. Each side of the pair has its own
tail, and a poly resistor Rn between the two sources degenerates the pair
in the normal setting. In the high setting a second poly branch with an
lvt switch at its midpoint shunts most of Rn. Rn carries no DC, so the
setting moves neither the output level nor the output pole. Each failure
below was met at tt and the worst corner with the dac, ac, noise and
gain_step benches (``signoff sim``, schematic second stage, extracted
core), in the design runs named in brackets. Some of those run folders
were reused by later variants of the same trial.

A wider pair at the old 0.42 mA a side was tried first, because it costs
no power. At four times the width gm2 reached only 6.5 mS, and with Rn
set for the normal gain even a perfect short of Rn gave 1.67 dB at tt and
1.45 dB at ss_hot (runs wide_rn80 and wide_rn0.001). The pair now runs at 0.75 mA a side with twice the old
width (gm2 9.4 mS at tt), and matched nfet sinks at the outputs take the
added 0.32 mA a side back, so R2 carries 0.43 mA as before. A pair of
W = 30 fingers loaded the first stage's outputs enough to bring f_high at
ss_hot to 147 MHz (normal) and 142 MHz (high) (runs c2_ac_g0 and
c2_ac_g1). W = 20 gives 154.5 and 152.6 MHz there (sign-off run). With 60
tail units a side in place of 70, to save 0.38 mW, the pair's
undegenerated gain was barely 1.41 times the normal gain, and the step
stayed at 2.65 to 2.80 dB even with an 800 um switch (runs t60b_gs and
t60_ac1).

Ideal resistors for Rn and the shunt made a step of 2.29 to 2.83 dB over
the corners, because a fixed resistor does not track gm2 (run c1_gs). Poly
like R2 and the bias generator's resistor, whose current sets gm2, brought
the spread to 0.12 dB (run c2_gs). The switch sits at the shunt's
midpoint, which carries no signal, and its 10.7 ohm is a quarter of the
branch. Halving it moves the step by 0.11 dB (run ron_sens_gs).

The sinks needed four fixes before the output level held within 3.1 mV of
the old stage's at every corner. Undegenerated, they gave 9% of the
output noise at ff_hot (2.93 nV/rtHz in all, run c4_noise_g0), and
587 ohm of poly under each side brought that to 1.3% (2.82 nV/rtHz, run
c5_noise_g0). Their reference units of pbias, with their drains on the
nfet diode at about 0.8 V against the tails' 0.26 to 0.65 V, gave about
5% too much sink current and moved the output level by 12.8 mV at ss_hot.
The reference now feeds the diode through a replica of the pair, so that
its units see the tails' Vds (run c3_gs). The replica first ran at three
times the pair's current density and moved the level by 39 mV at ss_hot,
until it was widened to W = 12.9 (run c6_gs_l0.5). A narrow
res_high_po_0p35 under the diode did not scale with the sinks' resistor
through its contact heads and moved the level by 22.7 mV at ff_hot. The
diode's resistor is now five of the sinks' own units in series (run
c5_gs). The remaining 5 to 8 mV came from the sinks' lower drain voltage
(0.4 V against 0.8 V) and went with sink resistors 4% shorter than the
diode's units (runs c7_gs and c10_gs, against the former stage's base_gs).

The stage draws 0.70 mA more than before, so the active power at tt is
10.41 mW in both settings, within the 11 mW limit but above the 9.4 mW
budget. The gain step is 2.92 to 3.10 dB at the four corners and 2.74 and
3.27 dB at the supply crossings ff at 1.62 V and ss at 1.98 V, where the
tails follow the supply. In the high setting the DAC step is 7% smaller
(18.1 mV against 19.6 mV at tt), because the pair's output resistance
takes more of R2 with less degeneration. The 60 tail units added leak
0.33 uA at ff_hot and 85 C in power-down. These figures are the clean-clone
sign-off run's, and the steps at the crossings come from the gain_step
bench at ff_hot with vdd at 1.62 V and at ss_cold with 1.98 V.

The added current also sets a new high for the active power at the
crossings in ``make crossings``: 10.98 mW at ff_rhigh and 11.91 mW at
ff_lowv, where low passives raise the beta multiplier's current. The
specification holds power at tt only, so no row gates it, but the target
reports power and power_high as missed at ff_lowv. A supply-independent
bias for the second stage's tails would take the low-passive spread out,
and is left for the review of the bias generator.

59. Power-down from the controller
==================================

The analog blocks take their power-down from the controller (pd_analog),
which asserts it for pd, for the power-on reset and until pd has been high
once since the reset. imr[3:0] and gsel are held in five kit latches with
reset (dlrtp), open while pd is high and cleared while the reset asserts,
because a behavioural latch with a reset raced when por_n rose with pd
low.

d_cosim drives every output low until Icarus first runs, so the whole
circuit's operating point had the analog powered up at code 0, which the
pd record still carried at 1 to 2 us (0.657 against 0.539 uA of analog
current at tt and 85 C, runs pd_tt_first and pd_tt_second). A pulse over
the first nanosecond, ORed into pd_analog in the co-simulation wrapper,
holds the analog down there as the controller's reset does.

At ss_cold and 0.7 V the kit buffers cannot switch, so rdy stayed near the
dipped vdd after the controller's reset and read 245 ns high against half
of that vdd. The analog is unbiased at that supply (head current at most
0.02 mA). The supply_dip bench reads rdy against half the nominal supply,
as the host's logic reads it. The returning supply recharges the blocks'
capacitors, about 100 uA falling below 2 uA within 0.5 us with a tail near
0.5 uA at 1 us, which read 29 uA when averaged from the return to a pulse
0.5 us later (run supply_dip_first at ss_cold, which also read rdy 245 ns
high against half the dipped vdd). The bench pulses pd 1 us after the supply's return and
averages the current over the 0.5 us before the pulse.

The head's peak current from the reset to the pulse, 0.083 mA at tt, is
the charging current while the supply returns at 2.2 V per microsecond. A
faster return would take it past 0.1 mA.

60. Offset DAC span over the corners
====================================

The DAC's units were mirrored from iref alone, and their step at the
output is the unit current times R2 in parallel with the second stage's
output resistance. Both fall at ff_hot, where R2 is low poly and the tails
run at 1.04 mA a side. In the analog chain, with pbias from the bias
generator, inputs from the first stage and a plain 20 uA into iref, the
span at ff_hot was 240.1 mV in the normal setting and 221.3 mV in the high
one (run dac_base). The former dac bench ran the stage alone on an ideal
pbias diode, with 1 Mohm across its 20 uA reference, and gave 260 and
247 mV there (the clean-clone sign-off run of commit 385e048). The dac
bench now runs the analog chain as the macro does. Runs dac_base and a1
to a3 are ``signoff sim`` of the dac bench at the four corners in both
settings, with the crossings of benches/crossings.toml where named.

Per microampere of unit current, the step moved from 0.84 (ff_hot) to 1.18
(ss_hot) times its value at tt, and the bias generator's current from 0.71
(ss_cold) to 1.39 (ff_hot) times its own (run dac_base for the steps, and
run probe, an operating point of the same chain, for the unit and tail
currents). Neither current alone follows R2, because the bias
generator's goes as 1/(u R^2) and overshoots at both ends. The DAC's
reference diode now carries a mirror of two iref units plus one pbias tail
unit, about half each at tt, behind the same 48 kHz gate filter.

The first cut mirrored the sum 1:1 through nfets of W = 4 at L = 2, whose
diode sat at 0.85 V. Its units carried 10.3 uA at tt, and the span at
ss_cold in the high setting was 237.6 mV (run a1). Nfets of W = 8 with the
mirror at W = 8.8 gave 262.8 mV there, but 239.8 mV in the high setting at
ss_rlow, where slow devices meet low poly (runs a2 and a2x). With the
mirror at W = 9 a unit carries 11.7 uA at tt. The span is then at least
268.8 mV at the locked corners and 245.3 mV at ss_rlow, and the largest
step, 21.9 mV at ss_hot, stays just under the former 22.0 mV (run a3).

The reference and the larger units add 0.10 mW at tt (10.51 mW), and 0.19
mW at ff_lowv (12.10 mW in ``make crossings``), where low poly raises the
pbias share. The DAC's gate, pulled to vdd in power-down, used to meet the
iref diode when the bypass closed at pd's fall. At ss_cold it lifted iref
from 0.39 to 1.37 V and the head current started about 0.1 us later (runs
wk_old and wk_new, the wake-up's first 1.2 us with the stage's nodes
saved). The gate now meets the reference diode, and the servo residue at
ss_cold moved from 0.19 to 0.74 mV, within its 1 mV row. CMRR at ff_hot,
sample 3, is 29.8537 dB against 29.8542 dB before (run cmrr_old on the
former stage). The sinks keep 88 mV above saturation at ss_cold with the
DAC at an end (run sink_new, operating points of the chain at codes 0 and
31).
