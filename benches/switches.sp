switches: on-resistance times load of the reset switch and the calibration multiplexer
.option num_threads=1
.include $ROOT/build/bench/kit_cells.spice

Vsupply vdd 0 {vdd}

* bench levels, 100 Ohm sources
Vcm_src vcm_src 0 0.875
Vstep_src vstep_src 0 0.9
Vhi_src vth_hi_src 0 1.0
Vlo_src vth_lo_src 0 0.75
Rcm vcm_src vcm 100
Rstep vstep_src vstep 100
Rhi vth_hi_src vth_hi 100
Rlo vth_lo_src vth_lo 100

* control through kit buffers
Vrst_ctl rst_ctl 0 {vdd}
Vstep_ctl step_ctl 0 0
Vpol_ctl pol_ctl 0 {vdd}
Xbuf_rst rst_ctl 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Xbuf_step step_ctl 0 0 vdd vdd step sky130_fd_sc_hd__buf_2
Xbuf_pol pol_ctl 0 0 vdd vdd pol sky130_fd_sc_hd__buf_2

Xmux vcm vstep vth_hi vth_lo step pol rep_p rep_n vrst vth vdd 0 cal_mux
Xrst rep_out vrst rst vdd 0 reset_switch

* loads: replica gates, replica node, comparator
Crep_p rep_p 0 100f
Crep_n rep_n 0 100f
Crep rep_out 0 4.6p
Vclk_ctl clk_ctl 0 0
Xbuf_clk clk_ctl 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xcmp rep_out vth clk cmp_out vdd 0 comparator
Xbuf_out cmp_out 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_2

* test currents
Itest_rep 0 rep_out dc 0 ac 0
Itest_vrst 0 vrst dc 0 ac 0
Itest_vth 0 vth dc 0 ac 0
Itest_p 0 rep_p dc 0 ac 0
Itest_n 0 rep_n dc 0 ac 0

.control
set num_threads=1
op
let supply_now = v(vdd)
set supply = "$&supply_now"
set worst_rst = 0
set worst_step = 0
set worst_vth = 0
set valid = 1
destroy all

* states: pol 1 and 0, step 1 and 0
foreach polarity 1 0
  foreach stepped 1 0
    let pol_level = $polarity * $supply
    let step_level = $stepped * $supply
    alter vpol_ctl dc = $&pol_level
    alter vstep_ctl dc = $&step_level

    * on-resistances from two operating points
    op
    set base_rep = "$&v(rep_out)"
    let base = v(rep_out) - v(vrst)
    set base_rep = "$&base"
    if $polarity = 1
      let base = v(vrst) - v(vth_lo)
    else
      let base = v(vrst) - v(vth_hi)
    end
    set base_vrst = "$&base"
    if $polarity = 1
      let base = v(vth) - v(vth_hi)
    else
      let base = v(vth) - v(vth_lo)
    end
    set base_vth = "$&base"
    if $polarity = 1 and $stepped = 1
      let base = v(rep_p) - v(vstep)
    else
      let base = v(rep_p) - v(vcm)
    end
    set base_p = "$&base"
    if $polarity = 0 and $stepped = 1
      let base = v(rep_n) - v(vstep)
    else
      let base = v(rep_n) - v(vcm)
    end
    set base_n = "$&base"
    let level = v(rep_out)
    set level_rep = "$&level"
    destroy all

    alter itest_rep dc = 10e-6
    op
    let r = (v(rep_out) - v(vrst) - $base_rep) / 10e-6
    set r_rep = "$&r"
    destroy all
    alter itest_rep dc = 0

    alter itest_vrst dc = 10e-6
    op
    if $polarity = 1
      let r = (v(vrst) - v(vth_lo) - $base_vrst) / 10e-6
    else
      let r = (v(vrst) - v(vth_hi) - $base_vrst) / 10e-6
    end
    set r_vrst = "$&r"
    destroy all
    alter itest_vrst dc = 0

    alter itest_vth dc = 10e-6
    op
    if $polarity = 1
      let r = (v(vth) - v(vth_hi) - $base_vth) / 10e-6
    else
      let r = (v(vth) - v(vth_lo) - $base_vth) / 10e-6
    end
    set r_vth = "$&r"
    destroy all
    alter itest_vth dc = 0

    alter itest_p dc = 10e-6
    op
    if $polarity = 1 and $stepped = 1
      let r = (v(rep_p) - v(vstep) - $base_p) / 10e-6
    else
      let r = (v(rep_p) - v(vcm) - $base_p) / 10e-6
    end
    set r_p = "$&r"
    destroy all
    alter itest_p dc = 0

    alter itest_n dc = 10e-6
    op
    if $polarity = 0 and $stepped = 1
      let r = (v(rep_n) - v(vstep) - $base_n) / 10e-6
    else
      let r = (v(rep_n) - v(vcm) - $base_n) / 10e-6
    end
    set r_n = "$&r"
    destroy all
    alter itest_n dc = 0

    * load capacitances from the imaginary admittance at 1 MHz
    alter @itest_vrst[acmag] = 1
    ac lin 1 1e6 1e6
    let c = imag(1 / v(vrst)) / (2 * pi * 1e6)
    set c_vrst = "$&c"
    destroy all
    alter @itest_vrst[acmag] = 0

    alter @itest_vth[acmag] = 1
    ac lin 1 1e6 1e6
    let c = imag(1 / v(vth)) / (2 * pi * 1e6)
    set c_vth = "$&c"
    destroy all
    alter @itest_vth[acmag] = 0

    alter @itest_p[acmag] = 1
    ac lin 1 1e6 1e6
    let c = imag(1 / v(rep_p)) / (2 * pi * 1e6)
    set c_p = "$&c"
    destroy all
    alter @itest_p[acmag] = 0

    alter @itest_n[acmag] = 1
    ac lin 1 1e6 1e6
    let c = imag(1 / v(rep_n)) / (2 * pi * 1e6)
    set c_n = "$&c"
    destroy all
    alter @itest_n[acmag] = 0

    * products in ns, worst kept
    echo "state pol $polarity step $stepped: rep_out at $level_rep V, R_on $r_rep $r_vrst $r_vth $r_p $r_n Ohm, C $c_vrst $c_vth $c_p $c_n F"
    let t_rst = $r_rep * 4.6e-12 * 1e9
    let t_vrst = $r_vrst * $c_vrst * 1e9
    let t_vth = $r_vth * $c_vth * 1e9
    let t_p = $r_p * $c_p * 1e9
    let t_n = $r_n * $c_n * 1e9
    let worst = max(t_rst, $worst_rst)
    set worst_rst = "$&worst"
    let worst = max(max(t_vrst, t_vth), $worst_vth)
    set worst_vth = "$&worst"
    let worst = max(max(t_p, t_n), $worst_step)
    set worst_step = "$&worst"
    if $r_rep le 0 or $r_vrst le 0 or $r_vth le 0 or $r_p le 0 or $r_n le 0
      set valid = 0
    end
    destroy all
  end
end

let worst = max(max($worst_rst, $worst_step), $worst_vth)
set worst_all = "$&worst"
if $valid = 1
  echo "ron_c_rst_ns = $worst_rst"
  echo "ron_c_step_ns = $worst_step"
  echo "ron_c_vth_ns = $worst_vth"
  echo "ron_c_max_ns = $worst_all"
else
  echo "switches: a state gave no valid on-resistance, no figures"
end
.endc
.end
