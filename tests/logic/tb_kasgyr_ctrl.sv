// ---------------------------------------------------------------------------
// tb_kasgyr_ctrl.sv    self-checking testbench of the controller
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_kasgyr_ctrl;

    // -----------------------------------------------------------------------
    // Sequence and limits
    // -----------------------------------------------------------------------
    localparam real PERIOD_NS    = 20.0;
    localparam real RDY_LIMIT_NS = 2600.0;
    localparam real FAST_GAP_NS  = 1000.0;

    localparam int START  = 36;
    localparam int FAST   = 2;
    localparam int SETTLE = 73;
    localparam int STEP   = 3;
    localparam int BITS   = 5;
    localparam int SEARCH = START + FAST + SETTLE;
    localparam int ROUND  = SEARCH + BITS * STEP;
    localparam int TAIL   = 20;

    localparam logic [4:0] DAC_RESET = 5'b10000;

    // -----------------------------------------------------------------------
    // Comparator model
    // -----------------------------------------------------------------------
    // outp - outn = offset + (2 code - 31) u, and q = 1 when it is positive.
    // q is unknown until the decision time after each strobe, so a read on
    // the wrong edge puts x into the code.
    localparam real UNIT_MV     = 9.4;
    localparam real DECISION_NS = 3.0;

    function automatic logic decision(input real offset, input int code);
        return offset + (2.0 * code - 31.0) * UNIT_MV > 0.0;
    endfunction

    function automatic logic [4:0] expected_code(input real offset);
        int code = 0;
        for (int c = 1; c < 32; c++)
            if (!decision(offset, c))
                code = c;
        return 5'(code);
    endfunction

    // -----------------------------------------------------------------------
    // Device under test
    // -----------------------------------------------------------------------
    logic       clk  = 1'b0;
    logic       pd;
    logic       por_n;
    logic       comp = 1'b0;
    logic [3:0] imr  = 4'b1100;
    logic       gsel = 1'b0;
    logic       hold, byp, fast, strobe, half, rdy;
    logic [4:0] dac;
    logic [3:0] imr_held;
    logic       gsel_held;
    logic       pd_analog;

    kasgyr_ctrl dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    real        offset_mv  = 0.0;
    int         failures   = 0;
    int         gclk_edges = 0;
    logic [3:0] imr_read;
    logic       gsel_read;
    realtime    t_fall, t_rdy, t_fast_end, t_first_strobe;

    always @(posedge strobe) begin : comparator
        int code;
        code = dac;
        comp = 1'bx;
        #(DECISION_NS) comp = decision(offset_mv, code);
    end

    always @(posedge dut.gclk) gclk_edges++;
    always @(posedge rdy)      t_rdy = $realtime;
    always @(negedge fast)     t_fast_end = $realtime;
    always @(posedge strobe)
        if (t_first_strobe < t_fall)
            t_first_strobe = $realtime;

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    task automatic check(input logic ok, input string what);
        if (ok !== 1'b1) begin
            failures++;
            if (failures <= 40)
                $display("FAIL %0.3f ns: %s", $realtime, what);
        end
    endtask

    task automatic check_outputs(input string where, input logic [11:0] expected);
        logic [11:0] outputs;
        outputs = {hold, byp, fast, strobe, dac, half, rdy, pd_analog};
        check(outputs === expected,
              $sformatf("%s: hold byp fast strobe dac half rdy pd_analog are %b, expected %b",
                        where, outputs, expected));
    endtask

    task automatic check_power_down(input string where);
        check_outputs(where, {1'b1, 1'b1, 1'b0, 1'b0, DAC_RESET, 1'b0, 1'b0, 1'b1});
    endtask

    task automatic check_following(input string where);
        check(imr_held === imr && gsel_held === gsel,
              $sformatf("%s: imr_held gsel_held are %b %b, expected the pins' %b %b",
                        where, imr_held, gsel_held, imr, gsel));
    endtask

    // Code 0 at normal gain
    task automatic check_cleared(input string where);
        check(imr_held === 4'b0000 && gsel_held === 1'b0,
              $sformatf("%s: imr_held gsel_held are %b %b, expected cleared",
                        where, imr_held, gsel_held));
    endtask

    function automatic logic [4:0] expected_dac(input int n, input logic [4:0] code);
        int trial, above;
        if (n < SEARCH) return DAC_RESET;
        if (n >= ROUND) return code;
        trial = 16 >> ((n - SEARCH) / STEP);
        above = 32 - 2 * trial;
        return 5'((code & above) | trial);
    endfunction

    task automatic check_cycle(input int n, input logic [4:0] code);
        logic e_hold, e_byp, e_fast, e_strobe, e_done;
        e_hold   = n < START;
        e_byp    = n < START - 1;
        e_fast   = n >= START && n < START + FAST;
        e_strobe = n >= SEARCH && n < ROUND && (n - SEARCH) % STEP == 1;
        e_done   = n >= ROUND;
        check_outputs($sformatf("cycle %0d", n),
                      {e_hold, e_byp, e_fast, e_strobe, expected_dac(n, code), e_done, e_done,
                       1'b0});
        check(imr_held === imr_read && gsel_held === gsel_read,
              $sformatf("cycle %0d: imr_held gsel_held are %b %b, expected %b %b from the fall of pd",
                        n, imr_held, gsel_held, imr_read, gsel_read));
    endtask

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------
    // Holds pd high for a number of cycles and checks that the gated clock
    // stays stopped and the outputs stay at their power-down values.
    task automatic stay_down(input int cycles);
        int edges;
        edges = gclk_edges;
        repeat (cycles) begin
            @(posedge clk);
            #(PERIOD_NS / 4);
            check_power_down("power-down");
        end
        check(gclk_edges == edges, "gated clock ran while pd was high");
    endtask

    // Asserts pd between clock edges and checks that the reset is immediate.
    task automatic power_down(input string where);
        @(posedge clk);
        #(PERIOD_NS * 0.6);
        pd = 1'b1;
        #0.001;
        check_power_down({where, ", at once"});
        check_following(where);
    endtask

    // Raises pd with the controller down, as the pulse after a power-on
    // reset, and checks that the held settings follow the pins again.
    task automatic pulse_start(input int cycles);
        @(posedge clk);
        #(PERIOD_NS * 0.6);
        pd = 1'b1;
        #0.001;
        check_following("pd high after the power-on reset");
        stay_down(cycles);
        imr  = imr + 4'd1;
        gsel = ~gsel;
        #0.001;
        check_following("pins changed with pd high");
    endtask

    // Releases pd at phase_ns after a clock edge and follows the sequence
    // cycle by cycle. Cycle 0 starts on the second clock edge after the
    // release. A non-negative abort_cycle pulses pd within that cycle.
    task automatic wake(input real offset, input real phase_ns, input int abort_cycle = -1);
        logic [4:0] code;
        int         edges;
        real        residual;

        offset_mv = offset;
        code      = expected_code(offset);

        @(posedge clk);
        #(phase_ns);
        pd        = 1'b0;
        t_fall    = $realtime;
        edges     = gclk_edges;
        imr_read  = imr;
        gsel_read = gsel;

        repeat (2) @(posedge clk);
        for (int n = 0; n <= ROUND + TAIL; n++) begin
            #(PERIOD_NS / 4);
            check_cycle(n, code);

            // Pin changes while the macro reads
            if (n == 7 || n == SEARCH + 1 || n == ROUND + 3) begin
                imr  = imr + 4'd5;
                gsel = ~gsel;
            end

            if (n == abort_cycle) begin
                #(PERIOD_NS / 2);
                edges = gclk_edges;
                pd    = 1'b1;
                #0.001;
                check_power_down($sformatf("pd pulse in cycle %0d", n));
                #(PERIOD_NS / 2);
                check_power_down($sformatf("pd pulse in cycle %0d, over a clock edge", n));
                check(gclk_edges == edges, "gated clock ran during the pd pulse");
                return;
            end

            @(posedge clk);
        end

        $display("offset %7.1f mV: code %2d, rdy %0.1f ns after the fall of pd",
                 offset, dac, t_rdy - t_fall);
        check(dac === code, $sformatf("offset %0.1f mV: code %0d, expected %0d",
                                      offset, dac, code));
        check(t_rdy - t_fall <= RDY_LIMIT_NS,
              $sformatf("rdy %0.1f ns after the fall of pd", t_rdy - t_fall));
        check(gclk_edges - edges == ROUND,
              $sformatf("%0d gated clock edges in the sequence, expected %0d",
                        gclk_edges - edges, ROUND));
        check(t_first_strobe - t_fast_end >= FAST_GAP_NS,
              $sformatf("first strobe %0.1f ns after fast settle",
                        t_first_strobe - t_fast_end));

        // Codes 0 to 31 with the half step cancel -33 u to +31 u within u.
        residual = offset + (2.0 * dac - 30.0) * UNIT_MV;
        if (offset >= -33.0 * UNIT_MV && offset <= 31.0 * UNIT_MV)
            check(residual <= UNIT_MV + 1e-9 && residual >= -UNIT_MV - 1e-9,
                  $sformatf("offset %0.1f mV leaves %0.2f mV", offset, residual));
    endtask

    // Releases the power-on reset between clock edges with pd low, as at the
    // end of a supply ramp with pd low, and checks that no wake-up follows
    // and that the settings stay cleared while the pins change.
    task automatic release_por(input int cycles);
        @(posedge clk);
        #(PERIOD_NS * 0.3);
        por_n = 1'b1;
        #0.001;
        check_power_down("power-on reset released with pd low, at once");
        check_cleared("power-on reset released with pd low");
        for (int n = 0; n < cycles; n++) begin
            if (n % 7 == 3) begin
                imr  = imr + 4'd3;
                gsel = ~gsel;
            end
            stay_down(1);
            check_cleared($sformatf("cycle %0d after the power-on reset's release", n));
        end
    endtask

    // Starts a wake-up and asserts the power-on reset in the given cycle, as
    // on a supply dip, and checks that the reset is immediate.
    task automatic brown_out(input int cycle);
        pd = 1'b0;
        repeat (2 + cycle) @(posedge clk);
        #(PERIOD_NS * 0.6);
        por_n = 1'b0;
        #0.001;
        check_power_down($sformatf("power-on reset in cycle %0d, at once", cycle));
        check_cleared($sformatf("power-on reset in cycle %0d", cycle));
        imr  = ~imr;
        gsel = ~gsel;
        stay_down(5);
        check_cleared("pins changed under the power-on reset");
    endtask

    // -----------------------------------------------------------------------
    // Test sequence
    // -----------------------------------------------------------------------
    real offsets[] = '{0.0, 37.6, 33.0, -12.3, 9.4, 100.0, -200.0, 286.7, -286.7,
                       291.0, -289.0, -305.0, 400.0, -400.0};
    real phases[]  = '{1.0, 7.3, 13.0, 19.9};

    initial begin : watchdog
        #1ms;
        $display("timeout");
        $fatal(1);
    end

    initial begin
        // Reference model
        check(expected_code(0.0) == 5'd15,    "reference code at 0 mV");
        check(expected_code(37.6) == 5'd13,   "reference code at 4 u");
        check(expected_code(290.0) == 5'd0,   "reference code at +31 u");
        check(expected_code(-300.0) == 5'd31, "reference code at -32 u");

        // Supply ramp with pd low, then the pulse that starts the wake-up
        #1 pd = 1'b0;
        por_n = 1'b0;
        stay_down(10);
        check_cleared("power-on reset with pd low");
        release_por(2 * ROUND);
        pulse_start(10);

        // Offset sweep
        foreach (offsets[i]) begin
            wake(offsets[i], phases[i % phases.size()]);
            power_down($sformatf("pd after rdy, offset %0.1f mV", offsets[i]));
            stay_down(5);
        end

        // Power-down pulses mid-sequence
        wake(-150.0, 7.3, SEARCH + 4);
        wake(55.5, 1.0);
        power_down("pd after rdy");
        wake(120.0, 13.0, 10);
        wake(-75.0, 19.9, ROUND - 1);
        wake(-75.0, 19.9);
        power_down("pd after rdy");
        stay_down(5);

        // Supply dips with pd low
        brown_out(SEARCH + 2);
        release_por(ROUND + TAIL);
        pulse_start(5);
        wake(20.0, 7.3);
        brown_out(ROUND + 2);
        release_por(ROUND + TAIL);
        pulse_start(5);
        wake(-20.0, 13.0);
        power_down("pd after rdy");
        stay_down(5);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
