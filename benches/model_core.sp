model blocks: the whole part held by sources, transconductances, node admittances and replica currents by code
.option num_threads=1

* The part is placed first, exactly as the whole bench places it, so that a mismatch sample
* draws the same devices here as in the whole circuit's calibration.
.include $ROOT/benches/gmc_lpf_analog.inc
.include $ROOT/benches/gmc_lpf_levels.inc
.csparam supply_level = {vdd}

Ven en_src 0 {vdd}
Vin_src vin_src 0 {vcm_level}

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

* Replica in its ramp state: reset open, strobe low, done low; step and pol set by the control
Vrep_rst rep_rst_src 0 0
Vstep_control step_src 0 0
Vpol pol_src 0 0
Vcmp_clk cmp_clk_src 0 0
Vdone done_src 0 0
.include $ROOT/benches/gmc_lpf_control.inc

* Filter nodes held at the levels that the filter's own loop gives them, and the replica output
* held at vcm, each with an AC excitation that the control section switches on one group at a
* time. n1 is inside the core and is reached by name. The filter's holds go through resistors
* that the control section opens for a first operating point, since the transconductors'
* offsets move n1 by ten millivolts or more, and an input pair away from balance has less gm.
* The multiplexer drives the replica's inputs from the bench levels, as in a trial.
Vin vin 0 dc {vcm_level} ac 0
Vn1 n1_hold 0 dc {vcm_level} ac 0
Rn1 n1_hold xdut.xcore.n1 1e12
Vout vout_hold 0 dc {vcm_level} ac 0
Rout vout_hold vout 1e12
Vrep_out xdut.rep_out 0 dc {vcm_level} ac 0

.control
set num_threads=1
set low_f = 1k
set high_f = 2Meg

* DAC words sampled by the model's gm-per-code curve, lowest to highest
foreach word 0 12 18 24 30 48 63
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
  alter Vstep_control dc = 0
  alter Vpol dc = 0

  * The filter's own levels, then held there
  alter rn1 = 1e12
  alter rout = 1e12
  op
  let n1_level = v(xdut.xcore.n1)
  let out_level = v(vout)
  set n1_level = "$&n1_level"
  set out_level = "$&out_level"
  destroy
  alter Vn1 dc = $n1_level
  alter Vout dc = $out_level
  alter rn1 = 1e-2
  alter rout = 1e-2

  * Tail current of the next stage, which copies the filter's tail line, and the replica's
  * output current at vcm with no step
  op
  let itail_a = -i(vddl)
  let rep_dc = i(vrep_out)
  set itail = $&itail_a
  set rep_dc = $&rep_dc

  * Replica output current at vcm with the up step (pol high) and with the down step. Its
  * droop is linear over the ramp, so the output conductance from the AC run covers the rest.
  alter Vstep_control dc = $&supply_level
  foreach input 1 2
    if $input = 1
      alter Vpol dc = $&supply_level
    else
      alter Vpol dc = 0
    end
    op
    let current = i(vrep_out)
    echo "ramp $word $input $&current" >> model_core.txt
    destroy
  end
  alter Vstep_control dc = 0
  alter Vpol dc = 0

  * Excitations in three groups. The replica and the filter share only the tail line, so the
  * replica output goes with n1. Each sweep has three points and the first and last are read.
  foreach group 1 2 3
    if $group = 1
      alter vin acmag = 1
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
    foreach source vin vn1 vrep_out vout
      alter $source acmag = 0
    end
  end
  echo "tail $word $itail $rep_dc" >> model_core.txt
  echo "levels $word $n1_level $out_level" >> model_core.txt
  destroy all
end
.endc
.end
