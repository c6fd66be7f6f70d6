module gmc_cal #(
    parameter int BASE = 17
) (
    input  logic clk
);
endmodule
