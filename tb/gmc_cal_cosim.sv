// Packed ports of gmc_cal for ngspice's d_cosim bridge
`timescale 1ns/1ps
module gmc_cal_cosim (
    input  logic [2:0]  pins_in,
    output logic [12:0] pins_out
);
    gmc_cal calibration (
        .clk    (pins_in[2]),
        .rst_n  (pins_in[1]),
        .cmp_out(pins_in[0]),
        .code   (pins_out[12:7]),
        .half   (pins_out[6]),
        .rep_rst(pins_out[5]),
        .step   (pins_out[4]),
        .pol    (pins_out[3]),
        .cmp_clk(pins_out[2]),
        .done   (pins_out[1]),
        .cal_err(pins_out[0])
    );
endmodule
