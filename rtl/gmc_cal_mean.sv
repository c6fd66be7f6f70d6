// Corrected mean of the two search codes, in half units
`timescale 1ns/1ps
module gmc_cal_mean #(
    parameter int BASE = 16
) (
    input  logic [5:0] code_up,
    input  logic [5:0] code_down,
    output logic [6:0] frozen
);
    // F = s + 1 - round(4k d^2 / (2B + s)) with k = (1 + n)/8 for gm rising as I^n. The
    // transconductor's n of about 0.74 near the calibrated current gives k = 7/32, so 4k = 7/8,
    // and round(7 d^2 / (8 D)) is taken as (14 d^2 + 8 D) / (16 D) to keep it in integers.
    logic [6:0]  sum;
    logic [5:0]  spread;
    logic [11:0] spread_sq;
    logic [7:0]  base_sum;
    logic [16:0] numerator;
    logic [11:0] denominator;
    logic [6:0]  correction;

    always_comb begin
        sum         = code_up + code_down;
        spread      = (code_up > code_down) ? code_up - code_down : code_down - code_up;
        spread_sq   = spread * spread;
        base_sum    = 8'(2 * BASE) + sum;
        numerator   = 17'(14) * spread_sq + 17'(8) * base_sum;
        denominator = 12'(16) * base_sum;
        correction  = 7'(numerator / denominator);
        frozen      = sum + 7'd1 - correction;
    end
endmodule
