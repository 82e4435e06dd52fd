// ============================================================================
// synchroniser.sv          two-flop synchroniser with asynchronous reset
// ============================================================================

`timescale 1ns / 1ps

module synchroniser #(
    parameter logic RESET_VALUE = 1'b0
) (
    input  logic clock,
    input  logic reset_n,
    input  logic d,
    output logic q
);

    logic meta;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            meta <= RESET_VALUE;
            q    <= RESET_VALUE;
        end else begin
            meta <= d;
            q    <= meta;
        end

endmodule
