bias start-up: tail current settling from en, code 14
.option num_threads=1
* Trapezoidal integration leaves a step-to-step ringing of about 0.1% on the sensed current
* at ss, which is half the settling band, so gear is used here.
.option method=gear
.include $ROOT/build/bench/kit_cells.spice

.param vcm_level = 0.875
.param t_enable = 100n
.csparam supply_level = {vdd}

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vss vss 0 0

* Reference current
Iref 0 iref 5u
Rref iref 0 10Meg
Cref iref 0 1p

* Enable through a kit buffer
Ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vdd})
xbuf_en en_src vss vss vddd vddd en sky130_fd_sc_hd__buf_2

* Code 14 (001110) leaves reset together with en. It is below the typical calibrated code of
* 20, so the tail line settles on less current than in use.
Vcode5 code5_src 0 0
Vcode4 code4_src 0 0
Vcode3 code3_src 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vdd})
Vcode2 code2_src 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vdd})
Vcode1 code1_src 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vdd})
Vcode0 code0_src 0 0
Vhalf half_src 0 0
Rcode5 code5_src code5 100
Rcode4 code4_src code4 100
Rcode3 code3_src code3 100
Rcode2 code2_src code2 100
Rcode1 code1_src code1 100
Rcode0 code0_src code0 100
Rhalf half_src half 100

* Bias, DAC and the core's tail line
xbias iref en vbp vdda vss bias_mirror
xdac vbp code5 code4 code3 code2 code1 code0 half vss itail rep_tail vdda vss cal_dac
xcore vin vout vcm vcm vcm rep_out itail rep_tail vdda vss gmc_core

* The tail line settles after the DAC current does, because its gates charge through the
* diode, so one more tail part on the line is sensed (drain near a tail's own level).
Xsense_tail sense_drain itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Vsense tail_level sense_drain 0
Vtail_level tail_level 0 0.13

* Core inputs at vcm
Vcm vcm_src 0 {vcm_level}
Rcm vcm_src vcm 100
Rin vcm_src vin 1k

* Replica output held at vcm by the reset switch, closed through a kit buffer as the logic holds it
Vrep_rst rep_rst_src 0 {vdd}
xbuf_rep_rst rep_rst_src vss vss vddd vddd rep_rst sky130_fd_sc_hd__buf_2
xreset rep_out vcm rep_rst vdda vss reset_switch

.control
set num_threads=1
save i(vsense) en
tran 1n 5u 0 2n

* Final current and a check that the run was long enough
let last = length(time) - 1
let final = i(vsense)[last]
let late = time gt 4u
let drift = vecmax(late * abs(i(vsense) / final - 1))
if drift gt 0.0005
  echo "tail current still moving at the end of the run"
  quit 1
end
if final lt 0.5u
  echo "tail current did not start"
  quit 1
end

* Settling time from en at the cell pin
let below = v(en) lt supply_level / 2
let t_en = vecmin(time + below)
let outside = abs(i(vsense) / final - 1) gt 0.002
let t_out = vecmax(outside * time)
let t_settle_us = (t_out - t_en) * 1e6
let tail_part_ua = final * 1e6
echo "t_settle_us = $&t_settle_us"
echo "tail_part_ua = $&tail_part_ua"
.endc
.end
