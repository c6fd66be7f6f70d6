model blocks: tail DAC and gmc_core, transconductances, node admittances and replica offset by code
.option num_threads=1
.include $ROOT/build/bench/kit_cells.spice
.param vcm_level = 0.875
.csparam supply_level = {vdd}

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vss vss 0 0

* Reference current and enable
Iref 0 iref 5u
Rref iref 0 10Meg
Cref iref 0 1p
Ven en_src 0 {vdd}
xbuf_en en_src vss vss vddd vddd en sky130_fd_sc_hd__buf_2

* Code pins through kit buffers; the control section sets the sources
Vcode5 code5_src 0 0
Vcode4 code4_src 0 0
Vcode3 code3_src 0 0
Vcode2 code2_src 0 0
Vcode1 code1_src 0 0
Vcode0 code0_src 0 0
Vhalf half_src 0 0
xbuf_code5 code5_src vss vss vddd vddd code5 sky130_fd_sc_hd__buf_2
xbuf_code4 code4_src vss vss vddd vddd code4 sky130_fd_sc_hd__buf_2
xbuf_code3 code3_src vss vss vddd vddd code3 sky130_fd_sc_hd__buf_2
xbuf_code2 code2_src vss vss vddd vddd code2 sky130_fd_sc_hd__buf_2
xbuf_code1 code1_src vss vss vddd vddd code1 sky130_fd_sc_hd__buf_2
xbuf_code0 code0_src vss vss vddd vddd code0 sky130_fd_sc_hd__buf_2
xbuf_half half_src vss vss vddd vddd half sky130_fd_sc_hd__buf_2

* DAC into the core's tail diode, sensed by a zero source
xbias iref en vbp vdda vss bias_mirror
xdac vbp code5 code4 code3 code2 code1 code0 half vss itail_dac rep_tail vdda vss cal_dac
Vsense itail_dac itail 0
Cw_itail itail vss 20f $ estimated wire load, as in gmc_lpf

* Every transconductor output held at vcm, every input at vcm, each with an AC excitation that
* the control section switches on one at a time. n1 is inside the core and is reached by name.
Vin vin 0 dc {vcm_level} ac 0
Vcm vcm 0 {vcm_level}
Vn1 xcore.n1 0 dc {vcm_level} ac 0
Vout vout 0 dc {vcm_level} ac 0
Vrep_p rep_p 0 dc {vcm_level} ac 0
Vrep_n rep_n 0 {vcm_level}
Vrep_out rep_out 0 dc {vcm_level} ac 0
xcore vin vout vcm rep_p rep_n rep_out itail rep_tail vdda vss gmc_core

* rep_out also carries the reset switch (open) and the comparator (strobe low), as in gmc_lpf
Vrst_level vrst 0 {vcm_level}
Vrep_rst rep_rst 0 0
Vth vth 0 {vcm_level}
Vcmp_clk cmp_clk 0 0
xreset rep_out vrst rep_rst vdda vss reset_switch
xcmp rep_out vth cmp_clk cmp_out vdda vss comparator
Cw_rep_out rep_out vss 10f $ estimated wire load, as in gmc_lpf

* Next stage on vout, as in the whole-circuit benches
Vddl vddl 0 {vdd}
xload vout load_out load_out itail vddl vss ota
Cload_out load_out 0 1p

.control
set num_threads=1
set low_f = 1k
set high_f = 2Meg

* DAC words sampled by the model's gm-per-code curve, lowest to highest
foreach word 0 6 12 18 24 30 36 42 48 54 63
  let bits = vector(6)
  let bits[5] = floor($word / 32)
  let bits[4] = floor($word / 16) - 2 * floor($word / 32)
  let bits[3] = floor($word / 8) - 2 * floor($word / 16)
  let bits[2] = floor($word / 4) - 2 * floor($word / 8)
  let bits[1] = floor($word / 2) - 2 * floor($word / 4)
  let bits[0] = $word - 2 * floor($word / 2)
  foreach pin 0 1 2 3 4 5
    let level = bits[$pin] * supply_level
    alter Vcode$pin dc = $&level
  end
  alter Vhalf dc = 0

  * Tail current and replica offset current at vcm
  op
  let itail_a = i(vsense)
  let rep_dc = i(vrep_out)
  set itail = $&itail_a
  set rep_dc = $&rep_dc

  * Excitations in three groups. The replica and the filter share only the tail line, so one of
  * each is excited at a time. Each sweep has three points and the first and last are read.
  foreach group 1 2 3
    if $group = 1
      alter vin acmag = 1
      alter vrep_p acmag = 1
    end
    if $group = 2
      alter vn1 acmag = 1
      alter vrep_out acmag = 1
    end
    if $group = 3
      alter vout acmag = 1
    end
    ac lin 3 $low_f $high_f
    foreach point 0 2
      let f = real(frequency[$point])
      let y_n1_re = real(i(vn1)[$point])
      let y_n1_im = imag(i(vn1)[$point])
      let y_out_re = real(i(vout)[$point])
      let y_out_im = imag(i(vout)[$point])
      let y_rep_re = real(i(vrep_out)[$point])
      let y_rep_im = imag(i(vrep_out)[$point])
      echo "admittance $word $group $&f $&y_n1_re $&y_n1_im $&y_out_re $&y_out_im $&y_rep_re $&y_rep_im" >> model_core.txt
    end
    destroy
    foreach source vin vrep_p vn1 vrep_out vout
      alter $source acmag = 0
    end
  end
  echo "tail $word $itail $rep_dc" >> model_core.txt
  destroy all
end
.endc
.end
