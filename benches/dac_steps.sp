tail DAC steps alone: current into a tail diode at every code and half code
.option num_threads=1
.include $ROOT/build/bench/kit_cells.spice

.csparam supply_level = {vdd}

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vss vss 0 0

* Unit bias: one unit diode on the typical unit current, 3 iref/23 with iref at 5 uA
Iunit vbp 0 {3 * 5u / 23}
Xdiode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Code pins and done through kit buffers, done low as during calibration
Vcode5 code5_src 0 0
Vcode4 code4_src 0 0
Vcode3 code3_src 0 0
Vcode2 code2_src 0 0
Vcode1 code1_src 0 0
Vcode0 code0_src 0 0
Vhalf half_src 0 0
Vdone done_src 0 0
xbuf5 code5_src vss vss vddd vddd code5 sky130_fd_sc_hd__buf_2
xbuf4 code4_src vss vss vddd vddd code4 sky130_fd_sc_hd__buf_2
xbuf3 code3_src vss vss vddd vddd code3 sky130_fd_sc_hd__buf_2
xbuf2 code2_src vss vss vddd vddd code2 sky130_fd_sc_hd__buf_2
xbuf1 code1_src vss vss vddd vddd code1 sky130_fd_sc_hd__buf_2
xbuf0 code0_src vss vss vddd vddd code0 sky130_fd_sc_hd__buf_2
xbufh half_src vss vss vddd vddd half sky130_fd_sc_hd__buf_2
xbufd done_src vss vss vddd vddd done sky130_fd_sc_hd__buf_2

xdac vbp code5 code4 code3 code2 code1 code0 half done itail_dac rep_tail vdda vss cal_dac
Vsense itail_dac itail 0

* Tail diode of the core: nine parts of w 12, l 3
Xdiode_1 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdiode_2 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdiode_3 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdiode_4 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdiode_5 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdiode_6 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdiode_7 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdiode_8 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdiode_9 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16

.control
set num_threads=1
save i(vsense)

* Current at every half code, index 2 code + half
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

  * -1 stays in place if the operating point fails, and the check below stops the run.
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

* Steps in LSB of this corner's mean step
let lsb = (current[126] - current[0]) / 63
let whole_step = vector(63)
let half_step = vector(64)
let code = 0
while code lt 64
  let half_step[code] = (current[2 * code + 1] - current[2 * code]) / lsb
  if code lt 63
    let whole_step[code] = (current[2 * code + 2] - current[2 * code]) / lsb
  end
  let code = code + 1
end

let i0_ua = current[0] * 1e6
let i63_ua = current[126] * 1e6
let lsb_na = lsb * 1e9
let min_step_lsb = vecmin(whole_step)
let max_step_lsb = vecmax(whole_step)
let min_half_step_lsb = vecmin(half_step)
let max_half_step_lsb = vecmax(half_step)
echo "i0_ua = $&i0_ua"
echo "i63_ua = $&i63_ua"
echo "lsb_na = $&lsb_na"
echo "min_step_lsb = $&min_step_lsb"
echo "max_step_lsb = $&max_step_lsb"
echo "min_half_step_lsb = $&min_half_step_lsb"
echo "max_half_step_lsb = $&max_half_step_lsb"
.endc
.end
