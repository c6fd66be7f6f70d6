* gmc_lpf as the logic leaves it after done: code held, replica in reset, step off, second polarity
.include $ROOT/benches/gmc_lpf_held.inc
Ven en_src 0 {vdd}
Vrep_rst rep_rst_src 0 {vdd}
Vstep_control step_src 0 0
Vpol pol_src 0 0
Vcmp_clk cmp_clk_src 0 0
Vdone done_src 0 {vdd}
.include $ROOT/benches/gmc_lpf_control.inc
