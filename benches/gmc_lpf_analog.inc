* gmc_lpf between its bench levels and its next stage
* The deck drives vin_src, en_src and the logic pins (code5 to code0, half, rep_rst, step, pol, cmp_clk),
* and drives vstep_src, vth_hi_src and vth_lo_src (gmc_lpf_levels.inc).
.include $ROOT/build/bench/kit_cells.spice
.include $ROOT/cells/gmc_lpf.spice

.param vcm_level = 0.875
.param step_level = 0.025
* Half the ramp at 2.0 MHz (125.6 mV), lowered 4.4% so that the cutoff read without quantization
* over the corners, crossings and offset cases centres on 2.0 MHz with every block extracted
.param threshold_half = 0.1201

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vss vss 0 0

* Bench levels, with the step and threshold sources on the _src nodes (gmc_lpf_levels.inc)
Vcm vcm_src 0 {vcm_level}
Rcm vcm_src vcm 100
Rstep vstep_src vstep 100
Rthhi vth_hi_src vth_hi 100
Rthlo vth_lo_src vth_lo 100

* Reference current
Iref 0 iref 5u
Rref iref 0 10Meg
Cref iref 0 1p

* Signal input
Rin vin_src vin 1k

* Enable through a kit buffer
xbuf_en en_src vss vss vddd vddd en sky130_fd_sc_hd__buf_2

* Device under test
xdut vdda vss vin vout vcm vstep vth_hi vth_lo iref en
+ code5 code4 code3 code2 code1 code0 half rep_rst step pol cmp_clk done_pin cmp_out gmc_lpf

* Next stage: one unit transconductor input, as a follower into 1 pF, biased from the filter's tail line
Vddl vddl 0 {vdd}
xload vout load_out load_out xdut.itail vddl vss ota
Cload_out load_out 0 1p
