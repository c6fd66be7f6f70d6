whole circuit: calibration transient going on into a 400 kHz tone with the frozen code
.option num_threads=1
.param tstart = 200n
.param tone_start = 15u
.param tone_amplitude = 0.025
.include $ROOT/benches/gmc_lpf_analog.inc
.include $ROOT/benches/gmc_lpf_levels.inc
.include $ROOT/benches/gmc_lpf_logic.inc

* 50 mVpp from vcm, starting after done; the logic holds the code
Vsig vin_src 0 dc {vcm_level} sin({vcm_level} {tone_amplitude} 400k {tone_start})

.control
set num_threads=1
save done vout
tran 0.5n 30.2u 17.5u 2n

if v(done)[0] lt 0.9
  echo "calibration did not finish before the record"
  quit 1
end

* Five whole periods of the settled output
wrdata thd.txt v(vout)
.endc
.end
