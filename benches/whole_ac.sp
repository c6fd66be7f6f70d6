whole circuit: response at the frozen code, at the half codes beside it and at the code held before calibration
.option num_threads=1
.include $ROOT/benches/gmc_lpf_analog.inc
.include $ROOT/benches/gmc_lpf_levels.inc
.include $ROOT/benches/gmc_lpf_frozen.inc

Vsig vin_src 0 dc {vcm_level} ac 1

* The frozen code, visible to the control block
.csparam held_frozen = {held_code}

.control
set num_threads=1
save vin vout

* Neighbouring half codes, taken before any alterparam, since a reset evaluates held_frozen again
let below = max(held_frozen - 1, 0)
let above = min(held_frozen + 1, 127)
echo "$&held_frozen $&below $&above" > held_codes.txt

ac dec 40 1k 100Meg
let response = v(vout) / v(vin)
wrdata ac_cal.txt response

* Code 32, the code held through reset
alterparam held_code = 64
reset
ac dec 40 1k 100Meg
let response = v(vout) / v(vin)
wrdata ac_uncal.txt response

* Half a code either side of the frozen code, for the cutoff between codes
alterparam held_code = $&below
reset
ac dec 40 1k 100Meg
let response = v(vout) / v(vin)
wrdata ac_below.txt response

alterparam held_code = $&above
reset
ac dec 40 1k 100Meg
let response = v(vout) / v(vin)
wrdata ac_above.txt response
.endc
.end
