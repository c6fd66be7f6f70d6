// Real-number model of gmc_lpf: tail DAC, replica integrator, comparator and biquad.
// The replica charges its capacitor as a leaky integrator between the step's two edges, and
// the comparator judges the held ramp against the threshold plus its own trip point. Once the
// code is frozen, the biquad's response and output noise follow from the transconductances and
// node admittances at that code. Every figure comes from a parameter file written from block runs.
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
    localparam real PI = 3.14159265358979;

    // Bench levels and comparator
    real vcm, step_level, threshold_half;
    real trip_hi, trip_lo, decision_ns;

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

    int loaded = 0;

    // Parameter file
    task automatic load(input string path);
        int fd, count, index, scalars;
        string key;
        real value;
        real row [16];
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", path);
        scalars = 0;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s", key);
            if (count != 1) break;
            if (key == "row") begin
                count = $fscanf(fd, "%d", index);
                for (int column = 0; column < 16; column++)
                    count += $fscanf(fd, "%f", row[column]);
                if (count != 17 || index < 0 || index >= POINTS)
                    $fatal(1, "model: bad row in %s", path);
                itail[index] = row[0];
                gm1[index] = row[1];    pole1[index] = row[2];    zero1[index] = row[3];
                gm2[index] = row[4];    pole2[index] = row[5];    zero2[index] = row[6];
                g_out[index] = row[7];  pole_out[index] = row[8];
                go1[index] = row[9];    c_n1[index] = row[10];    c_out[index] = row[11];
                gm_rep[index] = row[12]; go_rep[index] = row[13]; c_rep[index] = row[14];
                vos_rep[index] = row[15];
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
                else $fatal(1, "model: unknown parameter %s", key);
                scalars++;
            end
        end
        $fclose(fd);
        if (loaded != POINTS || scalars != 9)
            $fatal(1, "model: %0d rows and %0d scalars in %s, want %0d and 9", loaded, scalars, path, POINTS);
    endtask

    // Replica ramp
    // C dv/dt = gm (u + Vos) - go (v - vcm), from the reset level for the step's duration
    real v_rep = 0.0;
    realtime step_on;

    function automatic real ramp_end(input int index, input real start, input real u, input real seconds);
        real settled, time_constant;
        settled = vcm + gm_rep[index] * (u + vos_rep[index]) / go_rep[index];
        time_constant = c_rep[index] / go_rep[index];
        return settled + (start - settled) * $exp(-seconds / time_constant);
    endfunction

    always @(rep_rst or pol)
        if (rep_rst) v_rep = pol ? vcm - threshold_half : vcm + threshold_half;

    always @(posedge step) step_on = $realtime;

    always @(negedge step)
        if (!rep_rst)
            v_rep = ramp_end(2 * code + half, v_rep, pol ? step_level : -step_level,
                             ($realtime - step_on) * 1e-9);

    // Comparator
    initial cmp_out = 1'b0;
    always @(posedge cmp_clk)
        cmp_out <= #(decision_ns) (v_rep > (pol ? vcm + threshold_half + trip_hi
                                                : vcm - threshold_half + trip_lo));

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

    // Biquad at one frequency. n1: Y1 n1 = g1 (vin - vout). vout: Yout vout = g2 n1, with ota3
    // inside Yout. Gains to vout: 0 from vin (and ota1's input noise), 1 from ota2's input noise,
    // 2 from ota3's.
    function automatic complex_t biquad(input int index, input real frequency, input int source);
        real omega;
        complex_t g1, g2, g3, y1, y_out, loop, denominator, numerator;
        omega = 2.0 * PI * frequency;
        g1 = transconductance(gm1[index], pole1[index], zero1[index], omega);
        g2 = transconductance(gm2[index], pole2[index], zero2[index], omega);
        g3 = transconductance(g_out[index], pole_out[index], 0.0, omega);
        y1 = complex(go1[index], omega * c_n1[index]);
        y_out = add(g3, complex(0.0, omega * c_out[index]));
        loop = multiply(g1, g2);
        denominator = add(multiply(y1, y_out), loop);
        case (source)
            0: numerator = loop;
            1: numerator = multiply(g2, y1);
            default: numerator = multiply(g3, y1);
        endcase
        return divide(numerator, denominator);
    endfunction

    function automatic real gain_squared(input int index, input real frequency);
        return magnitude_squared(biquad(index, frequency, 0));
    endfunction

    function automatic real gain_real(input int index, input real frequency);
        return re(biquad(index, frequency, 0));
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

    // Q as the gain at the -90 degree point over the gain at 1 kHz, as the whole bench reads it
    function automatic real quality(input int index);
        real low, high, middle;
        low = 1e5;
        high = 3.0 * cutoff_hz(index);
        repeat (60) begin
            middle = $sqrt(low * high);
            if (gain_real(index, middle) > 0.0) low = middle;
            else high = middle;
        end
        return $sqrt(gain_squared(index, middle) / gain_squared(index, 1e3));
    endfunction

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
