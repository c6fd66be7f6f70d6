* Step and threshold levels, fixed
Vstep vstep_src 0 {vcm_level + step_level}
Vthhi vth_hi_src 0 {vcm_level + threshold_half}
Vthlo vth_lo_src 0 {vcm_level - threshold_half}
