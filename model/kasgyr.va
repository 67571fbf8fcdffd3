// ---------------------------------------------------------------------------
// kasgyr.va    read path behavioural model
// ---------------------------------------------------------------------------
// Differential small-signal model of the read path in read mode: head
// terminals hp and hn, outputs outp and outn. Every parameter is fitted
// from block benches at one corner (benches/model.py).
//
// OpenVAF builds a device that draws no current at all when a white_noise
// argument depends on a parameter, so each noise source below is a unit
// white noise on a node of its own, scaled where it is used.
`include "disciplines.vams"
`include "constants.vams"

module kasgyr_read(hp, hn, outp, outn);
    inout hp, hn, outp, outn;
    electrical hp, hn, outp, outn;
    electrical x, o1, g, gc, g5lag, o2;
    electrical unit_en, unit_rb, unit_ib, unit_ig;
    real gain2, pole2, noise_in, offset;

    // Input network
    parameter real cc   = 30e-12  from (0:inf);     // coupling capacitor, hp to x (F)
    parameter real cx   = 2e-12   from [0:inf);     // pair gate capacitance, x to hn (F)
    parameter real rb   = 8.2e3   from (0:inf);     // damping resistor, x to hn (ohm)

    // First stage
    parameter real a1   = 5.0     from (0:inf);     // pair gain g1 Rl
    parameter real fp1  = 500e6   from (0:inf);     // pole at o1 (Hz)

    // Gyrator
    parameter real kint = 3e6     from (0:inf);     // integrator g3/Cg (1/s)
    parameter real r0   = 16e-6   from (0:inf);     // output resistance at g, times Cg (s)
    parameter real tz   = 50e-9   from (0:inf);     // damping zero Rz Cg (s)
    parameter real g5   = 20e-6   from (0:inf);     // transconductor into x (S)
    parameter real fp5  = 10e6    from (0:inf);     // its pole, mirror diode d5 (Hz)

    // Second stage, in each gain setting
    parameter integer gain_high = 0 from [0:1];     // gsel, 1 for the high setting
    parameter real a2   = 4.0     from (0:inf);     // gain g2 R2, normal setting
    parameter real fp2  = 300e6   from (0:inf);     // pole at the outputs (Hz)
    parameter real a2h  = 5.7     from (0:inf);     // gain, high setting
    parameter real fp2h = 300e6   from (0:inf);     // pole at the outputs, high setting (Hz)

    // Noise and offset
    parameter real en   = 1.5e-9  from [0:inf);     // amplifier input noise (V/rtHz)
    parameter real enh  = 1.5e-9  from [0:inf);     // the same, high setting (V/rtHz)
    parameter real ib   = 0.0     from [0:inf);     // head bias noise across the head (A/rtHz)
    parameter real ig   = 0.0     from [0:inf);     // gyrator output noise into x (A/rtHz)
    parameter real vos  = 0.0;                      // output offset before trim (V)
    parameter real vosh = 0.0;                      // the same, high setting (V)
    parameter real vcm  = 0.9;                      // output common mode (V)

    analog begin
        // Gain setting
        gain2    = gain_high ? a2h : a2;
        pole2    = gain_high ? fp2h : fp2;
        noise_in = gain_high ? enh : en;
        offset   = gain_high ? vosh : vos;

        // Unit noise sources, 1 V/rtHz each
        I(unit_en) <+ V(unit_en);
        I(unit_en) <+ white_noise(1.0, "amplifier");
        I(unit_rb) <+ V(unit_rb);
        I(unit_rb) <+ white_noise(1.0, "rb");
        I(unit_ib) <+ V(unit_ib);
        I(unit_ib) <+ white_noise(1.0, "head_bias");
        I(unit_ig) <+ V(unit_ig);
        I(unit_ig) <+ white_noise(1.0, "gyrator");

        // Head bias noise, flowing through the head
        I(hp, hn) <+ ib * V(unit_ib);

        // Coupling capacitor and damping resistor
        I(hp, x) <+ cc * ddt(V(hp, x));
        I(x, hn) <+ V(x, hn) / rb + cx * ddt(V(x, hn));
        I(x, hn) <+ sqrt(4 * `P_K * $temperature / rb) * V(unit_rb);

        // First stage, single pole, input noise at its gate
        I(o1) <+ V(o1) + ddt(V(o1)) / (`M_TWO_PI * fp1);
        I(o1) <+ -a1 * (V(x, hn) + noise_in * V(unit_en));

        // Gyrator: T3/T4 drive g, which holds Cg behind Rz and the output
        // resistance of T4 and its mirror, and T5/T6 return g as a current
        // into x. Currents are scaled to a unit Cg. Seen from x this is an
        // inductance L = 1 / (a1 kint g5) in parallel with rb.
        I(g)  <+ V(g) / r0 + V(g, gc) / tz - kint * V(o1);
        I(gc) <+ ddt(V(gc)) - V(g, gc) / tz;
        I(g5lag) <+ V(g5lag) - V(g) + ddt(V(g5lag)) / (`M_TWO_PI * fp5);
        I(x, hn) <+ g5 * V(g5lag) + ig * V(unit_ig);

        // Second stage
        I(o2) <+ V(o2) + ddt(V(o2)) / (`M_TWO_PI * pole2);
        I(o2) <+ -gain2 * V(o1);

        // Outputs
        V(outp) <+ vcm + 0.5 * (V(o2) + offset);
        V(outn) <+ vcm - 0.5 * (V(o2) + offset);
    end
endmodule
