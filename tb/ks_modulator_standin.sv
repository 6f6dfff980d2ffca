`timescale 1ns / 1ps

// Stand-in for ks_modulator_model with the same ports: the ideal multirate loop of
// klover/loop.py with the model's PD synchroniser and wake count, and no circuit effects.
module ks_modulator_model #(
    parameter real A1 = 0.4,
    parameter real A2 = 0.5,
    parameter real B2 = 0.25,
    parameter real FULL_SCALE = 0.6,
    parameter int WAKE_CYCLES = 16,
    parameter real OUTPUT_DELAY = 50.0
) (
    input  logic CLK,
    input  logic PD,
    input  real  VIN,
    output logic BIT,
    output logic CYCLE_A,
    output real  V1,
    output real  V2
);

    real u1, u2, bit_a;
    logic [1:0] release_sync;
    int wake_count;
    logic in_a;

    assign V1 = u1 * FULL_SCALE;
    assign V2 = u2 * FULL_SCALE;

    always @(posedge PD) begin
        release_sync = '0;
        wake_count = 0;
        u1 = 0.0;
        u2 = 0.0;
        in_a = 1'b1;
        BIT <= 1'b0;
        CYCLE_A <= 1'b1;
    end

    initial begin
        u1 = 0.0;
        u2 = 0.0;
        in_a = 1'b1;
        release_sync = '0;
        wake_count = 0;
        BIT = 1'b0;
        CYCLE_A = 1'b1;
    end

    always @(posedge CLK) begin
        if (PD) begin
            release_sync = '0;
        end else if (release_sync != 2'b11) begin
            release_sync = {release_sync[0], 1'b1};
        end else if (wake_count < WAKE_CYCLES) begin
            wake_count = wake_count + 1;
        end else begin
            step();
        end
    end

    task automatic step();
        real y;
        y = u2 >= 0.0 ? 1.0 : -1.0;
        u2 = u2 + A2 * u1 - B2 * y;

        // integrator 1 takes the input and the pair mean at the end of cycle B
        if (in_a) begin
            bit_a = y;
        end else begin
            u1 = u1 + A1 * (VIN / FULL_SCALE - 0.5 * (bit_a + y));
        end

        BIT <= #(OUTPUT_DELAY) y > 0.0;
        CYCLE_A <= #(OUTPUT_DELAY) in_a;
        in_a = !in_a;
    endtask

endmodule
