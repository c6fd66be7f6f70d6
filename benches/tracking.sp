replica tracking: ramp-derived gm/C of the replica against the filter's natural frequency at one code
.option num_threads=1
.param held_code = 40
.include $ROOT/benches/gmc_lpf_analog.inc
.include $ROOT/benches/gmc_lpf_levels.inc
.include $ROOT/benches/gmc_lpf_held.inc

Vsig vin_src 0 dc {vcm_level} ac 1
Ven en_src 0 dc {vdd} pwl(0 0 100n 0 101n {vdd})

* A search-1 trial (reset to vth_lo, rising ramp) released at 3 us, then a search-2 trial
* (reset to vth_hi, falling ramp) released at 5 us, each with an 800 ns step. The measures
* below read these times.
Vpol pol_src 0 pwl(0 {vdd} 3.95u {vdd} 3.951u 0)
Vrep_rst rep_rst_src 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 3.95u 0 3.951u {vdd} 5u {vdd} 5.001u 0)
Vstep_on step_src 0 pwl(0 0 3u 0 3.001u {vdd} 3.8u {vdd} 3.801u 0 5u 0 5.001u {vdd} 5.8u {vdd} 5.801u 0)
Vcmp_clk cmp_clk_src 0 0
Vdone done_src 0 0
.include $ROOT/benches/gmc_lpf_control.inc

.control
set num_threads=1
save xdut.rep_out vstep vcm vin vout
tran 0.5n 6u 0 5n

* Both ramps, each from just before release to the held level after the step
meas tran rise_start find v(xdut.rep_out) at=2.995u > /dev/null
meas tran rise_end find v(xdut.rep_out) at=3.9u > /dev/null
meas tran fall_start find v(xdut.rep_out) at=4.995u > /dev/null
meas tran fall_end find v(xdut.rep_out) at=5.9u > /dev/null
meas tran step_high find v(vstep) at=3.4u > /dev/null
meas tran step_low find v(vcm) at=3.4u > /dev/null
let ramp_up_mv = (rise_end - rise_start) * 1e3
let ramp_down_mv = (fall_start - fall_end) * 1e3
echo "ramp_up_mv = $&ramp_up_mv"
echo "ramp_down_mv = $&ramp_down_mv"

* The replica's offset adds to one step and takes from the other, so the mean ramp is free of it
let step_mv = (step_high - step_low) * 1e3
let replica_vos_mv = step_mv * (ramp_up_mv - ramp_down_mv) / (ramp_up_mv + ramp_down_mv)
let gm_over_c = (ramp_up_mv + ramp_down_mv) / 2 / (step_mv * 800n)
let f_replica_mhz = gm_over_c / (2 * pi) / 1e6
echo "replica_vos_mv = $&replica_vos_mv"
echo "f_replica_mhz = $&f_replica_mhz"
echo "$&f_replica_mhz" > f_replica.txt

* Filter at the same code; the post script reads its pole pair and -3 dB point
ac dec 40 1k 100Meg
let response = v(vout) / v(vin)
wrdata ac_tracking.txt response
.endc
.end
