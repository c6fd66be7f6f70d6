range end: whole-circuit calibration with replica and comparator offsets emulated by the bench levels
.option num_threads=1
.param tstart = 200n
.include $ROOT/benches/gmc_lpf_analog.inc
.include $ROOT/benches/gmc_lpf_logic.inc

* Emulated offsets, three sigma of the 30-sample runs at tt
.param replica_sigma3 = 4.5m
.param comparator_sigma3 = 6.7m

* Offsets go 15% above three sigma, because a sigma from 30 samples is itself good to about 13%
.param offset_scale = 1.15
.param replica_vos = {offset_sign * offset_scale * replica_sigma3}
.param comparator_vos = {-offset_sign * offset_scale * comparator_sigma3}

* A replica offset adds to the step of the first search and takes from that of the second. A
* comparator offset moves the threshold that each search compares with, not its reset level.
Bstep vstep_src 0 V = {vcm_level + step_level} + {replica_vos} * (2 * v(d_pol) / {vdd} - 1)
Bthhi vth_hi_src 0 V = {vcm_level + threshold_half} + {comparator_vos} * v(d_pol) / {vdd}
Bthlo vth_lo_src 0 V = {vcm_level - threshold_half} + {comparator_vos} * (1 - v(d_pol) / {vdd})

.include $ROOT/benches/gmc_lpf_calibration.inc
.end
