whole circuit: calibration transient and supply current with the code frozen
.option num_threads=1
.param tstart = 200n
.include $ROOT/benches/gmc_lpf_analog.inc
.include $ROOT/benches/gmc_lpf_logic.inc

Vsig vin_src 0 {vcm_level}

.control
set num_threads=1
save done cal_err d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_half i(vdda) xdut.rep_out xdut.vth
tran 0.5n 17u 0 5n

* Calibration time from reset release
meas tran t_done_abs when v(done)=0.9 rise=1 > /dev/null
if t_done_abs lt 200n
  echo "calibration did not finish"
  quit 1
end
let t_done_us = (t_done_abs - 200n) * 1e6
echo "t_done_us = $&t_done_us"

* Supply current of the analog top after done
let idd_from = t_done_abs + 0.5u
meas tran idd_avg avg i(vdda) from=$&idd_from to=17u > /dev/null
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"

* Frozen code in half units
let last = length(time) - 1
let code_cal = 0
let weight = 32
foreach pin code5 code4 code3 code2 code1 code0 half
  let code_cal = code_cal + weight * (v(d_$pin)[last] gt 0.9)
  let weight = weight / 2
end
let cal_error = v(cal_err)[last] gt 0.9
echo "code_cal = $&code_cal"
echo "cal_error = $&cal_error"

* Ramps and trial codes for the datasheet's plot
wrdata calibration.txt v(xdut.rep_out) v(xdut.vth) v(d_code5) v(d_code4) v(d_code3) v(d_code2) v(d_code1) v(d_code0) v(d_half)
.endc
.end
