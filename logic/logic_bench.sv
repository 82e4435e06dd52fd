// ============================================================================
// logic_bench.sv           self-checking decimator bench on the model
// ============================================================================

`timescale 1ns / 1fs

module logic_bench;

    // 5.12 MHz
    localparam real HALF_PERIOD = 97.65625;

    localparam int RATIO   = 128;
    localparam int TAPS    = 3 * (RATIO - 1) + 1;
    // the word flagged at bit 384 + 128 p holds bits 128 p to 128 p + 381
    localparam int SPAN    = 3 * RATIO;
    localparam int HISTORY = 1024;

    // A bit is taken at a rising edge once RESET_N has been high and PD low
    // at the four edges before it and HOLD was low at the second edge before
    // it.
    localparam int RESET_EDGES = 4;
    localparam int HOLD_EDGES  = 2;

    typedef enum {ONES, ZEROS, ALTERNATE, MODEL} source_t;

    logic        clk       = 1'b0;
    logic        reset_n   = 1'b0;
    logic        pd        = 1'b0;
    logic        hold      = 1'b0;
    logic        alternate = 1'b0;
    source_t     source    = ONES;
    logic        bs;
    logic        model_bs;
    logic [21:0] dout;
    logic        dvalid;

    always #(HALF_PERIOD) clk = ~clk;

    // ------------------------------------------------------------------------
    // Streams and design
    // ------------------------------------------------------------------------

    // -6 dBFS tone at 5 kHz
    modulator_model #(
        .DC_FS   (0.0),
        .TONE_FS (0.5),
        .TONE_HZ (5.0e3),
        .SEED    (1)
    ) model (
        .clk  (clk),
        .hold (hold),
        .bs   (model_bs)
    );

    always @(negedge clk)
        alternate <= ~alternate;

    always_comb
        case (source)
            ONES:      bs = 1'b1;
            ZEROS:     bs = 1'b0;
            ALTERNATE: bs = alternate;
            default:   bs = model_bs;
        endcase

    subrail_logic dut (
        .CLK     (clk),
        .RESET_N (reset_n),
        .PD      (pd),
        .HOLD    (hold),
        .BS      (bs),
        .DOUT    (dout),
        .DVALID  (dvalid)
    );

    // ------------------------------------------------------------------------
    // Reference: direct weighted sum of the bits since the restart
    // ------------------------------------------------------------------------

    int unsigned weight [TAPS];
    logic        bits   [HISTORY];
    int          taken       = 0;
    int          released    = 0;
    logic [HOLD_EDGES-1:0] hold_seen = '0;
    logic        expect_word = 1'b0;
    int unsigned expected    = 0;

    // coefficients of (1 + z^-1 + ... + z^-127)^3
    task automatic make_weights();
        int unsigned pair [2 * RATIO - 1];
        int unsigned total, even;
        for (int a = 0; a < RATIO; a++)
            for (int b = 0; b < RATIO; b++)
                pair[a + b]++;
        for (int k = 0; k < 2 * RATIO - 1; k++)
            for (int c = 0; c < RATIO; c++)
                weight[k + c] += pair[k];

        // all ones give 2^21, alternate bits 2^20
        total = 0;
        even  = 0;
        for (int k = 0; k < TAPS; k++) begin
            total += weight[k];
            if (k % 2 == 0)
                even += weight[k];
        end
        if (total != 1 << 21 || even != 1 << 20)
            $fatal(1, "weights sum to %0d (%0d on even taps)", total, even);
    endtask

    function automatic int unsigned reference(input int first);
        int unsigned sum = 0;
        for (int j = 0; j < TAPS; j++)
            if (bits[(first + j) % HISTORY])
                sum += weight[j];
        return sum;
    endfunction

    always @(posedge clk) begin
        if (released >= RESET_EDGES && !hold_seen[HOLD_EDGES-1]) begin
            bits[taken % HISTORY] = bs;
            expect_word = taken >= SPAN && (taken - SPAN) % RATIO == 0;
            if (expect_word)
                expected = reference(taken - SPAN);
            taken++;
        end else begin
            taken       = 0;
            expect_word = 1'b0;
        end
        hold_seen = {hold_seen[HOLD_EDGES-2:0], hold};
        if (reset_n === 1'b1 && pd === 1'b0 && released < RESET_EDGES)
            released++;
    end

    // reset and PD act at once
    always @(negedge reset_n or posedge pd) begin
        released    = 0;
        taken       = 0;
        expect_word = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Comparison, half a clock after each rising edge
    // ------------------------------------------------------------------------

    int failures   = 0;
    int words      = 0;
    int mismatches = 0;
    int missing    = 0;
    int extra      = 0;
    int unknown    = 0;
    int pd_outputs = 0;
    int pd_edges   = 0;

    always @(negedge clk)
        if ($isunknown(dvalid) || $isunknown(dout)) begin
            unknown++;
            $display("%t: unknown output, DVALID %b DOUT %b", $realtime, dvalid, dout);
        end else if (dvalid && expect_word) begin
            words++;
            if (dout != expected) begin
                mismatches++;
                $display("%t: DOUT %0d, expected %0d", $realtime, dout, expected);
            end
        end else if (dvalid) begin
            extra++;
            $display("%t: DVALID without a word due", $realtime);
        end else if (expect_word) begin
            missing++;
            $display("%t: no DVALID for the word of %0d", $realtime, expected);
        end

    // in PD the outputs stay cleared and the decimator's clock stays still
    always @(negedge clk)
        if (pd === 1'b1 && (dout !== '0 || dvalid !== 1'b0)) begin
            pd_outputs++;
            $display("%t: in PD, DVALID %b DOUT %b", $realtime, dvalid, dout);
        end

    always @(posedge dut.gated_clock)
        if (pd === 1'b1) begin
            pd_edges++;
            $display("%t: decimator clock edge in PD", $realtime);
        end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic stream(input source_t next, input int count);
        @(negedge clk);
        source = next;
        clocks(count);
        $display("%t: %s done, %0d words so far", $realtime, next.name(), words);
    endtask

    initial begin
        $timeformat(-6, 3, " us", 12);
        make_weights();

        clocks(8);
        #20 reset_n = 1'b1;

        stream(ONES, 1500);
        stream(ZEROS, 1000);
        stream(ALTERNATE, 1000);
        stream(MODEL, 8192);

        // reset in the middle of a word, then a pulse between two edges
        clocks(61);
        #40 reset_n = 1'b0;
        clocks(3);
        #60 reset_n = 1'b1;
        clocks(1000);
        #30 reset_n = 1'b0;
        #20 reset_n = 1'b1;
        clocks(1500);

        // HOLD opens the loop in the middle of a word
        clocks(77);
        #30 hold = 1'b1;
        clocks(600);
        #50 hold = 1'b0;
        clocks(1500);

        // HOLD for a single clock
        #30 hold = 1'b1;
        clocks(1);
        #50 hold = 1'b0;
        clocks(1500);

        // PD in the middle of a word, then a pulse between two edges
        clocks(45);
        #25 pd = 1'b1;
        clocks(700);
        #35 pd = 1'b0;
        clocks(1500);
        #60 pd = 1'b1;
        #20 pd = 1'b0;
        clocks(1500);

        failures = mismatches + missing + extra + unknown + pd_outputs + pd_edges;
        $display("words = %0d, mismatches = %0d, missing = %0d, extra = %0d, unknown = %0d",
                 words, mismatches, missing, extra, unknown);
        $display("outputs set in PD = %0d, clock edges in PD = %0d", pd_outputs, pd_edges);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
