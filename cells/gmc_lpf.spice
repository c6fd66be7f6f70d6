* gmc_lpf: calibrated gm-C lowpass, analog top
.subckt gmc_lpf vdd vss vin vout vcm vstep vth_hi vth_lo iref en
+ code5 code4 code3 code2 code1 code0 half rep_rst step pol cmp_clk done cmp_out

* Bias and tail DAC
xbias iref en vbp vdd vss bias_mirror
xdac vbp code5 code4 code3 code2 code1 code0 half done itail rep_tail vdd vss cal_dac

* Filter, replica and their capacitors
xcore vin vout vcm rep_p rep_n rep_out itail rep_tail vdd vss gmc_core

* Replica inputs, reset level and threshold
xmux vcm vstep vth_hi vth_lo step pol rep_p rep_n vrst vth vdd vss cal_mux
xreset rep_out vrst rep_rst vdd vss reset_switch

* Ramp decision
xcmp rep_out vth cmp_clk cmp_out vdd vss comparator

* Routing between the blocks
Cw_vbp vbp vss 10f $ estimated wire load
Cw_itail itail vss 20f $ estimated wire load, DAC to the core's tail diode
Cw_rep_tail rep_tail vss 20f $ estimated wire load, beside itail
Cw_rep_p rep_p vss 10f $ estimated wire load
Cw_rep_n rep_n vss 10f $ estimated wire load
Cw_rep_out rep_out vss 10f $ estimated wire load, core to reset switch and comparator
Cw_vrst vrst vss 5f $ estimated wire load
Cw_vth vth vss 5f $ estimated wire load
.ends gmc_lpf
