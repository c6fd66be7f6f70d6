whole circuit: output noise at the frozen code
.option num_threads=1
* KLU gives wrong .noise results, so the sparse solver is named
.option sparse
.include $ROOT/benches/gmc_lpf_analog.inc
.include $ROOT/benches/gmc_lpf_levels.inc
.include $ROOT/benches/gmc_lpf_frozen.inc

Vsig vin_src 0 dc {vcm_level} ac 1

.control
set num_threads=1
noise v(vout) vsig dec 20 10k 10Meg
setplot noise2
let vn_uv = onoise_total * 1e6
echo "vn_uv = $&vn_uv"
.endc
.end
