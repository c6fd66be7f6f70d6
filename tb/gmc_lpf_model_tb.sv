// Calibration of the real-number model by the real logic, then the filter at the frozen code
`timescale 1ns/1ps
module gmc_lpf_model_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp_out;
    logic [5:0] code;
    logic       half, rep_rst, step, pol, cmp_clk, done, cal_err;
    string      path, response_path;
    int         index;
    real        up, down, spread, frozen, other_code;

    gmc_cal calibration (.*);
    gmc_lpf_model model (.*);

    always #50 clk = ~clk;

    initial begin
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=FILE");
        model.load(path);

        // Reset released at 200 ns, as in the whole bench
        #200 rst_n = 1'b1;
        fork
            wait (done);
            #20000 $fatal(1, "calibration did not finish within 20 us");
        join_any
        disable fork;
        #100;

        index = 2 * code + half;
        $display("code_cal = %.1f", code + 0.5 * half);
        $display("cal_error = %0d", cal_err);
        $display("fc_mhz = %.5f", model.cutoff_hz(index) / 1e6);
        $display("vn_uv = %.3f", model.noise_rms(index) * 1e6);
        $display("mirror_pole_mhz = %.3f", model.mirror_pole_hz(index) / 1e6);
        $display("gm_exponent = %.4f", model.gm_exponent(index));
        $display("vos_rep_mv = %.4f", model.vos_rep[index] * 1e3);
        $display("start_lo_mv = %.4f", model.start_lo * 1e3);
        $display("start_hi_mv = %.4f", model.start_hi * 1e3);

        if ($value$plusargs("response=%s", response_path))
            model.write_response(index, response_path);

        // Searches read without quantization, and the logic's mean without its floor and rounding
        up = model.crossing_code(1'b1);
        down = model.crossing_code(1'b0);
        spread = down - up;
        frozen = (up + down) / 2.0 - 7.0 / 16.0 * spread * spread / (2.0 * calibration.BASE + up + down);
        $display("code_up_cont = %.4f", up);
        $display("code_down_cont = %.4f", down);
        $display("code_cont = %.4f", frozen);
        $display("fc_cont_mhz = %.5f", model.cutoff_at_code(frozen) / 1e6);

        // Cutoff at another part's code, when asked
        if ($value$plusargs("fc_at=%f", other_code))
            $display("fc_at_mhz = %.5f", model.cutoff_at_code(other_code) / 1e6);
        $finish;
    end
endmodule
