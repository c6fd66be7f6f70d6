bias_unit_ratio: unit PMOS current from vbp against the current into iref
.option num_threads=1
.include $ROOT/build/bench/kit_cells.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* Reference current as the specification gives it, sensed at the pin
Iref 0 iref_src 5u
Rref iref_src 0 10Meg
Cref iref_src 0 1p
Vpin iref_src iref 0

Ven_src en_src 0 {vdd}
Xbuf_en en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2

Xbias iref en vbp vdd vss bias_mirror

* One DAC unit with its drain held at vbp, so the copy sees the diode's own source-drain voltage
Xunit unit_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Eunit unit_drain 0 vbp 0 1

.control
set num_threads=1
op

* Design value 3/23: three reference copies into the 23 units of the diode
let ratio = i(eunit) / i(vpin)
let unit_error_pct = 100 * (ratio * 23 / 3 - 1)
let vbp_v = v(vbp)
let unit_ua = i(eunit) * 1e6
echo "unit_error_pct = $&unit_error_pct"
echo "vbp_v = $&vbp_v"
echo "unit_ua = $&unit_ua"
.endc
.end
