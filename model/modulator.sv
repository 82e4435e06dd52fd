// ============================================================================
// modulator.sv             real-number model of the modulator
// ============================================================================
// Differential quantities throughout, in volts and seconds. Each clock period
// is stepped at the falling CLK edge in STEPS equal steps, so the model runs
// at a fixed cost a clock and never waits on the simulator's time wheel.

`timescale 1ns / 1ps

module modulator_model #(
    // input
    parameter real    DC_FS        = 0.0,
    parameter real    TONE_FS      = 0.0,
    parameter real    TONE_HZ      = 5.0e3,
    parameter integer SEED         = 1,
    parameter real    OVERLOAD_FS  = 0.0,
    parameter integer OVERLOAD     = 0,

    // loop at the design values
    parameter real    CLOCK_HZ     = 5.12e6,
    parameter real    FULL_SCALE   = 0.5,
    parameter real    R1           = 75.0e3,
    parameter real    RDAC1        = 75.0e3,
    parameter real    C1           = 15.3e-12,
    parameter real    R2           = 150.0e3,
    parameter real    RDAC2        = 554.0e3,
    parameter real    RZ           = 38.7e3,
    parameter real    C2           = 3.83e-12,
    parameter real    K            = 1.0,

    // input pair, I = g v (1 + K2 v + K3 v^2)
    parameter real    K2           = 0.0,
    parameter real    K3           = -0.009,

    // DAC as the input sees it
    parameter real    DAC_GAIN     = 1.0,
    parameter real    DAC_OFFSET   = 0.0,
    parameter real    DAC1_RISE    = 0.0,
    parameter real    DAC1_FALL    = 0.0,
    parameter real    DAC2_RISE    = 0.0,
    parameter real    DAC2_FALL    = 0.0,

    // amplifiers
    parameter real    OTA1_GAIN_DB = 70.0,
    parameter real    OTA2_GAIN_DB = 70.0,
    parameter real    OTA1_UNITY   = 10.0e6,
    parameter real    OTA2_UNITY   = 10.0e6,
    parameter real    INT1_CLIP_P  = 0.8,
    parameter real    INT1_CLIP_N  = -0.8,
    parameter real    INT2_CLIP_P  = 0.8,
    parameter real    INT2_CLIP_N  = -0.8,

    // input-referred noise over 20 Hz to 20 kHz
    parameter real    NOISE_RMS    = 0.0,
    parameter real    NOISE_BAND   = 19.98e3,

    parameter integer STEPS        = 64
) (
    input  logic clk,
    input  logic hold,
    output logic bs
);

    localparam real PI     = 3.14159265358979;
    localparam real PERIOD = 1.0 / CLOCK_HZ;
    localparam real DT     = PERIOD / STEPS;

    // every resistor is a triode device on VG, so K scales each conductance
    localparam real RATE1   = K / (R1 * C1);
    localparam real RATE2   = K / (R2 * C2);
    localparam real RATED2  = K / (RDAC2 * C2);
    localparam real ZERO_TC = RZ * C2 / K;
    localparam real LEAK1   = (1.0 + R1 / RDAC1) / (10.0 ** (OTA1_GAIN_DB / 20.0));
    localparam real LEAK2   = (1.0 + R2 / RDAC2) / (10.0 ** (OTA2_GAIN_DB / 20.0));
    localparam real LAG1    = 1.0 - $exp(-2.0 * PI * OTA1_UNITY * DT);
    localparam real LAG2    = 1.0 - $exp(-2.0 * PI * OTA2_UNITY * DT);

    // white noise of the same power in the band, one sample a clock
    localparam real NOISE_SIGMA = NOISE_RMS * $sqrt(CLOCK_HZ / (2.0 * NOISE_BAND));

    // state
    real    state1, state2, output1, output2;
    real    cap2;
    integer clocks;
    logic   decision, applied;
    logic   [31:0] random_state;

    // xorshift32 with Box-Muller, seeded, so every run repeats exactly
    function automatic real uniform();
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        return (real'(random_state) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    function automatic real clip(input real value, input real low, input real high);
        return value > high ? high : (value < low ? low : value);
    endfunction

    function automatic real pair(input real volts);
        return volts * (1.0 + K2 * volts + K3 * volts * volts);
    endfunction

    // DAC level of one step, averaged over the step
    // The edge falls inside a step at its own delay, so the step takes the
    // old and new levels in proportion. A delay rounded to whole steps of
    // 3 ns turned a 2 ns difference between rise and fall into a 3 ns one.
    function automatic real level(input logic old_bit, input logic new_bit, input real since,
                                  input real rise, input real fall);
        real share;
        if (old_bit == new_bit)
            return new_bit ? 1.0 : -1.0;
        share = clip((since + DT - (new_bit ? rise : fall)) / DT, 0.0, 1.0);
        return (new_bit ? 1.0 : -1.0) * (2.0 * share - 1.0);
    endfunction

    initial begin
        state1       = 0.0;
        state2       = 0.0;
        output1      = 0.0;
        output2      = 0.0;
        cap2         = 0.0;
        clocks       = 0;
        decision     = 1'b0;
        applied      = 1'b0;
        bs           = 1'b0;
        random_state = 32'h9e3779b9 ^ SEED;
        if (random_state == 0)
            random_state = 32'h1;
    end

    // one period from this falling edge to the next
    always @(negedge clk) begin : period
        integer step;
        real    time_now, since, input_volts, noise, dac1, dac2, current2, reference;
        logic   previous;

        previous = applied;
        applied  = decision;
        bs      <= decision;
        noise    = NOISE_SIGMA * gaussian();
        reference = DAC_GAIN * FULL_SCALE;

        for (step = 0; step < STEPS; step = step + 1) begin
            since       = step * DT;
            time_now    = clocks * PERIOD + since;
            if (clocks < OVERLOAD)
                input_volts = FULL_SCALE * OVERLOAD_FS + noise;
            else
                input_volts = FULL_SCALE * (DC_FS + TONE_FS * $sin(2.0 * PI * TONE_HZ * time_now)) + noise;

            // HOLD opens every DAC switch
            if (hold) begin
                dac1 = 0.0;
                dac2 = 0.0;
            end else begin
                dac1 = level(previous, applied, since, DAC1_RISE, DAC1_FALL);
                dac2 = level(previous, applied, since, DAC2_RISE, DAC2_FALL);
            end

            // first integrator
            state1 = state1 + DT * RATE1 * (pair(input_volts) - reference * dac1 + DAC_OFFSET
                                            - LEAK1 * state1);
            state1 = clip(state1, INT1_CLIP_N, INT1_CLIP_P);
            output1 = output1 + LAG1 * (state1 - output1);

            // second integrator, Rz in series with C2
            current2 = RATE2 * output1 - RATED2 * FULL_SCALE * DAC_GAIN * dac2 - LEAK2 * RATE2 * cap2;
            cap2     = clip(cap2 + DT * current2, INT2_CLIP_N, INT2_CLIP_P);
            state2   = clip(cap2 + ZERO_TC * current2, INT2_CLIP_N, INT2_CLIP_P);
            output2  = output2 + LAG2 * (state2 - output2);

            // StrongArm at the rising edge, half a period after this one
            if (step == STEPS / 2 - 1)
                decision = output2 > 0.0;
        end
        clocks = clocks + 1;
    end

endmodule
