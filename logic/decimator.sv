// ============================================================================
// decimator.sv             sinc3 decimator by 128
// ============================================================================

`timescale 1ns / 1ps

module decimator (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        clear,
    input  logic        bitstream,
    output logic [21:0] word,
    output logic        valid
);

    localparam int WIDTH = 22;
    localparam int RATIO = 128;

    // integrators at the clock rate
    logic [WIDTH-1:0] integrator1;
    logic [WIDTH-1:0] integrator2;
    logic [WIDTH-1:0] integrator3;

    // combs at the word rate
    logic [WIDTH-1:0] comb1_delay;
    logic [WIDTH-1:0] comb2_delay;
    logic [WIDTH-1:0] comb3_delay;
    logic [WIDTH-1:0] comb1;
    logic [WIDTH-1:0] comb2;
    logic [WIDTH-1:0] comb3;

    // position in the word and words since the restart
    logic [$clog2(RATIO)-1:0] phase;
    logic [1:0]               blocks;
    logic                     strobe;
    logic                     settled;

    assign strobe  = phase == 0;
    assign settled = blocks == 3;

    assign comb1 = integrator3 - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    // integrators
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else if (clear) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + WIDTH'(bitstream);
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end

    // word phase
    // The first three blocks after a restart still hold the cleared state in
    // the combs, so no word is flagged until three blocks of bits are in.
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            phase  <= '0;
            blocks <= '0;
        end else if (clear) begin
            phase  <= '0;
            blocks <= '0;
        end else begin
            phase <= phase + 1'b1;
            if (phase == RATIO - 1 && !settled)
                blocks <= blocks + 1'b1;
        end

    // combs
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
        end else if (clear) begin
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
        end else if (strobe) begin
            comb1_delay <= integrator3;
            comb2_delay <= comb1;
            comb3_delay <= comb2;
        end

    // output word
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            word  <= '0;
            valid <= 1'b0;
        end else if (clear) begin
            word  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= strobe && settled;
            if (strobe && settled)
                word <= comb3;
        end

endmodule
