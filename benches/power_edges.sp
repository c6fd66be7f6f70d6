power-down edges: tail lines after done rises and after reset, and the replica ramp across them, code 20
.option num_threads=1
* Trapezoidal integration leaves a step-to-step ringing of up to 0.6% on the sensed currents,
* three times the settling band, so gear is used here.
.option method=gear
.param held_code = 40
.include $ROOT/benches/gmc_lpf_analog.inc
.include $ROOT/benches/gmc_lpf_levels.inc
.include $ROOT/benches/gmc_lpf_held.inc

* Edge times
.param t_ramp_before = 3u
.param t_done_rise = 4.5u
.param t_reset = 8.5u
.param t_pol_again = 12.5u
.param t_done_again = 13u
.param t_reset_again = 17u
.param t_wait = 1.6u
.param t_ramp_after = {t_reset_again + t_wait}
.param t_end = {t_ramp_after + 1.1u}
.csparam supply_level = {vdd}
.csparam t_ramp_before = {t_ramp_before}
.csparam t_ramp_after = {t_ramp_after}
.csparam t_done_rise = {t_done_rise}
.csparam t_reset = {t_reset}
.csparam t_pol_again = {t_pol_again}
.csparam t_end = {t_end}

Vsig vin_src 0 {vcm_level}
Ven en_src 0 pwl(0 0 100n 0 101n {vdd})

* Logic pins as the logic drives them
* done is high from 4.5 to 8.5 us and again from 13 to 17 us, and each fall stands for a reset,
* which also sets pol high. pol falls before each done, as it does when the second search
* starts. One search-1 trial (reset to vth_lo, rising ramp, 800 ns step) runs at 3 us, before
* done first rises. The other is released 1.6 us after the second reset, where the logic's
* 16-cycle wait ends, one clock period ahead of the logic's own first release.
Vdone done_src 0 pwl(0 0 {t_done_rise} 0 {t_done_rise + 1n} {vdd} {t_reset} {vdd} {t_reset + 1n} 0
+ {t_done_again} 0 {t_done_again + 1n} {vdd} {t_reset_again} {vdd} {t_reset_again + 1n} 0)
Vpol pol_src 0 pwl(0 {vdd} 3.95u {vdd} 3.951u 0 {t_reset} 0 {t_reset + 1n} {vdd}
+ {t_pol_again} {vdd} {t_pol_again + 1n} 0 {t_reset_again} 0 {t_reset_again + 1n} {vdd})
Vrep_rst rep_rst_src 0 pwl(0 {vdd} {t_ramp_before} {vdd} {t_ramp_before + 1n} 0 3.95u 0 3.951u {vdd}
+ {t_ramp_after} {vdd} {t_ramp_after + 1n} 0)
Vstep_on step_src 0 pwl(0 0 {t_ramp_before} 0 {t_ramp_before + 1n} {vdd} 3.8u {vdd} 3.801u 0
+ {t_ramp_after} 0 {t_ramp_after + 1n} {vdd} {t_ramp_after + 800n} {vdd} {t_ramp_after + 801n} 0)
Vcmp_clk cmp_clk_src 0 0
.include $ROOT/benches/gmc_lpf_control.inc

* Tail lines sensed as in the start-up bench: one more tail part on each line, drain near a
* tail's own level
Xsense_tail tail_drain xdut.itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xsense_rep rep_drain xdut.rep_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Vsense tail_level tail_drain 0
Vsense_rep tail_level rep_drain 0
Vtail_level tail_level 0 0.13

.control
set num_threads=1
save i(vsense) i(vsense_rep) i(vdda) done_pin xdut.rep_out
tran 0.5n $&t_end 0 5n

* Edges at the done pin
let high = v(done_pin) gt supply_level / 2
let rise_1 = vecmin(time + 1 - high + (time lt t_done_rise - 50n))
let fall_1 = vecmin(time + high + (time lt t_reset - 50n))
if rise_1 gt t_done_rise + 50n
  echo "done did not rise"
  quit 1
end
if fall_1 gt t_reset + 50n
  echo "done did not fall"
  quit 1
end

* Each line's final level, just ahead of the next edge, and a check that it has stopped moving
let tail = i(vsense)
let replica = i(vsense_rep)
let off_at = fall_1 - 10n
let on_at = t_pol_again - 10n
meas tran tail_off find i(vsense) at=$&off_at > /dev/null
meas tran tail_on find i(vsense) at=$&on_at > /dev/null
meas tran replica_on find i(vsense_rep) at=$&on_at > /dev/null
if tail_off lt 0.5u
  echo "tail line did not start"
  quit 1
end
if replica_on lt 0.5u
  echo "replica tail line did not come back"
  quit 1
end
let late_off = (time gt off_at - 1u) * (time lt off_at)
let late_on = (time gt on_at - 1u) * (time lt on_at)
let drift = vector(3)
let drift[0] = vecmax(late_off * abs(tail / tail_off - 1))
let drift[1] = vecmax(late_on * abs(tail / tail_on - 1))
let drift[2] = vecmax(late_on * abs(replica / replica_on - 1))
if vecmax(drift) gt 0.0005
  echo "tail lines still moving before the next edge"
  quit 1
end

* Settling after done rises: the filter line, 0.2% band
let window = (time ge rise_1) * (time lt fall_1 - 10n)
let outside = window * (abs(tail / tail_off - 1) gt 0.002)
let t_done_settle_us = (vecmax(outside * time) - rise_1) * 1e6
let t_done_settle_us = t_done_settle_us * (t_done_settle_us gt 0)
echo "t_done_settle_us = $&t_done_settle_us"

* Settling after reset: both lines, 0.2% band
let window = (time ge fall_1) * (time lt on_at)
let outside = window * (abs(tail / tail_on - 1) gt 0.002)
let t_tail_reset_us = (vecmax(outside * time) - fall_1) * 1e6
let t_tail_reset_us = t_tail_reset_us * (t_tail_reset_us gt 0)
let outside = window * (abs(replica / replica_on - 1) gt 0.002)
let t_replica_reset_us = (vecmax(outside * time) - fall_1) * 1e6
let t_replica_reset_us = t_replica_reset_us * (t_replica_reset_us gt 0)
let t_reset_settle_us = t_tail_reset_us
if t_replica_reset_us gt t_tail_reset_us
  let t_reset_settle_us = t_replica_reset_us
end
echo "t_tail_reset_us = $&t_tail_reset_us"
echo "t_replica_reset_us = $&t_replica_reset_us"
echo "t_reset_settle_us = $&t_reset_settle_us"

* The line at rest with done high against done low
let tail_shift_pct = (tail_off / tail_on - 1) * 100
echo "tail_shift_pct = $&tail_shift_pct"

* Supply current of the analog top, before done and once it has settled
meas tran idd_on avg i(vdda) from=$&t_ramp_before to=$&t_done_rise > /dev/null
let idd_from = fall_1 - 2u
meas tran idd_off avg i(vdda) from=$&idd_from to=$&fall_1 > /dev/null
let idd_on_ua = -idd_on * 1e6
let idd_off_ua = -idd_off * 1e6
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"

* Replica ramps before done and after the second reset's wait, each from just before release
* to the held level after the step
let ramp_at = vector(4)
let ramp_at[0] = t_ramp_before - 5n
let ramp_at[1] = t_ramp_before + 900n
let ramp_at[2] = t_ramp_after - 5n
let ramp_at[3] = t_ramp_after + 900n
let ramp_level = vector(4)
let index = 0
while index lt 4
  let at = ramp_at[index]
  meas tran level find v(xdut.rep_out) at=$&at > /dev/null
  let ramp_level[index] = level
  let index = index + 1
end
let ramp_before_mv = (ramp_level[1] - ramp_level[0]) * 1e3
let ramp_after_mv = (ramp_level[3] - ramp_level[2]) * 1e3
if ramp_before_mv lt 100
  echo "replica did not ramp before done"
  quit 1
end
let ramp_change_pct = abs(ramp_after_mv / ramp_before_mv - 1) * 100
echo "ramp_before_mv = $&ramp_before_mv"
echo "ramp_after_mv = $&ramp_after_mv"
echo "ramp_change_pct = $&ramp_change_pct"
.endc
.end
