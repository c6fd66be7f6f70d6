model blocks: comparator trip points and two replica trials each way, in the whole part
.option num_threads=1

* The part is placed first, exactly as the whole bench places it, so that a mismatch sample
* draws the same devices here as in the whole circuit's calibration.
.include $ROOT/benches/gmc_lpf_analog.inc
.include $ROOT/benches/gmc_lpf_levels.inc
.param held_code = 40
.csparam supply_level = {vdd}
.csparam half_supply = {vdd / 2}
.csparam low_threshold = {vcm_level - threshold_half}
.csparam high_threshold = {vcm_level + threshold_half}

Ven en_src 0 {vdd}
Vin_src vin_src 0 {vcm_level}
.include $ROOT/benches/gmc_lpf_held.inc

* Trial runs: two trials on the logic's timing, each a reset cycle, trial_step of step from the
* release edge and a cycle that strobes halfway, and the level of the second read where its strobe
* would come. A trial after a trial starts as in a search. The runner sets trial_step and the
* codes of the trials. The trip runs hold reset low from the start and strobe at 2 ns.
.param trial_release = 100n
.param trial_cycle = 100n
.param trial_hold = {trial_cycle / 2}
.param trial_period = {trial_step + 2 * trial_cycle}
.param trial_second = {trial_release + trial_period}
.param trial_strobe = {trial_release + trial_step + trial_hold}
.csparam trial_read = {trial_second + trial_step + trial_hold}
.csparam trial_step_ns = {trial_step * 1e9}
.csparam trial_hold_ns = {trial_hold * 1e9}
.csparam trial_word_up = {trial_code_up}
.csparam trial_word_down = {trial_code_down}
.csparam held_whole = {held_word}
Vrep_rst rep_rst_src 0 pwl(0 {vdd} {trial_release} {vdd} {trial_release + 0.3n} 0
+ {trial_second - trial_cycle} 0 {trial_second - trial_cycle + 0.3n} {vdd}
+ {trial_second} {vdd} {trial_second + 0.3n} 0)
Vstep_control step_src 0 pwl(0 0 {trial_release} 0 {trial_release + 0.3n} {vdd}
+ {trial_release + trial_step} {vdd} {trial_release + trial_step + 0.3n} 0
+ {trial_second} 0 {trial_second + 0.3n} {vdd}
+ {trial_second + trial_step} {vdd} {trial_second + trial_step + 0.3n} 0)
Vpol pol_src 0 {vdd}
Vcmp_clk cmp_clk_src 0 pwl(0 0 {trial_strobe} 0 {trial_strobe + 0.3n} {vdd}
+ {trial_strobe + trial_cycle} {vdd} {trial_strobe + trial_cycle + 0.3n} 0)
Vdone done_src 0 0
.include $ROOT/benches/gmc_lpf_control.inc
xbuf_cmp_out cmp_out vss vss vddd vddd cmp_b sky130_fd_sc_hd__buf_2

* The held replica output behind 100 kOhm, slow against a decision and against the 4.6 pF node
Vhold hold 0 {vcm_level}
Rhold hold xdut.rep_out 100k
.ic v(cmp_out)=0

.control
set num_threads=1
set valid = 1
save xdut.rep_out cmp_out cmp_clk

* Trials each way, at the code near that search's crossing, with the node free. The model's
* ramp is analytic from the DC currents, and the gap to this level (switch injection at release,
* the mirrors' lag at the step's edges, the current in motion, what the first trial leaves)
* becomes its start offset.
alter rhold = 1e12
foreach polarity 1 0
  if $polarity = 1
    alter Vpol dc = $&supply_level
    alter Vhold dc = $&low_threshold
    let word = trial_word_up
  else
    alter Vpol dc = 0
    alter Vhold dc = $&high_threshold
    let word = trial_word_down
  end
  let weight = 32
  foreach pin 5 4 3 2 1 0
    let level = supply_level * (floor(word / weight) - 2 * floor(word / (2 * weight)))
    alter Vheld_code$pin dc = $&level
    let weight = weight / 2
  end
  tran 0.5n $&trial_read 0 2n
  let level = v(xdut.rep_out)[length(time) - 1]
  if $polarity = 1
    set trial_up = "$&level"
  else
    set trial_down = "$&level"
  end
  destroy all
end

* Back to the held code
let weight = 32
foreach pin 5 4 3 2 1 0
  let level = supply_level * (floor(held_whole / weight) - 2 * floor(held_whole / (2 * weight)))
  alter Vheld_code$pin dc = $&level
  let weight = weight / 2
end

* The replica's offset current moves the node from the source by up to about 20 mV, so each
* search is centred on the source level that puts the node on its threshold
alter rhold = 1e5
alter @vrep_rst[pwl] = [ 0 0 1n 0 ]
alter @vstep_control[pwl] = [ 0 0 1n 0 ]
alter @vcmp_clk[pwl] = [ 0 0 2n 0 3n $&supply_level ]
foreach polarity 1 0
  if $polarity = 1
    alter Vpol dc = $&supply_level
    alter Vhold dc = $&high_threshold
    op
    let centre = 2 * high_threshold - v(xdut.rep_out)
    set centre_hi = "$&centre"
  else
    alter Vpol dc = 0
    alter Vhold dc = $&low_threshold
    op
    let centre = 2 * low_threshold - v(xdut.rep_out)
    set centre_lo = "$&centre"
  end
  destroy all
end

* Decision time at the upper threshold with 16 mV of overdrive
alter Vpol dc = $&supply_level
let overdriven = $centre_hi + 0.016
alter Vhold dc = $&overdriven
tran 0.1n 30n
meas tran decision trig v(cmp_clk) val=$&half_supply rise=1 targ v(cmp_out) val=$&half_supply rise=1
let decision_ns = decision * 1e9
set decision_ns = "$&decision_ns"
destroy all

* Trip points by bisection on the held level, with the threshold that each polarity selects.
* The level is read at the node before the strobe, since the replica's offset current moves it
* from the source.
foreach polarity 1 0
  if $polarity = 1
    alter Vpol dc = $&supply_level
    set threshold = "$&high_threshold"
    set centre = $centre_hi
  else
    alter Vpol dc = 0
    set threshold = "$&low_threshold"
    set centre = $centre_lo
  end
  let bound = $centre - 0.016
  set low = "$&bound"
  let bound = $centre + 0.016
  set high = "$&bound"
  set level_low = 0
  set level_high = 0
  set decided_low = 0
  set decided_high = 0
  foreach count 0 1 2 3 4 5 6 7
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter Vhold dc = $middle
    tran 0.1n 30n
    let last = length(time) - 1
    let decided = v(cmp_out)[last] gt (supply_level / 2)
    let strobe = v(xdut.rep_out)[0]
    set strobe = "$&strobe"
    if decided = 1
      set high = $middle
      set level_high = $strobe
      set decided_high = 1
    else
      set low = $middle
      set level_low = $strobe
      set decided_low = 1
    end
    destroy all
  end

  * A search that never saw both decisions did not bracket the trip point
  if $decided_low = 0 or $decided_high = 0
    set valid = 0
  end
  let trip = ($level_low + $level_high) / 2 - $threshold
  if $polarity = 1
    set trip_hi = "$&trip"
  else
    set trip_lo = "$&trip"
  end
end

if $valid = 1
  echo "trip_hi $trip_hi" > model_comparator.txt
  echo "trip_lo $trip_lo" >> model_comparator.txt
  echo "trial_up $trial_up" >> model_comparator.txt
  echo "trial_down $trial_down" >> model_comparator.txt
  let index = 2 * trial_word_up
  echo "trial_index_up $&index" >> model_comparator.txt
  let index = 2 * trial_word_down
  echo "trial_index_down $&index" >> model_comparator.txt
  echo "trial_step_ns $&trial_step_ns" >> model_comparator.txt
  echo "trial_hold_ns $&trial_hold_ns" >> model_comparator.txt
  echo "decision_ns $decision_ns" >> model_comparator.txt
else
  echo "model_comparator: a strobe did not decide or a search was not bracketed" > model_comparator.txt
end
.endc
.end
