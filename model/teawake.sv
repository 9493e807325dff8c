`timescale 1ns / 1ps

// teawake real-number model. One decision per latch clock period, in the
// terms of the transistor chain:
//
//   detector   d(A)  = vdm - vdr, interpolated in A squared from the
//                      detector bench's staircase, d(0) the replica offset,
//                      moved by the change of that offset at the code thr
//   amplifier  y[k]  = y[k-1] + (1 - exp(-T / tau)) (d(A) + e[phase] - y[k-1]),
//                      tau = 1 / (2 pi f_bw), e the mid-phase residual offset
//   noise      n[k]  = rho n[k-1] + sqrt(1 - rho^2) sigma w[k], rho = exp(-T / tau),
//                      sigma from .noise at the latch inputs over gain
//   latch      dec   = gain (y[k] + n[k]) > v_latch, the latch's trip point
//   qualifier  rtl/qualifier.sv itself, on the falling edge of clk
//
// Every parameter comes from the block benches of the same corner through the
// generated file model_parameters.svh.
module teawake_model #(
    parameter int SEED = 1
) (
    input  logic clk,
    input  logic pd,
    input  logic [1:0] thr,
    output logic dec,
    output logic wake
);

    // field and noise scale, set by the bench
    real amplitude_mv = 0.0;
    real noise_scale  = 1.0;

    // detector law at the present amplitude, mV
    // room for the staircase and its no-carrier point
    real law_square [0:31];
    real law_difference [0:31];
    real law_rise [0:31];

    // LAW_POINTS, the other parameters and load_law, which fills the three tables
    `include "model_parameters.svh"

    function automatic real interpolate(input real square, input int which);
        int k;
        real share;
        k = 0;
        while (k < LAW_POINTS - 2 && square > law_square[k + 1])
            k = k + 1;
        share = (square - law_square[k]) / (law_square[k + 1] - law_square[k]);
        if (which == 0)
            interpolate = law_difference[k] + share * (law_difference[k + 1] - law_difference[k]);
        else
            interpolate = law_rise[k] + share * (law_rise[k + 1] - law_rise[k]);
    endfunction

    // change of the replica offset from code 01's
    function automatic real shift_mv(input logic [1:0] code);
        case (code)
            2'b00:   shift_mv = SHIFT_00_MV;
            2'b10:   shift_mv = SHIFT_10_MV;
            2'b11:   shift_mv = SHIFT_11_MV;
            default: shift_mv = 0.0;
        endcase
    endfunction

    function automatic real difference_mv(input real amplitude);
        difference_mv = interpolate(amplitude * amplitude, 0) + shift_mv(thr);
    endfunction

    function automatic real rise_mv(input real amplitude);
        rise_mv = interpolate(amplitude * amplitude, 1);
    endfunction

    // amplifier and noise state, volts referred to the amplifier input
    real follow = 0.0;
    real noise  = 0.0;
    real input_v;
    real latch_v;
    real vdm_rise_mv;
    int  phase = 0;
    int  seed  = SEED;
    real alpha;
    real rho;

    initial begin
        load_law();
        rho   = $exp(-PERIOD_S * 2.0 * 3.141592653589793 * BANDWIDTH_HZ);
        alpha = 1.0 - rho;
        dec   = 1'b0;
    end

    // latch evaluates on the rising edge, the qualifier registers on the falling one
    always @(posedge clk) begin
        if (pd) begin
            follow = 0.0;
            noise  = 0.0;
            phase  = 0;
            dec    = 1'b0;
        end else begin
            input_v     = 1e-3 * difference_mv(amplitude_mv) + (phase == 0 ? SAMPLED_C1_V : SAMPLED_C2_V);
            follow      = follow + alpha * (input_v - follow);
            noise       = rho * noise + $sqrt(1.0 - rho * rho) * noise_scale * NOISE_SIGMA_V * $dist_normal(seed, 0, 1000000) / 1.0e6;
            latch_v     = GAIN * (follow + noise);
            dec         = latch_v > LATCH_TRIP_V;
            vdm_rise_mv = rise_mv(amplitude_mv);
            phase       = 1 - phase;
        end
    end

    qualifier logic_block (
        .clk  (clk),
        .rst  (pd),
        .dec  (dec),
        .wake (wake)
    );

endmodule
