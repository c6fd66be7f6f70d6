whole circuit: calibration transient and supply current with the code frozen
.option num_threads=1
.param tstart = 200n
.include $ROOT/benches/gmc_lpf_analog.inc
.include $ROOT/benches/gmc_lpf_levels.inc
.include $ROOT/benches/gmc_lpf_logic.inc

.include $ROOT/benches/gmc_lpf_calibration.inc
.end
