* gmc_lpf as the logic leaves it after done: code held, replica in reset, step off, second polarity
.include $ROOT/benches/gmc_lpf_held.inc
Ven en_src 0 {vdd}
Vrep_rst rep_rst_src 0 {vdd}
Vstep_control step_src 0 0
Vpol pol_src 0 0
Vcmp_clk cmp_clk_src 0 0
xbuf_rep_rst rep_rst_src vss vss vddd vddd rep_rst sky130_fd_sc_hd__buf_2
xbuf_step step_src vss vss vddd vddd step sky130_fd_sc_hd__buf_2
xbuf_pol pol_src vss vss vddd vddd pol sky130_fd_sc_hd__buf_2
xbuf_cmp_clk cmp_clk_src vss vss vddd vddd cmp_clk sky130_fd_sc_hd__buf_2
