model blocks: input-referred noise of the replica transconductor as a follower, code 20
.option num_threads=1
.include $ROOT/build/bench/kit_cells.spice
.param vcm_level = 0.875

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

* Code 20 (010100) through kit buffers
Vcode_high code_high 0 {vdd}
Vcode_low code_low 0 0
xbuf_code5 code_low vss vss vddd vddd code5 sky130_fd_sc_hd__buf_2
xbuf_code4 code_high vss vss vddd vddd code4 sky130_fd_sc_hd__buf_2
xbuf_code3 code_low vss vss vddd vddd code3 sky130_fd_sc_hd__buf_2
xbuf_code2 code_high vss vss vddd vddd code2 sky130_fd_sc_hd__buf_2
xbuf_code1 code_low vss vss vddd vddd code1 sky130_fd_sc_hd__buf_2
xbuf_code0 code_low vss vss vddd vddd code0 sky130_fd_sc_hd__buf_2
xbuf_half code_low vss vss vddd vddd half sky130_fd_sc_hd__buf_2

xbias iref en vbp vdda vss bias_mirror
xdac vbp code5 code4 code3 code2 code1 code0 half vss itail rep_tail vdda vss cal_dac
Cw_itail itail vss 20f $ estimated wire load, as in gmc_lpf

* Filter at rest, replica as a unity-gain follower driven from vcm
Vcm vcm 0 {vcm_level}
Rin vcm vin 1k
Vrep_p rep_p 0 dc {vcm_level} ac 1
xcore vin vout vcm rep_p rep_out rep_out itail rep_tail vdda vss gmc_core
Vddl vddl 0 {vdd}
xload vout load_out load_out itail vddl vss ota
Cload_out load_out 0 1p

.control
set num_threads=1
noise v(rep_out) Vrep_p dec 10 1k 10Meg
setplot noise1
let points = length(frequency)
let index = 0
while index lt points
  let f = frequency[index]
  let density = inoise_spectrum[index] ^ 2
  echo "input_noise $&f $&density" >> model_noise.txt
  let index = index + 1
end
.endc
.end
