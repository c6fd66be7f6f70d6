tail DAC code sweep into the core's tail diode
.option num_threads=1
.include $ROOT/build/bench/kit_cells.spice

.param vcm_level = 0.875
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
Ven en_src 0 {vdd}
xbuf_en en_src vss vss vddd vddd en sky130_fd_sc_hd__buf_2

* Code pins, set by the sweep
Vcode5 code5_src 0 0
Vcode4 code4_src 0 0
Vcode3 code3_src 0 0
Vcode2 code2_src 0 0
Vcode1 code1_src 0 0
Vcode0 code0_src 0 0
Vhalf half_src 0 0
Rcode5 code5_src code5 100
Rcode4 code4_src code4 100
Rcode3 code3_src code3 100
Rcode2 code2_src code2 100
Rcode1 code1_src code1 100
Rcode0 code0_src code0 100
Rhalf half_src half 100

* Bias, DAC and the core's tail line, sensed by Vsense
xbias iref en vbp vdda vss bias_mirror
xdac vbp code5 code4 code3 code2 code1 code0 half vss itail_dac rep_tail vdda vss cal_dac
Vsense itail_dac itail 0
xcore vin vout vcm vcm vcm rep_out itail rep_tail vdda vss gmc_core

* Core inputs at vcm; the replica output is held by a stand-in for the closed reset switch
Vcm vcm_src 0 {vcm_level}
Rcm vcm_src vcm 100
Rin vcm_src vin 1k
Rreset vcm_src rep_out 2k

.control
set num_threads=1
save i(vsense)

* Current at every code in half units (index 2 code + half)
let supply = supply_level
let current = vector(128)
let index = 0
while index lt 128
  let rest = floor(index / 2)
  let level = (index - 2 * rest) * supply
  alter vhalf dc = $&level
  let weight = 32
  foreach pin code5 code4 code3 code2 code1 code0
    let bit = floor(rest / weight)
    let rest = rest - bit * weight
    let weight = weight / 2
    let level = bit * supply
    alter v$pin dc = $&level
  end

  * A failed operating point leaves the -1 in place and fails the checks below.
  let current[index] = -1
  destroy all
  op
  let current[index] = i(vsense)
  let index = index + 1
end

if vecmin(current) lt 1u
  echo "operating point missing or DAC off"
  quit 1
end

* Unit of this corner and the step figures
let dac_i0 = current[0]
let dac_i63 = current[126]
let unit = (dac_i63 - dac_i0) / 63
let whole_step = vector(63)
let half_step = vector(64)
let half_unit_step = vector(127)
let code = 0
while code lt 64
  let half_step[code] = (current[2 * code + 1] - current[2 * code]) / unit
  if code lt 63
    let whole_step[code] = (current[2 * code + 2] - current[2 * code]) / unit
  end
  let code = code + 1
end
let index = 0
while index lt 127
  let half_unit_step[index] = current[index + 1] - current[index]
  let index = index + 1
end

* The half step farthest from one half is reported.
let half_high = vecmax(half_step)
let half_low = vecmin(half_step)
let half_step_lsb = half_low
if half_high - 0.5 gt 0.5 - half_low
  let half_step_lsb = half_high
end

let dac_i0_ua = dac_i0 * 1e6
let dac_i63_ua = dac_i63 * 1e6
let dac_min_step_lsb = vecmin(whole_step)
let dac_max_step_lsb = vecmax(whole_step)
let falling = half_unit_step lt 0
let dac_nonmonotonic = mean(falling) * 127
echo "dac_i0_ua = $&dac_i0_ua"
echo "dac_i63_ua = $&dac_i63_ua"
echo "dac_min_step_lsb = $&dac_min_step_lsb"
echo "dac_max_step_lsb = $&dac_max_step_lsb"
echo "dac_nonmonotonic = $&dac_nonmonotonic"
echo "half_step_lsb = $&half_step_lsb"
.endc
.end
