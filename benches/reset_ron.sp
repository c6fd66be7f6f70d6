reset_switch: on-resistance times the 4.6 pF held node over the reset levels
.option num_threads=1
.include $ROOT/build/bench/kit_cells.spice

Vsupply vdd 0 {vdd}
Vlevel b 0 0.875

* rst held high through a kit buffer
Vrst_ctl rst_ctl 0 {vdd}
Xbuf_rst rst_ctl 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* two switches on one level, the second with 10 uA drawn from its held node
Xbase a_base b rst vdd 0 reset_switch
Xprobe a_probe b rst vdd 0 reset_switch
Iprobe a_probe 0 10u

.control
set num_threads=1

* from the lower reset level to the upper one, vcm -/+ 125 mV
dc vlevel 0.75 1.0 0.005
let r_on = (v(a_base) - v(a_probe)) / 10e-6
let last = length(r_on) - 1
let r_levels = max(r_on[0], r_on[last])
let ron_c = r_levels * 4.6e-12 * 1e9
let ron_c_range = vecmax(r_on) * 4.6e-12 * 1e9
set ron_c = "$&ron_c"
set ron_c_range = "$&ron_c_range"
if vecmin(r_on) gt 0
  echo "ron_c_ns = $ron_c"
  echo "ron_c_range_ns = $ron_c_range"
else
  echo "reset_ron: no valid on-resistance over the levels, no figures"
end
.endc
.end
