* Replica control pins through kit buffers, from bench sources that the includer defines
* (rep_rst_src, step_src, pol_src, cmp_clk_src, done_src)
xbuf_rep_rst rep_rst_src vss vss vddd vddd rep_rst sky130_fd_sc_hd__buf_2
xbuf_step step_src vss vss vddd vddd step sky130_fd_sc_hd__buf_2
xbuf_pol pol_src vss vss vddd vddd pol sky130_fd_sc_hd__buf_2
xbuf_cmp_clk cmp_clk_src vss vss vddd vddd cmp_clk sky130_fd_sc_hd__buf_2
xbuf_done done_src vss vss vddd vddd done_pin sky130_fd_sc_hd__buf_2
