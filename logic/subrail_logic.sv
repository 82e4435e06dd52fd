// ============================================================================
// subrail_logic.sv         modulator logic: synchronisers and decimator
// ============================================================================

`timescale 1ns / 1ps

module subrail_logic (
    input  logic        CLK,
    input  logic        RESET_N,
    input  logic        HOLD,
    input  logic        BS,
    output logic [21:0] DOUT,
    output logic        DVALID
);

    logic reset_sync_n;
    logic hold_sync;

    // reset asserted at once, released on the clock
    synchroniser #(.RESET_VALUE(1'b0)) reset_synchroniser (
        .clock   (CLK),
        .reset_n (RESET_N),
        .d       (1'b1),
        .q       (reset_sync_n)
    );

    // HOLD comes out of reset high, so the decimator starts only once HOLD
    // has been seen low through both flops.
    synchroniser #(.RESET_VALUE(1'b1)) hold_synchroniser (
        .clock   (CLK),
        .reset_n (reset_sync_n),
        .d       (HOLD),
        .q       (hold_sync)
    );

    decimator decimator (
        .clock     (CLK),
        .reset_n   (reset_sync_n),
        .clear     (hold_sync),
        .bitstream (BS),
        .word      (DOUT),
        .valid     (DVALID)
    );

endmodule
