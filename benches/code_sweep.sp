code sweep: tail current and transconductance at every DAC code, in half units
.option num_threads=1
.include $ROOT/build/bench/kit_cells.spice

.param vcm_level = 0.875
.csparam supply_level = {vdd}

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vss vss 0 0

* Bench levels
Vcm vcm_src 0 {vcm_level}
Rcm vcm_src vcm 100

* Reference current
Iref 0 iref 5u
Rref iref 0 10Meg
Cref iref 0 1p

* Enable through a kit buffer
Ven en_src 0 {vdd}
xbuf_en en_src vss vss vddd vddd en sky130_fd_sc_hd__buf_2

* Code pins through kit buffers, set by the sweep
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

* Bias, DAC and the core, with the tail line sensed by Vsense
xbias iref en vbp vdda vss bias_mirror
xdac vbp code5 code4 code3 code2 code1 code0 half vss itail_dac rep_tail vdda vss cal_dac
Vsense itail_dac itail 0
xcore vin vout vcm rep_p rep_n rep_out itail rep_tail vdda vss gmc_core

* Replica: AC on rep_p, output held at vcm
Vrep_p rep_p 0 dc {vcm_level} ac 1
Vrep_n rep_n 0 {vcm_level}
Vrep_out rep_out 0 {vcm_level}

* Filter's first transconductor: AC on vin, its output n1 and vout held at vcm
Vin vin 0 dc {vcm_level} ac 1
Vout vout 0 {vcm_level}
Vn1 xcore.n1 0 {vcm_level}

* Next stage: one unit transconductor input, as a follower into 1 pF, biased from the tail line
Vddl vddl 0 {vdd}
xload vout load_out load_out itail vddl vss ota
Cload_out load_out 0 1p

.control
set num_threads=1

* Every point in half units (index 2 code + half), in order of tail current
let supply = supply_level
let code_point = vector(128)
let half_point = vector(128)
let tail_current = vector(128) * 0 - 1
let gm_replica = vector(128) * 0 - 1
let gm_filter = vector(128) * 0 - 1
let index = 0
while index lt 128
  let rest = floor(index / 2)
  let code_point[index] = rest
  let half_point[index] = index - 2 * rest
  let level = half_point[index] * supply
  alter vhalf dc = $&level
  let weight = 32
  foreach pin code5 code4 code3 code2 code1 code0
    let bit = floor(rest / weight)
    let rest = rest - bit * weight
    let weight = weight / 2
    let level = bit * supply
    alter v$pin dc = $&level
  end

  * Each analysis starts from an empty plot list, so a failed one leaves its -1 in place
  * rather than a value read from an earlier plot.
  destroy all
  op
  let tail_current[index] = i(vsense)
  destroy all
  ac lin 1 1k 1k
  let gm_replica[index] = real(i(vrep_out))
  let gm_filter[index] = real(i(vn1))
  let index = index + 1
end
destroy all

if vecmin(tail_current) lt 1u
  echo "code_sweep: operating point missing or DAC off"
  quit 1
end
if vecmin(gm_replica) le 0
  echo "code_sweep: replica transconductance missing"
  quit 1
end
if vecmin(gm_filter) le 0
  echo "code_sweep: filter transconductance missing"
  quit 1
end

* Table for the sweep script
setplot new
let point = vector(128)
setscale point
let code_column = const.code_point
let half_column = const.half_point
let itail_column = const.tail_current
let gm_column = const.gm_replica
let gm_ota1_column = const.gm_filter
set wr_singlescale
wrdata code_sweep.txt code_column half_column itail_column gm_column gm_ota1_column
setplot const

* Steps between neighbouring points; a step that does not rise is non-monotonic
let replica_relative = vector(127)
let nonmonotonic_steps = 0
let ota1_nonmonotonic_steps = 0
let itail_nonmonotonic_steps = 0
let index = 0
while index lt 127
  let replica_step = gm_replica[index + 1] - gm_replica[index]
  let replica_relative[index] = replica_step / gm_replica[index] * 100
  if replica_step le 0
    let nonmonotonic_steps = nonmonotonic_steps + 1
  end
  if gm_filter[index + 1] le gm_filter[index]
    let ota1_nonmonotonic_steps = ota1_nonmonotonic_steps + 1
  end
  if tail_current[index + 1] le tail_current[index]
    let itail_nonmonotonic_steps = itail_nonmonotonic_steps + 1
  end
  let index = index + 1
end
let steps = length(replica_relative)
let least_step_pct = vecmin(replica_relative)
let largest_step_pct = vecmax(replica_relative)
let gm_code0_us = gm_replica[0] * 1e6
let gm_code63_us = gm_replica[126] * 1e6
let ota1_gm_code0_us = gm_filter[0] * 1e6
let ota1_gm_code63_us = gm_filter[126] * 1e6
let itail_code0_ua = tail_current[0] * 1e6
let itail_code63_ua = tail_current[126] * 1e6
echo "steps = $&steps"
echo "nonmonotonic_steps = $&nonmonotonic_steps"
echo "ota1_nonmonotonic_steps = $&ota1_nonmonotonic_steps"
echo "itail_nonmonotonic_steps = $&itail_nonmonotonic_steps"
echo "least_step_pct = $&least_step_pct"
echo "largest_step_pct = $&largest_step_pct"
echo "gm_code0_us = $&gm_code0_us"
echo "gm_code63_us = $&gm_code63_us"
echo "ota1_gm_code0_us = $&ota1_gm_code0_us"
echo "ota1_gm_code63_us = $&ota1_gm_code63_us"
echo "itail_code0_ua = $&itail_code0_ua"
echo "itail_code63_ua = $&itail_code63_ua"
.endc
.end
