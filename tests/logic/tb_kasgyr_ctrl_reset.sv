// ---------------------------------------------------------------------------
// tb_kasgyr_ctrl_reset.sv    reset test of the controller
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_kasgyr_ctrl_reset;

    localparam real         PERIOD_NS  = 20.0;
    localparam logic [10:0] POWER_DOWN = {1'b1, 1'b1, 1'b0, 1'b0, 5'b10000, 1'b0, 1'b0};

    // Every register and input starts unknown, as at power-up.
    logic       clk;
    logic       comp;
    logic       pd;
    logic       hold, byp, fast, strobe, half, rdy;
    logic [4:0] dac;

    kasgyr_ctrl dut (.*);

    // A second controller sees pd high from time zero with no edge, as
    // Icarus does under d_cosim. It is reset by the first clock edge.
    logic       pd_level = 1'b1;
    logic       level_hold, level_byp, level_fast, level_strobe, level_half, level_rdy;
    logic [4:0] level_dac;

    kasgyr_ctrl dut_level (
        .clk    (clk),
        .pd     (pd_level),
        .comp   (comp),
        .hold   (level_hold),
        .byp    (level_byp),
        .fast   (level_fast),
        .strobe (level_strobe),
        .dac    (level_dac),
        .half   (level_half),
        .rdy    (level_rdy)
    );

    int unknown_outputs = 0;
    int failures        = 0;

    task automatic inspect(input string where, input logic [10:0] outputs, input logic gclk);
        for (int i = 0; i < 11; i++)
            if ($isunknown(outputs[i]))
                unknown_outputs++;
            else if (outputs[i] !== POWER_DOWN[i])
                failures++;
        if (outputs !== POWER_DOWN)
            $display("FAIL %s: hold byp fast strobe dac half rdy are %b, expected %b",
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
                   {hold, byp, fast, strobe, dac, half, rdy}, dut.gclk);

        // Clock running, comparator unknown
        repeat (4) begin
            #(PERIOD_NS / 2) clk = 1'b1;
            #(PERIOD_NS / 2) clk = 1'b0;
        end
        #1 inspect("pd high for four cycles",
                   {hold, byp, fast, strobe, dac, half, rdy}, dut.gclk);
        inspect("pd high from time zero, four cycles",
                {level_hold, level_byp, level_fast, level_strobe, level_dac, level_half,
                 level_rdy}, dut_level.gclk);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
