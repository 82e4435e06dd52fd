// ============================================================================
// logic_reset.sv           reset test from unknown inputs and state
// ============================================================================

`timescale 1ns / 1fs

module logic_reset;

    // 5.12 MHz
    localparam real HALF_PERIOD = 97.65625;

    // Every input starts unknown, and Icarus starts every flop unknown.
    logic        clk     = 1'bx;
    logic        reset_n = 1'bx;
    logic        pd      = 1'bx;
    logic        hold    = 1'bx;
    logic        bs      = 1'bx;
    logic        running = 1'b0;
    logic [21:0] dout;
    logic        dvalid;

    int unknown_outputs = 0;
    int checks          = 0;
    int words           = 0;
    int seed            = 7;

    subrail_logic dut (
        .CLK     (clk),
        .RESET_N (reset_n),
        .PD      (pd),
        .HOLD    (hold),
        .BS      (bs),
        .DOUT    (dout),
        .DVALID  (dvalid)
    );

    always begin
        wait (running);
        #(HALF_PERIOD) clk = 1'b1;
        #(HALF_PERIOD) clk = 1'b0;
    end

    task automatic check(input string when);
        int count;
        count = 0;
        foreach (dout[bit_index])
            count += $isunknown(dout[bit_index]);
        count += $isunknown(dvalid);
        if (count > 0)
            $display("%t: %0d unknown output bits %s, DVALID %b DOUT %b", $realtime, count, when, dvalid, dout);
        unknown_outputs += count;
        checks++;
    endtask

    task automatic check_clocks(input int count, input string when);
        repeat (count) begin
            @(negedge clk);
            check(when);
            words += dvalid === 1'b1;
        end
    endtask

    initial begin
        $timeformat(-6, 3, " us", 12);
        // clock unknown, then running, with every input still unknown
        #500;
        running = 1'b1;
        repeat (5) @(negedge clk);

        // PD alone, with RESET_N still unknown
        #40 pd = 1'b1;
        #1 check("just after PD rose");
        check_clocks(8, "in PD with RESET_N, HOLD and BS unknown");

        // assertion away from a clock edge, then PD released in reset
        #40 reset_n = 1'b0;
        #1 check("just after RESET_N fell");
        #30 pd = 1'b0;
        check_clocks(8, "in reset with HOLD and BS unknown");

        // release while HOLD is high, so BS means nothing
        #30 hold = 1'b1;
        #30 reset_n = 1'b1;
        check_clocks(20, "after release in HOLD with BS unknown");

        // loop closed on a known stream, through several words
        #30 hold = 1'b0;
        repeat (1000) begin
            @(negedge clk);
            bs = $random(seed);
            check("after release with HOLD low");
            words += dvalid === 1'b1;
        end

        $display("checks = %0d, words = %0d", checks, words);
        if (words == 0)
            $fatal(1, "no DVALID after the release");
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
