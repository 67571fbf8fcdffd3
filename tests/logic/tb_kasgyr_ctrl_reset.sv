// ---------------------------------------------------------------------------
// tb_kasgyr_ctrl_reset.sv    reset test of the controller
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_kasgyr_ctrl_reset;

    localparam real         PERIOD_NS  = 20.0;
    localparam logic [3:0]  IMR        = 4'b1100;
    localparam logic [14:0] POWER_DOWN = {1'b1, 1'b1, 1'b0, 1'b0, 5'b10000, 1'b0, 1'b0, IMR};

    // Every register and input starts unknown, as at power-up, except the
    // head code, which the host drives.
    logic       clk;
    logic       comp;
    logic       pd;
    logic       por_n;
    logic [3:0] imr = IMR;
    logic       hold, byp, fast, strobe, half, rdy;
    logic [4:0] dac;
    logic [3:0] imr_held;

    kasgyr_ctrl dut (.*);

    // A second controller sees pd high from time zero with no edge, as
    // Icarus does under d_cosim. It is reset by the first clock edge.
    logic       pd_level = 1'b1;
    logic       level_hold, level_byp, level_fast, level_strobe, level_half, level_rdy;
    logic [4:0] level_dac;

    logic [3:0] level_imr;

    kasgyr_ctrl dut_level (
        .clk      (clk),
        .pd       (pd_level),
        .por_n    (1'b1),
        .comp     (comp),
        .imr      (imr),
        .hold     (level_hold),
        .byp      (level_byp),
        .fast     (level_fast),
        .strobe   (level_strobe),
        .dac      (level_dac),
        .half     (level_half),
        .rdy      (level_rdy),
        .imr_held (level_imr)
    );

    // A third sees the power-on reset low from time zero with pd low, as on
    // a supply ramp with pd low, and then its release.
    logic       ramp_por_n = 1'b0;
    logic       ramp_hold, ramp_byp, ramp_fast, ramp_strobe, ramp_half, ramp_rdy;
    logic [4:0] ramp_dac;
    logic [3:0] ramp_imr;

    kasgyr_ctrl dut_ramp (
        .clk      (clk),
        .pd       (1'b0),
        .por_n    (ramp_por_n),
        .comp     (comp),
        .imr      (imr),
        .hold     (ramp_hold),
        .byp      (ramp_byp),
        .fast     (ramp_fast),
        .strobe   (ramp_strobe),
        .dac      (ramp_dac),
        .half     (ramp_half),
        .rdy      (ramp_rdy),
        .imr_held (ramp_imr)
    );

    int unknown_outputs = 0;
    int failures        = 0;

    task automatic inspect(input string where, input logic [14:0] outputs, input logic gclk);
        for (int i = 0; i < 15; i++)
            if ($isunknown(outputs[i]))
                unknown_outputs++;
            else if (outputs[i] !== POWER_DOWN[i])
                failures++;
        if (outputs !== POWER_DOWN)
            $display("FAIL %s: hold byp fast strobe dac half rdy imr_held are %b, expected %b",
                     where, outputs, POWER_DOWN);
        if (gclk !== 1'b0) begin
            failures++;
            $display("FAIL %s: gated clock is %b", where, gclk);
        end
    endtask

    initial begin
        // Clock stopped
        #1 clk = 1'b0;
        #1 pd  = 1'b1;
        #1 inspect("pd high, clock stopped",
                   {hold, byp, fast, strobe, dac, half, rdy, imr_held}, dut.gclk);

        // Clock running, comparator unknown
        repeat (4) begin
            #(PERIOD_NS / 2) clk = 1'b1;
            #(PERIOD_NS / 2) clk = 1'b0;
        end
        #1 inspect("pd high for four cycles",
                   {hold, byp, fast, strobe, dac, half, rdy, imr_held}, dut.gclk);
        inspect("pd high from time zero, four cycles",
                {level_hold, level_byp, level_fast, level_strobe, level_dac, level_half,
                 level_rdy, level_imr}, dut_level.gclk);
        inspect("power-on reset from time zero with pd low, four cycles",
                {ramp_hold, ramp_byp, ramp_fast, ramp_strobe, ramp_dac, ramp_half,
                 ramp_rdy, ramp_imr}, dut_ramp.gclk);

        // Power-on reset released with pd low
        ramp_por_n = 1'b1;
        repeat (4) begin
            #(PERIOD_NS / 2) clk = 1'b1;
            #(PERIOD_NS / 2) clk = 1'b0;
        end
        #1 inspect("power-on reset released with pd low, four cycles",
                   {ramp_hold, ramp_byp, ramp_fast, ramp_strobe, ramp_dac, ramp_half,
                    ramp_rdy, ramp_imr}, dut_ramp.gclk);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
