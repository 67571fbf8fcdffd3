// ---------------------------------------------------------------------------
// kasgyr_ctrl.sv    wake-up sequencer and offset trim search
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module kasgyr_ctrl #(
    // Start lets the head's common mode settle at ss_cold before hold
    // opens, because a step still in progress there lands on x through Cc.
    // Fast settle is kept short because its null lies off the normal one,
    // and the normal phase gets the cycles to pull back the reset error.
    parameter int START_CYCLES  = 36,
    parameter int FAST_CYCLES   = 2,
    parameter int SETTLE_CYCLES = 73,
    parameter int STEP_CYCLES   = 3
) (
    input  logic       clk,
    input  logic       pd,
    input  logic       por_n,
    input  logic       comp,
    input  logic [3:0] imr,
    input  logic       gsel,
    output logic       hold,
    output logic       byp,
    output logic       fast,
    output logic       strobe,
    output logic [4:0] dac,
    output logic       half,
    output logic       rdy,
    output logic [3:0] imr_held,
    output logic       gsel_held,
    output logic       pd_analog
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

    logic             armed;
    logic             rst;
    logic [1:0]       sync;
    logic             run;
    logic             enable;
    logic             gclk;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    // -----------------------------------------------------------------------
    // Power-on reset
    // -----------------------------------------------------------------------
    // The power-on reset clears armed, and only a high pd sets it again, so
    // after a supply ramp with pd low the controller waits for a pd pulse
    // rather than waking on the release, which can come well below 1.62 V.
    // The latch is a kit cell because its reset must win over its gate
    // without a race when por_n rises with pd low.
    sky130_fd_sc_hd__dlrtp_1 arm_latch (
        .D       (1'b1),
        .GATE    (pd),
        .RESET_B (por_n),
        .Q       (armed)
    );

    assign rst = pd | ~por_n | ~armed;

    // The analog blocks power down with the controller's reset, so after a
    // power-on reset the head stays unbiased until pd is pulsed.
    assign pd_analog = rst;

    // -----------------------------------------------------------------------
    // Release synchroniser on the free clock
    // -----------------------------------------------------------------------
    always_ff @(posedge clk or posedge rst)
        if (rst) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};

    assign run = sync[1];

    // -----------------------------------------------------------------------
    // Clock gate
    // -----------------------------------------------------------------------
    // The gated registers leave reset while their clock is still stopped, so
    // the asynchronous release of rst needs no recovery margin on them.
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

    always_ff @(posedge gclk or posedge rst)
        if (rst) count <= '0;
        else    count <= count_next;

    // -----------------------------------------------------------------------
    // Settling phases
    // -----------------------------------------------------------------------
    always_ff @(posedge gclk or posedge rst)
        if (rst) begin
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
    always_ff @(posedge gclk or posedge rst)
        if (rst) strobe <= 1'b0;
        else begin
            strobe <= 1'b0;
            for (int k = 0; k < BITS; k++)
                if (count_next == WIDTH'(SEARCH_BEGIN + k * STEP_CYCLES + 1))
                    strobe <= 1'b1;
        end

    always_ff @(posedge gclk or posedge rst)
        if (rst) dac <= DAC_RESET;
        else
            for (int k = 0; k < BITS; k++)
                if (count_next == WIDTH'(SEARCH_BEGIN + (k + 1) * STEP_CYCLES))
                    dac <= (comp ? dac & ~(DAC_RESET >> k) : dac) | (DAC_RESET >> (k + 1));

    // -----------------------------------------------------------------------
    // Half step and ready
    // -----------------------------------------------------------------------
    always_ff @(posedge gclk or posedge rst)
        if (rst) begin
            half <= 1'b0;
            rdy  <= 1'b0;
        end else begin
            half <= count_next >= ROUND_AT;
            rdy  <= count_next >= ROUND_AT;
        end

    // -----------------------------------------------------------------------
    // Held settings
    // -----------------------------------------------------------------------
    // Transparent while pd is high, so a pin change while the macro reads
    // waits for the next wake-up and its trim. The power-on reset clears
    // them (code 0, normal gain) until pd rises again. They are kit latches,
    // like the arm latch, so that the reset wins over the gate when por_n
    // rises with pd low. Further settings join the vector.
    localparam int SETTINGS = 5;

    logic [SETTINGS-1:0] pins;
    logic [SETTINGS-1:0] held;

    assign pins = {gsel, imr};

    for (genvar i = 0; i < SETTINGS; i++) begin : setting
        sky130_fd_sc_hd__dlrtp_1 held_latch (
            .D       (pins[i]),
            .GATE    (pd),
            .RESET_B (por_n),
            .Q       (held[i])
        );
    end

    assign imr_held  = held[3:0];
    assign gsel_held = held[4];

endmodule
