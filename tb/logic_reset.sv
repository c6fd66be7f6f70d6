// Reset test: unknown outputs of the calibration logic from reset onwards
`timescale 1ns/1ps
module logic_reset;
    logic       clk;
    logic       rst_n;
    logic       cmp_out;
    logic [5:0] code;
    logic       half, rep_rst, step, pol, cmp_clk, done, cal_err;

    int unknown = 0;
    int samples = 0;
    bit checking = 0;

    gmc_cal calibration (.*);

    // Every output bit, sampled on both clock edges once reset is asserted
    task automatic count_unknown(input string when);
        logic [12:0] outputs;
        outputs = {code, half, rep_rst, step, pol, cmp_clk, done, cal_err};
        samples++;
        for (int bit_index = 0; bit_index < 13; bit_index++)
            if ($isunknown(outputs[bit_index])) begin
                unknown++;
                if (unknown <= 10) $display("unknown output bit %0d %s at %0t", bit_index, when, $time);
            end
    endtask

    always @(clk) if (checking) count_unknown("on a clock edge");

    initial begin
        // Power-up: every input unknown, registers uninitialised
        clk = 1'bx;
        rst_n = 1'bx;
        cmp_out = 1'bx;
        #30;

        // Reset asserted with the clock still unknown, then the clock starts
        rst_n = 1'b0;
        #1;
        checking = 1;
        count_unknown("just after reset");
        clk = 1'b0;
        repeat (8) #50 clk = ~clk;

        // Released with the comparator unknown until the first strobe, then a seeded pattern
        rst_n = 1'b1;
        fork
            forever #50 clk = ~clk;
            begin
                int seed;
                seed = 7;
                @(posedge cmp_clk);
                forever begin
                    cmp_out = $random(seed);
                    @(posedge cmp_clk);
                end
            end
        join_none
        wait (done);
        repeat (50) @(posedge clk);

        // A second reset from the frozen state
        rst_n = 1'b0;
        #1 count_unknown("after a second reset");
        repeat (4) @(posedge clk);
        checking = 0;
        $display("logic_reset: %0d samples of 13 outputs", samples);
        $display("x_outputs = %0d", unknown);
        $finish;
    end
endmodule
