module gmc_cal #(
    parameter int WIDTH = 6
) (
    input  logic clk
);
endmodule
