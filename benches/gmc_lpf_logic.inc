* Calibration logic through d_cosim and kit interface cells
* The deck sets tstart, the release of reset. en rises with rst_n.
Vrst rst_src 0 pwl(0 0 {tstart} 0 {tstart + 1n} {vdd})
Ven en_src 0 pwl(0 0 {tstart} 0 {tstart + 1n} {vdd})
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
xbuf_rst rst_src vss vss vddd vddd rst_b sky130_fd_sc_hd__buf_2
xbuf_clk clk_src vss vss vddd vddd clk_b sky130_fd_sc_hd__buf_2

* Calibration logic
aadc [clk_b rst_b cmp_b] [clk_d rst_d cmp_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acal [clk_d rst_d cmp_d]
+ [l_code5 l_code4 l_code3 l_code2 l_code1 l_code0 l_half l_rep_rst l_step l_pol l_cmp_clk l_done l_cal_err]
+ null gmc_cal_logic
* ngspice keeps the case of quoted text on a code model's .model line only where the line holds a
* single quoted string, so the path stands alone there and the other parameters follow.
.model gmc_cal_logic d_cosim sim_args=["$ROOT/build/rtl/gmc_cal_cosim.vvp"]
+ simulation="ivlng" delay=1p
adac [l_code5 l_code4 l_code3 l_code2 l_code1 l_code0 l_half l_rep_rst l_step l_pol l_cmp_clk l_done l_cal_err]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_rep_rst d_step d_pol d_cmp_clk done cal_err]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n

* Logic outputs through kit buffers
xbuf_code5 d_code5 vss vss vddd vddd code5 sky130_fd_sc_hd__buf_2
xbuf_code4 d_code4 vss vss vddd vddd code4 sky130_fd_sc_hd__buf_2
xbuf_code3 d_code3 vss vss vddd vddd code3 sky130_fd_sc_hd__buf_2
xbuf_code2 d_code2 vss vss vddd vddd code2 sky130_fd_sc_hd__buf_2
xbuf_code1 d_code1 vss vss vddd vddd code1 sky130_fd_sc_hd__buf_2
xbuf_code0 d_code0 vss vss vddd vddd code0 sky130_fd_sc_hd__buf_2
xbuf_half d_half vss vss vddd vddd half sky130_fd_sc_hd__buf_2
xbuf_rep_rst d_rep_rst vss vss vddd vddd rep_rst sky130_fd_sc_hd__buf_2
xbuf_step d_step vss vss vddd vddd step sky130_fd_sc_hd__buf_2
xbuf_pol d_pol vss vss vddd vddd pol sky130_fd_sc_hd__buf_2
xbuf_cmp_clk d_cmp_clk vss vss vddd vddd cmp_clk sky130_fd_sc_hd__buf_2
xbuf_done done vss vss vddd vddd done_pin sky130_fd_sc_hd__buf_2
xbuf_cmp_out cmp_out vss vss vddd vddd cmp_b sky130_fd_sc_hd__buf_2
