// ============================================================================
// model_run.sv             model run writing its bitstream to a file
// ============================================================================

`timescale 1ns / 1ps

module model_run #(
    parameter real    DC_FS        = 0.0,
    parameter real    TONE_FS      = 0.0,
    parameter real    TONE_HZ      = 5.0e3,
    parameter integer SEED         = 1,
    parameter real    OVERLOAD_FS  = 0.0,
    parameter integer OVERLOAD     = 0,
    parameter integer CLOCKS       = 1024,
    parameter real    R1           = 75.0e3,
    parameter real    RDAC1        = 75.0e3,
    parameter real    C1           = 15.3e-12,
    parameter real    R2           = 150.0e3,
    parameter real    RDAC2        = 554.0e3,
    parameter real    RZ           = 38.7e3,
    parameter real    C2           = 3.83e-12,
    parameter real    K            = 1.0,
    parameter real    K2           = 0.0,
    parameter real    K3           = -0.009,
    parameter real    DAC_GAIN     = 1.0,
    parameter real    DAC_OFFSET   = 0.0,
    parameter real    DAC1_RISE    = 0.0,
    parameter real    DAC1_FALL    = 0.0,
    parameter real    DAC2_RISE    = 0.0,
    parameter real    DAC2_FALL    = 0.0,
    parameter real    OTA1_GAIN_DB = 70.0,
    parameter real    OTA2_GAIN_DB = 70.0,
    parameter real    OTA1_UNITY   = 10.0e6,
    parameter real    OTA2_UNITY   = 10.0e6,
    parameter real    INT1_CLIP_P  = 0.8,
    parameter real    INT1_CLIP_N  = -0.8,
    parameter real    INT2_CLIP_P  = 0.8,
    parameter real    INT2_CLIP_N  = -0.8,
    parameter real    NOISE_RMS    = 0.0
);

    // 5.12 MHz, 195.3125 ns
    localparam real HALF = 97.65625;

    logic clk = 1'b1;
    logic hold = 1'b0;
    logic bs;
    integer file, count;

    modulator_model #(
        .DC_FS(DC_FS), .TONE_FS(TONE_FS), .TONE_HZ(TONE_HZ), .SEED(SEED), .OVERLOAD_FS(OVERLOAD_FS), .OVERLOAD(OVERLOAD),
        .R1(R1), .RDAC1(RDAC1), .C1(C1), .R2(R2), .RDAC2(RDAC2), .RZ(RZ), .C2(C2), .K(K),
        .K2(K2), .K3(K3), .DAC_GAIN(DAC_GAIN), .DAC_OFFSET(DAC_OFFSET),
        .DAC1_RISE(DAC1_RISE), .DAC1_FALL(DAC1_FALL), .DAC2_RISE(DAC2_RISE), .DAC2_FALL(DAC2_FALL),
        .OTA1_GAIN_DB(OTA1_GAIN_DB), .OTA2_GAIN_DB(OTA2_GAIN_DB),
        .OTA1_UNITY(OTA1_UNITY), .OTA2_UNITY(OTA2_UNITY),
        .INT1_CLIP_P(INT1_CLIP_P), .INT1_CLIP_N(INT1_CLIP_N),
        .INT2_CLIP_P(INT2_CLIP_P), .INT2_CLIP_N(INT2_CLIP_N),
        .NOISE_RMS(NOISE_RMS)
    ) model (
        .clk(clk), .hold(hold), .bs(bs)
    );

    always #(HALF) clk = ~clk;

    // BS and both integrator outputs at each rising edge, as the logic takes BS. The clock starts
    // high, as if it had risen at zero, so that bit k is taken at k periods,
    // as in the transistor runs.
    initial begin
        file = $fopen("bits.txt", "w");
        #1;
        for (count = 0; count < CLOCKS; count = count + 1) begin
            $fwrite(file, "%0d %.6e %.6e\n", bs, model.output1, model.output2);
            @(posedge clk);
        end
        $fclose(file);
        $display("clocks = %0d", CLOCKS);
        $finish;
    end

endmodule
