// ---------------------------------------------------------------------------
// tb_kasgyr_ctrl_reset.sv    reset test of the controller
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_kasgyr_ctrl_reset;

    localparam real         PERIOD_NS = 20.0;
    localparam logic [3:0]  IMR       = 4'b1100;
    localparam logic        GSEL      = 1'b1;
    localparam logic [10:0] DOWN      = {1'b1, 1'b1, 1'b0, 1'b0, 5'b10000, 1'b0, 1'b0};

    // Power-down with the settings following the pins, and after a power-on
    // reset with them cleared
    localparam logic [16:0] FOLLOWING = {DOWN, IMR, GSEL, 1'b1};
    localparam logic [16:0] CLEARED   = {DOWN, 4'b0000, 1'b0, 1'b1};

    // Every register and input starts unknown, as at power-up, except the
    // settings, which the host drives. por_n comes up with pd, because the
    // reset cell drives it at every supply and the held settings follow it.
    logic       clk;
    logic       comp;
    logic       pd;
    logic       por_n;
    logic [3:0] imr  = IMR;
    logic       gsel = GSEL;
    logic       hold, byp, fast, strobe, half, rdy;
    logic [4:0] dac;
    logic [3:0] imr_held;
    logic       gsel_held, pd_analog;

    kasgyr_ctrl dut (.*);

    // A second controller sees pd high from time zero with no edge, as
    // Icarus does under d_cosim. It is reset by the first clock edge.
    logic       pd_level = 1'b1;
    logic       level_hold, level_byp, level_fast, level_strobe, level_half, level_rdy;
    logic [4:0] level_dac;
    logic [3:0] level_imr;
    logic       level_gsel, level_pd_analog;

    kasgyr_ctrl dut_level (
        .clk      (clk),
        .pd       (pd_level),
        .por_n    (1'b1),
        .comp     (comp),
        .imr      (imr),
        .gsel     (gsel),
        .hold     (level_hold),
        .byp      (level_byp),
        .fast     (level_fast),
        .strobe   (level_strobe),
        .dac      (level_dac),
        .half     (level_half),
        .rdy      (level_rdy),
        .imr_held (level_imr),
        .gsel_held(level_gsel),
        .pd_analog(level_pd_analog)
    );

    // A third sees the power-on reset low from time zero with pd low, as on
    // a supply ramp with pd low, and then its release.
    logic       ramp_por_n = 1'b0;
    logic       ramp_hold, ramp_byp, ramp_fast, ramp_strobe, ramp_half, ramp_rdy;
    logic [4:0] ramp_dac;
    logic [3:0] ramp_imr;
    logic       ramp_gsel, ramp_pd_analog;

    kasgyr_ctrl dut_ramp (
        .clk      (clk),
        .pd       (1'b0),
        .por_n    (ramp_por_n),
        .comp     (comp),
        .imr      (imr),
        .gsel     (gsel),
        .hold     (ramp_hold),
        .byp      (ramp_byp),
        .fast     (ramp_fast),
        .strobe   (ramp_strobe),
        .dac      (ramp_dac),
        .half     (ramp_half),
        .rdy      (ramp_rdy),
        .imr_held (ramp_imr),
        .gsel_held(ramp_gsel),
        .pd_analog(ramp_pd_analog)
    );

    int unknown_outputs = 0;
    int failures        = 0;

    task automatic inspect(input string where, input logic [16:0] outputs,
                           input logic [16:0] expected, input logic gclk);
        for (int i = 0; i < 17; i++)
            if ($isunknown(outputs[i]))
                unknown_outputs++;
            else if (outputs[i] !== expected[i])
                failures++;
        if (outputs !== expected)
            $display("FAIL %s: hold byp fast strobe dac half rdy imr_held gsel_held pd_analog are %b, expected %b",
                     where, outputs, expected);
        if (gclk !== 1'b0) begin
            failures++;
            $display("FAIL %s: gated clock is %b", where, gclk);
        end
    endtask

    initial begin
        // Clock stopped
        #1 clk = 1'b0;
        #1 pd  = 1'b1;
        por_n  = 1'b1;
        #1 inspect("pd high, clock stopped",
                   {hold, byp, fast, strobe, dac, half, rdy, imr_held, gsel_held, pd_analog},
                   FOLLOWING, dut.gclk);

        // Clock running, comparator unknown
        repeat (4) begin
            #(PERIOD_NS / 2) clk = 1'b1;
            #(PERIOD_NS / 2) clk = 1'b0;
        end
        #1 inspect("pd high for four cycles",
                   {hold, byp, fast, strobe, dac, half, rdy, imr_held, gsel_held, pd_analog},
                   FOLLOWING, dut.gclk);
        inspect("pd high from time zero, four cycles",
                {level_hold, level_byp, level_fast, level_strobe, level_dac, level_half,
                 level_rdy, level_imr, level_gsel, level_pd_analog}, FOLLOWING, dut_level.gclk);
        inspect("power-on reset from time zero with pd low, four cycles",
                {ramp_hold, ramp_byp, ramp_fast, ramp_strobe, ramp_dac, ramp_half,
                 ramp_rdy, ramp_imr, ramp_gsel, ramp_pd_analog}, CLEARED, dut_ramp.gclk);

        // Power-on reset released with pd low
        ramp_por_n = 1'b1;
        repeat (4) begin
            #(PERIOD_NS / 2) clk = 1'b1;
            #(PERIOD_NS / 2) clk = 1'b0;
        end
        #1 inspect("power-on reset released with pd low, four cycles",
                   {ramp_hold, ramp_byp, ramp_fast, ramp_strobe, ramp_dac, ramp_half,
                    ramp_rdy, ramp_imr, ramp_gsel, ramp_pd_analog}, CLEARED, dut_ramp.gclk);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
