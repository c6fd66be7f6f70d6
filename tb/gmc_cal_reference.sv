// Reference arithmetic of the calibration search, shared by the logic's testbenches
package gmc_cal_reference;
    // Corrected mean in half units, with the rounding written out in reals
    function automatic int frozen(input int base, input int up, input int down);
        real spread, correction;
        spread = down - up;
        correction = $floor(7.0 * spread * spread / (8.0 * (2 * base + up + down)) + 0.5);
        return up + down + 1 - int'(correction);
    endfunction

    // Code at which a search ends for a crossing, clipped to the rails
    function automatic int floor_code(input real crossing);
        if (crossing < 0.0) return 0;
        if (crossing >= 63.0) return 63;
        return int'($floor(crossing));
    endfunction
endpackage
