// ============================================================================
// subrail_logic.sv         modulator logic: synchronisers and decimator
// ============================================================================

`timescale 1ns / 1ps

module subrail_logic (
    input  logic        CLK,
    input  logic        RESET_N,
    input  logic        PD,
    input  logic        HOLD,
    input  logic        BS,
    output logic [21:0] DOUT,
    output logic        DVALID
);

    logic reset_sync_n;
    logic hold_sync;
    logic gated_clock;

    // reset asserted at once by RESET_N or PD, released on the free clock
    synchroniser #(.RESET_VALUE(1'b0)) reset_synchroniser (
        .clock   (CLK),
        .reset_n (RESET_N && !PD),
        .d       (1'b1),
        .q       (reset_sync_n)
    );

    // The kit's latch-based gate opens on the released reset. Its latch
    // follows GATE only while CLK is low, so the first gated edge is the one
    // after the release and the gate never cuts a clock pulse short.
    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clock),
        .CLK  (CLK),
        .GATE (reset_sync_n)
    );

    // HOLD comes out of reset high, so the decimator starts only once HOLD
    // has been seen low through both flops.
    synchroniser #(.RESET_VALUE(1'b1)) hold_synchroniser (
        .clock   (gated_clock),
        .reset_n (reset_sync_n),
        .d       (HOLD),
        .q       (hold_sync)
    );

    decimator decimator (
        .clock     (gated_clock),
        .reset_n   (reset_sync_n),
        .clear     (hold_sync),
        .bitstream (BS),
        .word      (DOUT),
        .valid     (DVALID)
    );

endmodule
