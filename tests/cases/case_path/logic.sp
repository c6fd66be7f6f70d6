logic through d_cosim for the first trial after reset, from a project folder with capitals
.option num_threads=1
.param vdd = 1.8
.param tstart = 100n
.include $ROOT/build/bench/kit_cells.spice

Vddd vddd 0 {vdd}
Vss vss 0 0
Vcmp cmp_out 0 0
.include $ROOT/benches/gmc_lpf_logic.inc

.control
set num_threads=1
tran 1n 2.2u

* replica reset held through the bias wait, then released with the step for the first trial
let wait = (time gt 0.5u) * (time lt 1.5u)
let trial = time gt 2.05u
let rep_rst_wait_v = vecmin(v(rep_rst) + (1 - wait) * 10)
let rep_rst_trial_v = vecmax(trial * v(rep_rst))
let step_trial_v = vecmin(v(step) + (1 - trial) * 10)
echo "rep_rst_wait_v = $&rep_rst_wait_v"
echo "rep_rst_trial_v = $&rep_rst_trial_v"
echo "step_trial_v = $&step_trial_v"
quit
.endc
.end
