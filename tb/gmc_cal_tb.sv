// Self-checking Icarus bench of the calibration sequencer
`timescale 1ns/1ps
module gmc_cal_tb;
    localparam int BASE = 16;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp_out = 1'b0;
    logic [5:0] code;
    logic       half, rep_rst, step, pol, cmp_clk, done, cal_err;

    int failures = 0;
    int checks = 0;

    gmc_cal #(.BASE(BASE)) dut (.*);

    // Mean on its own
    logic [5:0] mean_up, mean_down;
    logic [6:0] mean_frozen;
    gmc_cal_mean #(.BASE(BASE)) mean_only (
        .code_up(mean_up), .code_down(mean_down), .frozen(mean_frozen));

    always #50 clk = ~clk;

    function automatic int reference_frozen(input int up, input int down);
        return gmc_cal_reference::frozen(BASE, up, down);
    endfunction

    task automatic expect_equal(input string what, input int got, input int want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %s: got %0d, want %0d", what, got, want);
        end
    endtask

    // Behavioural replica and comparator: a ramp above the threshold means gm is high
    real crossing_up, crossing_down;
    always @(posedge cmp_clk) begin
        #5;
        if (pol) cmp_out <= (real'(code) > crossing_up);
        else     cmp_out <= !(real'(code) > crossing_down);
    end

    // Expected successive-approximation sequence: trials 0 to 5 give the trial codes, 6 the result
    function automatic int sar_code(input real crossing, input int trial);
        int value, candidate;
        value = 0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            candidate = value | (1 << bit_index);
            if (5 - bit_index == trial) return candidate;
            if (!(real'(candidate) > crossing)) value = candidate;
        end
        return value;
    endfunction

    task automatic run_calibration(input real up, input real down);
        int result_up, result_down, want;
        int cycles, high_run;
        crossing_up = up;
        crossing_down = down;
        result_up = sar_code(up, 6);
        result_down = sar_code(down, 6);

        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #20 rst_n = 1'b1;

        // Bias wait
        for (cycles = 0; cycles < 16; cycles++) begin
            @(posedge clk); #1;
            expect_equal($sformatf("rep_rst in bias wait, cycle %0d", cycles), rep_rst, 1);
            expect_equal("step in bias wait", step, 0);
            expect_equal("done in bias wait", done, 0);
        end

        // Twelve trials: code in cycle 0, step in cycles 1 to 8, hold in cycle 9
        for (int trial = 0; trial < 12; trial++) begin
            int want_code;
            want_code = (trial < 6) ? sar_code(up, trial) : sar_code(down, trial - 6);
            expect_equal($sformatf("trial %0d code", trial), code, want_code);
            expect_equal($sformatf("trial %0d pol", trial), pol, trial < 6);
            expect_equal($sformatf("trial %0d rep_rst in cycle 0", trial), rep_rst, 1);
            expect_equal($sformatf("trial %0d step in cycle 0", trial), step, 0);
            high_run = 0;
            for (cycles = 1; cycles < 10; cycles++) begin
                @(posedge clk); #1;
                expect_equal($sformatf("trial %0d rep_rst, cycle %0d", trial, cycles), rep_rst, 0);
                if (step) high_run++;
                expect_equal($sformatf("trial %0d step, cycle %0d", trial, cycles), step, cycles <= 8);
                expect_equal($sformatf("trial %0d code steady", trial), code, want_code);
                expect_equal($sformatf("trial %0d strobe low in first half", trial), cmp_clk, 0);
            end
            expect_equal($sformatf("trial %0d step length", trial), high_run, 8);
            #50;
            expect_equal($sformatf("trial %0d strobe in cycle 9", trial), cmp_clk, 1);
            @(posedge clk); #1;
        end

        // Mean and freeze
        expect_equal("done before freeze", done, 0);
        @(posedge clk); #1;
        want = reference_frozen(result_up, result_down);
        expect_equal($sformatf("done at cycle 137 (%.2f, %.2f)", up, down), done, 1);
        expect_equal($sformatf("frozen code (%.2f, %.2f)", up, down), code, want >> 1);
        expect_equal($sformatf("frozen half (%.2f, %.2f)", up, down), half, want & 1);
        expect_equal($sformatf("cal_err (%.2f, %.2f)", up, down), cal_err,
                     (result_up == 0 || result_up == 63 || result_down == 0 || result_down == 63));

        // Held until the next reset
        repeat (30) begin
            @(posedge clk); #1;
            expect_equal("code held", code, want >> 1);
            expect_equal("half held", half, want & 1);
            expect_equal("rep_rst held", rep_rst, 1);
            expect_equal("step held", step, 0);
            expect_equal("strobe held", cmp_clk, 0);
        end
    endtask

    initial begin
        // Every pair of search codes, both orders
        for (int up = 0; up < 64; up++) begin
            for (int down = 0; down < 64; down++) begin
                mean_up = up;
                mean_down = down;
                #1;
                expect_equal($sformatf("mean (%0d, %0d)", up, down), mean_frozen, reference_frozen(up, down));
            end
        end

        // Whole sequences: crossings near integer edges, large offsets, both rails
        run_calibration(22.05, 22.95);
        run_calibration(22.95, 22.05);
        run_calibration(10.50, 40.20);
        run_calibration(40.20, 10.50);
        run_calibration(0.40, 30.00);
        run_calibration(30.00, 63.50);
        run_calibration(31.00, 32.00);
        run_calibration(-3.00, 70.00);

        // Reset in the middle of a search
        crossing_up = 20.0;
        crossing_down = 25.0;
        rst_n = 1'b1;
        repeat (40) @(posedge clk);
        #3 rst_n = 1'b0;
        #1;
        expect_equal("reset code", code, 32);
        expect_equal("reset rep_rst", rep_rst, 1);
        expect_equal("reset step", step, 0);
        expect_equal("reset strobe", cmp_clk, 0);
        expect_equal("reset done", done, 0);
        expect_equal("reset pol", pol, 1);

        $display("%0d passed, %0d failed", checks - failures, failures);
        if (failures > 0) $fatal(1, "gmc_cal_tb failed");
        $finish;
    end
endmodule
