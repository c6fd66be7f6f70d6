ota_gain: replica transconductor DC gain over the replica output range
.option num_threads=1

* supply and bench levels
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_src vss 0.875
Rcm vcm_src vcm 100

* tail-line current near the typical calibrated code (about 20.5), 10 MOhm || 1 pF source
Itail vdd itail 23.9u
Rtail vdd itail 10meg
Ctail vdd itail 1p

* rep_p carries the test signal, rep_n the servo
Vtest rep_p_src vcm_src dc 0 ac 1
Rrep_p rep_p_src rep_p 1k
Rrep_n servo rep_n 1k

* Integrating servo on rep_n sets the DC level of rep_out and is inert at 1 Hz,
* where the transconductor still shows its DC gain (output pole near 4 kHz).
Vlevel level vss 0.875
Gservo vss servo rep_out level 1
Cservo servo vcm_src 1e6
Rservo servo vcm_src 1e15

* filter input at vcm, vout loaded by the next stage
Rin vcm_src vin 1k
Xcore vin vout vcm rep_p rep_n rep_out itail itail vdd vss gmc_core
Xnext vout vcm next itail vdd vss ota
Vnext next vss 0.875

.save v(rep_out) v(rep_p) v(rep_n)

.control
set num_threads=1
set least = 1e9
set points = 0
let level = 0.755
while level < 1.0051
  set level_value = $&level
  alter Vlevel dc = $level_value
  op
  let error = abs(v(rep_out) - $level_value)
  set held = $&error
  ac lin 1 1 1
  let gain = mag(v(rep_out) / (v(rep_p) - v(rep_n)))
  if $held < 1m
    let points = $points + 1
    set points = $&points
    if gain < $least
      set least = $&gain
    end
  end
  setplot const
  let level = $level_value + 0.01
end

* gain at vcm
alter Vlevel dc = 0.875
op
let error = abs(v(rep_out) - 0.875)
set held = $&error
ac lin 1 1 1
let gain = mag(v(rep_out) / (v(rep_p) - v(rep_n)))
set gain_here = $&gain

if $points = 26
  if $held < 1m
    let gain_db = 20 * log10($least)
    let gain_vcm_db = 20 * log10($gain_here)
    echo "gain_db = $&gain_db"
    echo "gain_vcm_db = $&gain_vcm_db"
  else
    echo "ota_gain: rep_out not held at vcm, no figure"
  end
else
  echo "ota_gain: rep_out held at $points of 26 levels, no figure"
end
.endc
.end
