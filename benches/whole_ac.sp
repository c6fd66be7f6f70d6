whole circuit: response at the frozen code and at the code held before calibration
.option num_threads=1
.include $ROOT/benches/gmc_lpf_analog.inc
.include $ROOT/benches/gmc_lpf_levels.inc
.include $ROOT/benches/gmc_lpf_frozen.inc

Vsig vin_src 0 dc {vcm_level} ac 1

.control
set num_threads=1
save vin vout
ac dec 40 1k 100Meg
let response = v(vout) / v(vin)
wrdata ac_cal.txt response

* Code 32, the code held through reset
alterparam held_code = 64
reset
ac dec 40 1k 100Meg
let response = v(vout) / v(vin)
wrdata ac_uncal.txt response
.endc
.end
