* Calibration transient of the whole circuit, with the logic in the loop
Vsig vin_src 0 {vcm_level}

.control
set num_threads=1
save done cal_err d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_pol cmp_out i(vdda) xdut.rep_out xdut.vth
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

* Result of each search
* A search ends one clock period after its last strobe. Its result is the code of that last
* trial, less one where the comparator judged the ramp too fast. pol falls as the second
* search starts, and done rises one period after the second search ends.
meas tran t_second when v(d_pol)=0.9 fall=1 > /dev/null
let search_end = vector(2)
let search_end[0] = t_second
let search_end[1] = t_done_abs - 100n
let search_code = vector(2)
let index = 0
while index lt 2
  let trial_at = search_end[index] - 500n
  let decision_at = search_end[index] - 5n
  let code = 0
  let weight = 32
  foreach pin code5 code4 code3 code2 code1 code0
    meas tran level find v(d_$pin) at=$&trial_at > /dev/null
    let code = code + weight * (level gt 0.9)
    let weight = weight / 2
  end
  meas tran decision find v(cmp_out) at=$&decision_at > /dev/null
  let ramp_high = decision gt 0.9
  if index eq 1
    let ramp_high = decision lt 0.9
  end
  let search_code[index] = code - ramp_high
  let index = index + 1
end
let code_up = search_code[0]
let code_down = search_code[1]
let search_margin = 63
foreach distance $&code_up $&code_down
  if $distance lt search_margin
    let search_margin = $distance
  end
  if 63 - $distance lt search_margin
    let search_margin = 63 - $distance
  end
end
echo "code_up = $&code_up"
echo "code_down = $&code_down"
echo "search_margin = $&search_margin"

* Every trial of both searches, for the continuous crossing codes
* Columns of search_trials.txt: search, trial, strobe time, code, replica output and threshold at
* the strobe, comparator output. Trials are ten periods long and end on the edge that takes their
* decision. cmp_clk rises half a period before that edge, so the levels are read 2 ns earlier.
let row = 0
let index = 0
while index lt 2
  let trial = 0
  while trial lt 6
    let trial_end = search_end[index] - (5 - trial) * 1u
    let trial_at = trial_end - 500n
    let strobe_at = trial_end - 52n
    let decision_at = trial_end - 5n
    let code = 0
    let weight = 32
    foreach pin code5 code4 code3 code2 code1 code0
      meas tran level find v(d_$pin) at=$&trial_at > /dev/null
      let code = code + weight * (level gt 0.9)
      let weight = weight / 2
    end
    meas tran replica find v(xdut.rep_out) at=$&strobe_at > /dev/null
    meas tran threshold find v(xdut.vth) at=$&strobe_at > /dev/null
    meas tran decision find v(cmp_out) at=$&decision_at > /dev/null
    let search = index + 1
    let number = trial + 1
    let high = decision gt 0.9
    if row eq 0
      echo "$&search $&number $&strobe_at $&code $&replica $&threshold $&high" > search_trials.txt
    else
      echo "$&search $&number $&strobe_at $&code $&replica $&threshold $&high" >> search_trials.txt
    end
    let row = row + 1
    let trial = trial + 1
  end
  let index = index + 1
end

* Ramps and trial codes for the datasheet's plot
wrdata calibration.txt v(xdut.rep_out) v(xdut.vth) v(d_code5) v(d_code4) v(d_code3) v(d_code2) v(d_code1) v(d_code0) v(d_half)
.endc
