mux_ron_c: on-resistance times load of every calibration multiplexer path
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
Vstep_ctl step_ctl 0 0
Vpol_ctl pol_ctl 0 {vdd}
Xbuf_step step_ctl 0 0 vdd vdd step sky130_fd_sc_hd__buf_2
Xbuf_pol pol_ctl 0 0 vdd vdd pol sky130_fd_sc_hd__buf_2

Xmux vcm vstep vth_hi vth_lo step pol rep_p rep_n vrst vth vdd 0 cal_mux

* Loads: the replica's input gates, C_rep behind the closed reset switch, and one side of the
* comparator's input pair, on and conducting as it is while it decides
Crep_p rep_p 0 100f
Crep_n rep_n 0 100f
Crep vrst 0 4.6p
Xcmp_in vdd vth 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* test currents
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
set worst_vth = 0
set worst_rep = 0
set valid = 1
destroy all

* states: pol 1 and 0, step 1 and 0
foreach polarity 1 0
  foreach stepped 1 0
    let pol_level = $polarity * $supply
    let step_level = $stepped * $supply
    alter vpol_ctl dc = $&pol_level
    alter vstep_ctl dc = $&step_level

    * Each output's source node: pol 1 selects vth_lo for vrst and vth_hi for vth, and step
    * puts vstep on rep_p when pol is 1 and on rep_n when pol is 0.
    if $polarity = 1
      set rst_source = vth_lo
      set vth_source = vth_hi
    else
      set rst_source = vth_hi
      set vth_source = vth_lo
    end
    set p_source = vcm
    set n_source = vcm
    if $stepped = 1
      if $polarity = 1
        set p_source = vstep
      else
        set n_source = vstep
      end
    end

    * on-resistance from two operating points, 10 uA apart
    foreach path 1 2 3 4
      if $path = 1
        set output = vrst
        set source = $rst_source
        set test = itest_vrst
      end
      if $path = 2
        set output = vth
        set source = $vth_source
        set test = itest_vth
      end
      if $path = 3
        set output = rep_p
        set source = $p_source
        set test = itest_p
      end
      if $path = 4
        set output = rep_n
        set source = $n_source
        set test = itest_n
      end
      op
      let drop = v($output) - v($source)
      set base = "$&drop"
      destroy all
      alter $test dc = 10e-6
      op
      let r = (v($output) - v($source) - $base) / 10e-6
      set r_$output = "$&r"
      destroy all
      alter $test dc = 0

      * load from the imaginary admittance at 1 MHz
      alter $test acmag = 1
      ac lin 1 1e6 1e6
      let c = imag(1 / v($output)) / (2 * pi * 1e6)
      set c_$output = "$&c"
      destroy all
      alter $test acmag = 0
    end

    echo "state pol $polarity step $stepped: R_on $r_vrst $r_vth $r_rep_p $r_rep_n Ohm, C $c_vrst $c_vth $c_rep_p $c_rep_n F"
    let t = $r_vrst * $c_vrst * 1e9
    let worst = max(t, $worst_rst)
    set worst_rst = "$&worst"
    let t = $r_vth * $c_vth * 1e9
    let worst = max(t, $worst_vth)
    set worst_vth = "$&worst"
    let t = max($r_rep_p * $c_rep_p, $r_rep_n * $c_rep_n) * 1e9
    let worst = max(t, $worst_rep)
    set worst_rep = "$&worst"
    if $r_vrst le 0 or $r_vth le 0 or $r_rep_p le 0 or $r_rep_n le 0
      set valid = 0
    end
    destroy all
  end
end

let worst = max(max($worst_rst, $worst_vth), $worst_rep)
set worst_all = "$&worst"
if $valid = 1
  echo "ron_c_vrst_ns = $worst_rst"
  echo "ron_c_vth_ns = $worst_vth"
  echo "ron_c_rep_ns = $worst_rep"
  echo "ron_c_max_ns = $worst_all"
else
  echo "mux_ron_c: a state gave no valid on-resistance, no figures"
end
.endc
.end
