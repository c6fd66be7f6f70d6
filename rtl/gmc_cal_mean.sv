// Corrected mean of the two search codes, in half units
`timescale 1ns/1ps
module gmc_cal_mean #(
    parameter int BASE = 5
) (
    input  logic [5:0] code_up,
    input  logic [5:0] code_down,
    output logic [6:0] frozen
);
    // F = s + 1 - round(4k d^2 / (2B + s)) with k = (1 + n)/8 for gm rising as I^n. The
    // transconductor's n of 0.57 gives k = 25/128, so 4k = 25/32, and round(25 d^2 / (32 D))
    // is taken as (25 d^2 + 16 D) / (32 D) to keep it in integers.
    logic [6:0]  sum;
    logic [5:0]  spread;
    logic [11:0] spread_sq;
    logic [7:0]  base_sum;
    logic [16:0] numerator;
    logic [12:0] denominator;
    logic [6:0]  correction;

    always_comb begin
        sum         = code_up + code_down;
        spread      = (code_up > code_down) ? code_up - code_down : code_down - code_up;
        spread_sq   = spread * spread;
        base_sum    = 8'(2 * BASE) + sum;
        numerator   = 17'(25) * spread_sq + 17'(16) * base_sum;
        denominator = 13'(32) * base_sum;
        correction  = 7'(numerator / denominator);
        frozen      = sum + 7'd1 - correction;
    end
endmodule
