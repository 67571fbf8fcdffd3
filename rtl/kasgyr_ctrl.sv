// ---------------------------------------------------------------------------
// kasgyr_ctrl.sv    wake-up sequencer and offset trim search
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module kasgyr_ctrl #(
    // Start lets the head's common mode settle at ss_cold before hold
    // opens, because a step still in progress there lands on x through Cc.
    parameter int START_CYCLES  = 36,
    parameter int FAST_CYCLES   = 15,
    parameter int SETTLE_CYCLES = 59,
    parameter int STEP_CYCLES   = 3
) (
    input  logic       clk,
    input  logic       pd,
    input  logic       comp,
    output logic       hold,
    output logic       byp,
    output logic       fast,
    output logic       strobe,
    output logic [4:0] dac,
    output logic       half,
    output logic       rdy
);

    // -----------------------------------------------------------------------
    // Phase boundaries, in cycles after the synchronised release
    // -----------------------------------------------------------------------
    localparam int BITS         = 5;
    localparam int SEARCH_BEGIN = START_CYCLES + FAST_CYCLES + SETTLE_CYCLES;
    localparam int ROUND        = SEARCH_BEGIN + BITS * STEP_CYCLES;
    localparam int WIDTH        = $clog2(ROUND + 1);

    localparam logic [WIDTH-1:0] BYP_END  = WIDTH'(START_CYCLES - 1);
    localparam logic [WIDTH-1:0] HOLD_END = WIDTH'(START_CYCLES);
    localparam logic [WIDTH-1:0] FAST_END = WIDTH'(START_CYCLES + FAST_CYCLES);
    localparam logic [WIDTH-1:0] ROUND_AT = WIDTH'(ROUND);

    localparam logic [4:0] DAC_RESET = 5'b10000;

    logic [1:0]       sync;
    logic             run;
    logic             enable;
    logic             gclk;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    // -----------------------------------------------------------------------
    // Release synchroniser on the free clock
    // -----------------------------------------------------------------------
    always_ff @(posedge clk or posedge pd)
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};

    assign run = sync[1];

    // -----------------------------------------------------------------------
    // Clock gate
    // -----------------------------------------------------------------------
    // The gated registers leave reset while their clock is still stopped, so
    // the asynchronous fall of pd needs no recovery margin on them.
    assign enable = run & ~rdy;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gclk)
    );

    // -----------------------------------------------------------------------
    // Cycle counter
    // -----------------------------------------------------------------------
    assign count_next = count + 1'b1;

    always_ff @(posedge gclk or posedge pd)
        if (pd) count <= '0;
        else    count <= count_next;

    // -----------------------------------------------------------------------
    // Settling phases
    // -----------------------------------------------------------------------
    always_ff @(posedge gclk or posedge pd)
        if (pd) begin
            byp  <= 1'b1;
            hold <= 1'b1;
            fast <= 1'b0;
        end else begin
            byp  <= count_next < BYP_END;
            hold <= count_next < HOLD_END;
            fast <= count_next >= HOLD_END && count_next < FAST_END;
        end

    // -----------------------------------------------------------------------
    // Successive approximation
    // -----------------------------------------------------------------------
    // Each step sets its trial bit, strobes the comparator in its second
    // cycle and reads the decision on the edge that ends its third cycle.
    // The read of one step and the trial of the next share that edge. A high
    // comp means the output is too positive, so it clears the trial bit.
    always_ff @(posedge gclk or posedge pd)
        if (pd) strobe <= 1'b0;
        else begin
            strobe <= 1'b0;
            for (int k = 0; k < BITS; k++)
                if (count_next == WIDTH'(SEARCH_BEGIN + k * STEP_CYCLES + 1))
                    strobe <= 1'b1;
        end

    always_ff @(posedge gclk or posedge pd)
        if (pd) dac <= DAC_RESET;
        else
            for (int k = 0; k < BITS; k++)
                if (count_next == WIDTH'(SEARCH_BEGIN + (k + 1) * STEP_CYCLES))
                    dac <= (comp ? dac & ~(DAC_RESET >> k) : dac) | (DAC_RESET >> (k + 1));

    // -----------------------------------------------------------------------
    // Half step and ready
    // -----------------------------------------------------------------------
    always_ff @(posedge gclk or posedge pd)
        if (pd) begin
            half <= 1'b0;
            rdy  <= 1'b0;
        end else begin
            half <= count_next >= ROUND_AT;
            rdy  <= count_next >= ROUND_AT;
        end

endmodule
