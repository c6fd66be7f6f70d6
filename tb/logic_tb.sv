// Self-checking bench of the calibration search around the real-number model
`timescale 1ns/1ps
module logic_tb;
    localparam int BASE = 16;
    localparam real EXPONENT = 0.74;
    localparam real CAPACITANCE = 4.7e-12;
    localparam real STEP = 0.025;
    localparam real HALF_SPAN = 0.1229;
    localparam real WINDOW = 800e-9;
    localparam real HOLD = 50e-9;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp_out;
    logic [5:0] code;
    logic       half, rep_rst, step, pol, cmp_clk, done, cal_err;

    int failures = 0;
    int checks = 0;

    gmc_cal #(.BASE(BASE)) calibration (.*);
    gmc_lpf_model model (.*);

    always #50 clk = ~clk;

    task automatic expect_equal(input string what, input int got, input int want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %s: got %0d, want %0d", what, got, want);
        end
    endtask

    // Tail current in units, and the replica's gm, which rises as I^EXPONENT
    function automatic real units(input real code_value);
        return BASE + code_value;
    endfunction

    // gm at which a ramp of step + offset crosses the span plus the trip point exactly
    function automatic real crossing_gm(input real ramp, input real drive);
        return CAPACITANCE * ramp / (WINDOW * drive);
    endfunction

    // Replica and comparator of a part whose offset-free crossing is at code_value. Droop is
    // negligible (gain of 10^6), so each search's crossing has a closed form. The offset also
    // drives the held node from the step's end to the strobe, half a clock later.
    real target_gm;
    task automatic emulate(input real crossing, input real offset, input real trip_hi, input real trip_lo);
        real gm;
        target_gm = crossing_gm(2.0 * HALF_SPAN, STEP);
        model.vcm = 0.875;
        model.step_level = STEP;
        model.threshold_half = HALF_SPAN;
        model.trip_hi = trip_hi;
        model.trip_lo = trip_lo;
        model.decision_ns = 10.0;
        model.start_lo = 0.0;
        model.start_hi = 0.0;
        for (int index = 0; index < 128; index++) begin
            gm = target_gm * $pow(units(index / 2.0) / units(crossing), EXPONENT);
            model.itail[index] = 1e-6 * units(index / 2.0);
            model.gm_rep[index] = gm;
            model.go_rep[index] = gm * 1e-6;
            model.c_rep[index] = CAPACITANCE;
            model.vos_rep[index] = offset;
            model.ramp_zero[index] = gm * offset;
            model.ramp_up[index] = gm * (STEP + offset);
            model.ramp_down[index] = gm * (STEP - offset);
        end
    endtask

    // Code at which one search's ramp reaches its threshold
    function automatic real search_crossing(input real crossing, input real ramp, input real drive);
        return units(crossing) * $pow(crossing_gm(ramp, drive) / target_gm, 1.0 / EXPONENT) - BASE;
    endfunction

    function automatic int reference_frozen(input int up, input int down);
        return gmc_cal_reference::frozen(BASE, up, down);
    endfunction

    task automatic reset_pulse;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #20 rst_n = 1'b1;
    endtask

    // One calibration against the emulated part; checks the frozen code, cal_err and the hold
    task automatic calibrate(input string name, input real crossing, input real offset,
                             input real trip_hi, input real trip_lo, input real tolerance);
        real up_crossing, down_crossing, frozen_current, target_current;
        int up, down, want;
        emulate(crossing, offset, trip_hi, trip_lo);
        up_crossing = search_crossing(crossing, 2.0 * HALF_SPAN + trip_hi, STEP + offset * (1.0 + HOLD / WINDOW));
        down_crossing = search_crossing(crossing, 2.0 * HALF_SPAN - trip_lo, STEP - offset * (1.0 + HOLD / WINDOW));
        up = gmc_cal_reference::floor_code(up_crossing);
        down = gmc_cal_reference::floor_code(down_crossing);
        want = reference_frozen(up, down);

        reset_pulse();
        fork
            wait (done);
            #20000 ;
        join_any
        disable fork;
        expect_equal({name, ": done within 20 us"}, done, 1);
        @(posedge clk); #1;
        expect_equal({name, ": frozen code"}, code, want >> 1);
        expect_equal({name, ": frozen half"}, half, want & 1);
        expect_equal({name, ": cal_err"}, cal_err, (up == 0 || up == 63 || down == 0 || down == 63));

        // The corrected mean against the offset-free crossing, in tail current
        if (tolerance > 0.0) begin
            frozen_current = units(code + 0.5 * half);
            target_current = units(crossing);
            checks++;
            if ($abs(frozen_current / target_current - 1.0) > tolerance) begin
                failures++;
                $display("FAIL %s: frozen current %.4f units against %.4f", name, frozen_current, target_current);
            end
        end

        // Held until the next reset, whatever the comparator does
        repeat (40) begin
            @(posedge clk); #1;
            expect_equal({name, ": code held"}, code, want >> 1);
            expect_equal({name, ": half held"}, half, want & 1);
            expect_equal({name, ": done held"}, done, 1);
            expect_equal({name, ": replica held in reset"}, rep_rst, 1);
            expect_equal({name, ": step off"}, step, 0);
            expect_equal({name, ": no strobe"}, cmp_clk, 0);
        end
    endtask

    real fractions [3] = '{0.05, 0.5, 0.95};

    initial begin
        // Crossings inside each LSB, no offsets: both searches end on the floor, and the frozen
        // code is that code plus a half unit
        for (int base_code = 1; base_code < 62; base_code += 4)
            foreach (fractions[index])
                calibrate($sformatf("crossing %.2f", base_code + fractions[index]),
                          base_code + fractions[index], 0.0, 0.0, 0.0, 0.0);

        // Rails: cal_err when a search ends on code 0 or 63
        calibrate("crossing below code 0", -3.0, 0.0, 0.0, 0.0, 0.0);
        calibrate("crossing above code 63", 70.0, 0.0, 0.0, 0.0, 0.0);
        calibrate("offset pushes one search to code 0", 2.0, -4.5e-3, 0.0, 0.0, 0.0);
        calibrate("offset pushes one search to code 63", 58.0, 4.5e-3, 0.0, 0.0, 0.0);

        // Emulated replica and comparator offsets in both signs: the corrected mean stays
        // within 1.6% of the offset-free current, less than one LSB at code 20 plus the residual
        calibrate("replica +4.5 mV", 20.3, 4.5e-3, 0.0, 0.0, 0.016);
        calibrate("replica -4.5 mV", 20.3, -4.5e-3, 0.0, 0.0, 0.016);
        calibrate("replica +3 mV, comparator +5 mV", 30.6, 3e-3, 5e-3, 5e-3, 0.016);
        calibrate("replica -3 mV, comparator -5 mV", 30.6, -3e-3, -5e-3, -5e-3, 0.016);
        calibrate("comparator +5 mV and -5 mV", 12.2, 0.0, 5e-3, -5e-3, 0.03);

        // Reset during the second search, then a whole calibration
        emulate(25.4, 2e-3, 0.0, 0.0);
        reset_pulse();
        repeat (100) @(posedge clk);
        #3 rst_n = 1'b0;
        #1;
        expect_equal("reset mid-search: code", code, 32);
        expect_equal("reset mid-search: half", half, 0);
        expect_equal("reset mid-search: rep_rst", rep_rst, 1);
        expect_equal("reset mid-search: step", step, 0);
        expect_equal("reset mid-search: pol", pol, 1);
        expect_equal("reset mid-search: strobe", cmp_clk, 0);
        expect_equal("reset mid-search: done", done, 0);
        expect_equal("reset mid-search: cal_err", cal_err, 0);
        calibrate("after a reset mid-search", 25.4, 2e-3, 0.0, 0.0, 0.016);

        $display("logic_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
