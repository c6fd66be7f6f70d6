// Real-number model of gmc_lpf: tail DAC, replica integrator, comparator and biquad.
// The replica's output current at vcm is taken for no step, the up step and the down step, so
// its large-signal gain comes with it, and falls off with the output level by its output
// conductance. The held ramp is that current integrated on the node's capacitance from the reset
// level plus a start offset. The offset is what the second of two transistor trials in a row,
// each way, adds to the analytic ramp: the switch's injection, the mirrors' lag at the step's
// edges, the current drawn while the node moves and what the first trial leaves behind.
// The comparator judges the held ramp against the threshold plus its own trip point. Once the
// code is frozen, the biquad's response and output noise follow from the transconductances,
// node admittances and input feedthrough at that code. Every figure comes from block runs.
`timescale 1ns/1ps
module gmc_lpf_model (
    input  logic [5:0] code,
    input  logic       half,
    input  logic       rep_rst,
    input  logic       step,
    input  logic       pol,
    input  logic       cmp_clk,
    output logic       cmp_out
);
    localparam int POINTS = 128;
    localparam int COLUMNS = 23;
    localparam int SCALARS = 15;
    localparam real PI = 3.14159265358979;

    // Bench levels, comparator, and the trial runs with the start offsets they give
    real vcm, step_level, threshold_half;
    real trip_hi, trip_lo, decision_ns;
    real trial_up, trial_down, trial_step_ns, trial_hold_ns;
    int trial_index_up, trial_index_down;
    real start_lo, start_hi;

    // Input-referred noise of a transconductor of gm_noise: white part and flicker (V^2 Hz/Hz)
    real noise_white, noise_flicker, gm_noise;

    // By half-unit code (2 code + half): tail current, then each transconductance with its
    // pole and zero time constants, then the node admittances
    real itail [POINTS];
    real gm1 [POINTS], pole1 [POINTS], zero1 [POINTS];
    real gm2 [POINTS], pole2 [POINTS], zero2 [POINTS];
    real g_out [POINTS], pole_out [POINTS];
    real go1 [POINTS], c_n1 [POINTS], c_out [POINTS];
    real gm_rep [POINTS], go_rep [POINTS], c_rep [POINTS], vos_rep [POINTS];
    real gm1_back [POINTS], pole1_back [POINTS], zero1_back [POINTS], c_feed [POINTS];

    // Replica output current at vcm by half-unit code: no step, up step, down step (the last
    // stored as its magnitude)
    real ramp_zero [POINTS], ramp_up [POINTS], ramp_down [POINTS];

    int loaded = 0;

    // Parameter file
    task automatic load(input string path);
        int fd, count, index, scalars;
        string key;
        real value;
        real row [COLUMNS];
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", path);
        scalars = 0;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s", key);
            if (count != 1) break;
            if (key == "row") begin
                count = $fscanf(fd, "%d", index);
                for (int column = 0; column < COLUMNS; column++)
                    count += $fscanf(fd, "%f", row[column]);
                if (count != COLUMNS + 1 || index < 0 || index >= POINTS)
                    $fatal(1, "model: bad row in %s", path);
                itail[index] = row[0];
                gm1[index] = row[1];    pole1[index] = row[2];    zero1[index] = row[3];
                gm2[index] = row[4];    pole2[index] = row[5];    zero2[index] = row[6];
                g_out[index] = row[7];  pole_out[index] = row[8];
                go1[index] = row[9];    c_n1[index] = row[10];    c_out[index] = row[11];
                gm_rep[index] = row[12]; go_rep[index] = row[13]; c_rep[index] = row[14];
                vos_rep[index] = row[15];
                gm1_back[index] = row[16]; pole1_back[index] = row[17]; zero1_back[index] = row[18];
                c_feed[index] = row[19];
                ramp_zero[index] = row[20];
                ramp_up[index] = row[21];
                ramp_down[index] = row[22];
                loaded++;
            end else begin
                if ($fscanf(fd, "%f", value) != 1) $fatal(1, "model: no value for %s", key);
                // A case on strings miscompares in Icarus, so the names are tested in turn
                if (key == "vcm") vcm = value;
                else if (key == "step_level") step_level = value;
                else if (key == "threshold_half") threshold_half = value;
                else if (key == "trip_hi") trip_hi = value;
                else if (key == "trip_lo") trip_lo = value;
                else if (key == "decision_ns") decision_ns = value;
                else if (key == "noise_white") noise_white = value;
                else if (key == "noise_flicker") noise_flicker = value;
                else if (key == "gm_noise") gm_noise = value;
                else if (key == "trial_up") trial_up = value;
                else if (key == "trial_down") trial_down = value;
                else if (key == "trial_index_up") trial_index_up = $rtoi(value);
                else if (key == "trial_index_down") trial_index_down = $rtoi(value);
                else if (key == "trial_step_ns") trial_step_ns = value;
                else if (key == "trial_hold_ns") trial_hold_ns = value;
                else $fatal(1, "model: unknown parameter %s", key);
                scalars++;
            end
        end
        $fclose(fd);
        if (loaded != POINTS || scalars != SCALARS)
            $fatal(1, "model: %0d rows and %0d scalars in %s, want %0d and %0d",
                   loaded, scalars, path, POINTS, SCALARS);
        if (trial_index_up < 0 || trial_index_up >= POINTS || trial_index_down < 0
                || trial_index_down >= POINTS || trial_step_ns <= 0.0 || trial_hold_ns < 0.0)
            $fatal(1, "model: trials at half codes %0d and %0d, %f ns and %f ns in %s",
                   trial_index_up, trial_index_down, trial_step_ns, trial_hold_ns, path);
        start_lo = trial_up - trial_level(1'b1);
        start_hi = trial_down - trial_level(1'b0);
    endtask

    // Analytic level of the trial runs, from the bare reset level
    function automatic real trial_level(input bit up);
        real level;
        int index;
        index = up ? trial_index_up : trial_index_down;
        level = ramp_end(index, up ? 1 : 2, reset_level(up), trial_step_ns * 1e-9);
        return ramp_end(index, 0, level, trial_hold_ns * 1e-9);
    endfunction

    // Replica ramp
    // C dv/dt = I - go (v - vcm), with I the output current at vcm for the input of the moment
    function automatic real ramp_end(input int index, input int input_kind, input real start,
                                     input real seconds);
        real current, settled, time_constant;
        case (input_kind)
            1: current = ramp_up[index];
            2: current = -ramp_down[index];
            default: current = ramp_zero[index];
        endcase
        settled = vcm + current / go_rep[index];
        time_constant = c_rep[index] / go_rep[index];
        return settled + (start - settled) * $exp(-seconds / time_constant);
    endfunction

    function automatic real reset_level(input logic polarity);
        return polarity ? vcm - threshold_half : vcm + threshold_half;
    endfunction

    // The ramp advances at every change of the replica's inputs, code or strobe, with the state
    // that held since the last one
    real v_rep = 0.0;
    real step_seconds = 0.0;
    real hold_seconds = 0.0;
    realtime last_change = 0.0, step_on = 0.0, step_off = 0.0;
    int ramp_index = 0, ramp_input = 0;
    logic in_reset = 1'b1, last_strobe = 1'b0;

    initial cmp_out = 1'b0;

    always @(rep_rst or step or pol or code or half or cmp_clk) begin
        if (!in_reset && $realtime > last_change)
            v_rep = ramp_end(ramp_index, ramp_input, v_rep, ($realtime - last_change) * 1e-9);
        last_change = $realtime;

        if (rep_rst) v_rep = reset_level(pol);
        else if (in_reset) v_rep = reset_level(pol) + (pol ? start_lo : start_hi);
        in_reset = rep_rst;

        if (step && ramp_input == 0) step_on = $realtime;
        if (!step && ramp_input != 0) begin
            step_off = $realtime;
            step_seconds = (step_off - step_on) * 1e-9;
        end
        ramp_input = step ? (pol ? 1 : 2) : 0;
        ramp_index = 2 * code + half;

        // Comparator
        if (cmp_clk && !last_strobe) begin
            hold_seconds = ($realtime - step_off) * 1e-9;
            cmp_out <= #(decision_ns) (v_rep > (pol ? vcm + threshold_half + trip_hi
                                                    : vcm - threshold_half + trip_lo));
        end
        last_strobe = cmp_clk;
    end

    // Held level past the threshold on a whole code, in the ramp's direction, without the
    // comparator's trip point; the transistor benches read their searches the same way
    function automatic real held_past(input int whole_code, input bit up);
        real level;
        level = reset_level(up) + (up ? start_lo : start_hi);
        level = ramp_end(2 * whole_code, up ? 1 : 2, level, step_seconds);
        level = ramp_end(2 * whole_code, 0, level, hold_seconds);
        return up ? level - (vcm + threshold_half) : (vcm - threshold_half) - level;
    endfunction

    // Crossing of the held level, linear between the highest code that stays short of the
    // threshold and the next one
    function automatic real crossing_code(input bit up);
        int result;
        real below, above;
        result = 0;
        for (int whole_code = 0; whole_code < 64; whole_code++)
            if (held_past(whole_code, up) < 0.0) result = whole_code;
        if (result >= 63) return 63.0;
        below = held_past(result, up);
        above = held_past(result + 1, up);
        return result - below / (above - below);
    endfunction

    // Complex numbers as two packed doubles, since Icarus lets no function call a task
    typedef logic [127:0] complex_t;

    function automatic complex_t complex(input real re, input real im);
        return {$realtobits(re), $realtobits(im)};
    endfunction

    function automatic real re(input complex_t value);
        return $bitstoreal(value[127:64]);
    endfunction

    function automatic real im(input complex_t value);
        return $bitstoreal(value[63:0]);
    endfunction

    function automatic complex_t add(input complex_t a, input complex_t b);
        return complex(re(a) + re(b), im(a) + im(b));
    endfunction

    function automatic complex_t multiply(input complex_t a, input complex_t b);
        return complex(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
    endfunction

    function automatic complex_t divide(input complex_t a, input complex_t b);
        real scale;
        scale = re(b) * re(b) + im(b) * im(b);
        return complex((re(a) * re(b) + im(a) * im(b)) / scale, (im(a) * re(b) - re(a) * im(b)) / scale);
    endfunction

    function automatic real magnitude_squared(input complex_t value);
        return re(value) * re(value) + im(value) * im(value);
    endfunction

    // Transconductance with its mirror pole and zero: gm (1 + s tz) / (1 + s tp)
    function automatic complex_t transconductance(input real gm, input real pole, input real zero,
                                                  input real omega);
        return divide(complex(gm, gm * omega * zero), complex(1.0, omega * pole));
    endfunction

    // Biquad at one frequency. n1: Y1 n1 = g1 vin - g1b vout, with g1b ota1's transconductance
    // from its vout side. vout: Yout vout = g2 n1 + jw Cf vin, with ota3 inside Yout and Cf the
    // input pairs' feedthrough from vin. Gains to vout: 0 from vin (and ota1's input noise), 1
    // from ota2's input noise, 2 from ota3's.
    function automatic complex_t biquad(input int index, input real frequency, input int source);
        real omega;
        complex_t g1, g1b, g2, g3, y1, y_out, denominator, numerator;
        omega = 2.0 * PI * frequency;
        g1 = transconductance(gm1[index], pole1[index], zero1[index], omega);
        g1b = transconductance(gm1_back[index], pole1_back[index], zero1_back[index], omega);
        g2 = transconductance(gm2[index], pole2[index], zero2[index], omega);
        g3 = transconductance(g_out[index], pole_out[index], 0.0, omega);
        y1 = complex(go1[index], omega * c_n1[index]);
        y_out = add(g3, complex(0.0, omega * c_out[index]));
        denominator = add(multiply(y1, y_out), multiply(g1b, g2));
        case (source)
            0: numerator = add(multiply(g1, g2), multiply(complex(0.0, omega * c_feed[index]), y1));
            1: numerator = multiply(g2, y1);
            default: numerator = multiply(g3, y1);
        endcase
        return divide(numerator, denominator);
    endfunction

    function automatic real gain_squared(input int index, input real frequency);
        return magnitude_squared(biquad(index, frequency, 0));
    endfunction

    // -3 dB point against the gain at 1 kHz, by bisection in log frequency
    function automatic real cutoff_hz(input int index);
        real target, low, high, middle;
        target = gain_squared(index, 1e3) / 2.0;
        low = 1e5;
        high = 5e7;
        repeat (60) begin
            middle = $sqrt(low * high);
            if (gain_squared(index, middle) > target) low = middle;
            else high = middle;
        end
        return $sqrt(low * high);
    endfunction

    // Cutoff at a code in whole units, linear between the half codes around it
    function automatic real cutoff_at_code(input real whole_code);
        real position, fraction;
        int lower;
        position = 2.0 * whole_code;
        if (position < 0.0) position = 0.0;
        if (position > POINTS - 1) position = POINTS - 1;
        lower = $floor(position);
        if (lower > POINTS - 2) lower = POINTS - 2;
        fraction = position - lower;
        return (1.0 - fraction) * cutoff_hz(lower) + fraction * cutoff_hz(lower + 1);
    endfunction

    // Response vout/vin from 1 kHz to 100 MHz, 40 points a decade, as the whole bench writes it.
    // Q is read from it by the same pole fit as the transistors' response.
    task automatic write_response(input int index, input string path);
        int file;
        real frequency;
        complex_t response;
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
        for (int point = 0; point <= 200; point++) begin
            frequency = 1e3 * $pow(10.0, real'(point) / 40.0);
            response = biquad(index, frequency, 0);
            $fdisplay(file, " %.8e %.8e %.8e", frequency, re(response), im(response));
        end
        $fclose(file);
    endtask

    // Output noise from 10 kHz to 10 MHz, trapezoids in log frequency
    function automatic real noise_rms(input int index);
        localparam int STEPS = 400;
        real total, previous, frequency, density, source;
        total = 0.0;
        previous = 0.0;
        for (int point = 0; point <= STEPS; point++) begin
            frequency = 1e4 * $pow(1e3, real'(point) / STEPS);
            source = noise_flicker / frequency;
            density = gain_squared(index, frequency) * (noise_white * gm_noise / gm1[index] + source)
                    + magnitude_squared(biquad(index, frequency, 1)) * (noise_white * gm_noise / gm2[index] + source)
                    + magnitude_squared(biquad(index, frequency, 2)) * (noise_white * gm_noise / g_out[index] + source);
            density *= frequency;
            if (point > 0) total += 0.5 * (density + previous) * $ln(1e3) / STEPS;
            previous = density;
        end
        return $sqrt(total);
    endfunction

    // Mirror pole of ota1 as one pole with the same phase lag at low frequency
    function automatic real mirror_pole_hz(input int index);
        return 1.0 / (2.0 * PI * (pole1[index] - zero1[index]));
    endfunction

    // Exponent of gm against tail current about a code, from the replica
    function automatic real gm_exponent(input int index);
        int below, above;
        below = (index > 3) ? index - 4 : 0;
        above = (index < POINTS - 4) ? index + 4 : POINTS - 1;
        return $ln(gm_rep[above] / gm_rep[below]) / $ln(itail[above] / itail[below]);
    endfunction
endmodule
