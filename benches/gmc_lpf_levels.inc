* Step and threshold levels, fixed
Vstep vstep_src 0 {vcm_level + step_level}
Rstep vstep_src vstep 100
Vthhi vth_hi_src 0 {vcm_level + threshold_half}
Rthhi vth_hi_src vth_hi 100
Vthlo vth_lo_src 0 {vcm_level - threshold_half}
Rthlo vth_lo_src vth_lo 100
