ota_loop: replica transconductor in unity feedback on its node load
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

* rep_out fed back to rep_n, broken for AC by a huge L and C
Rrep_p vcm_src rep_p 1k
Lbreak rep_out feedback 1e9
Rrep_n feedback rep_n 1k
Cinject drive rep_n 1
Vdrive drive vss dc 0 ac 1

* filter input at vcm, vout loaded by the next stage
Rin vcm_src vin 1k
Xcore vin vout vcm rep_p rep_n rep_out itail itail vdd vss gmc_core
Xnext vout vcm next itail vdd vss ota
Vnext next vss 0.875

.save v(rep_out) v(rep_n)

.control
set num_threads=1
ac dec 100 10k 1g

* loop gain T = -v(rep_out)/v(rep_n): unity crossing, then the 45 degree excess-phase point
let loop = -v(rep_out) / v(rep_n)
let magnitude = mag(loop)
let phase = 180 / pi * cph(loop)
let count = length(magnitude)
let unity = -1
let pole = -1
let k = 1
while k < count
  if unity < 0
    if magnitude[k] < 1
      let fraction = log(magnitude[k - 1]) / (log(magnitude[k - 1]) - log(magnitude[k]))
      let unity = k - 1 + fraction
      let crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    end
  end
  if pole < 0
    if phase[k] < -135
      let fraction = (phase[k - 1] + 135) / (phase[k - 1] - phase[k])
      let pole = k - 1 + fraction
    end
  end
  let k = k + 1
end

* frequency from the fractional index of a 100 points a decade sweep
if unity > 0
  if pole > 0
    let pm_deg = 180 + crossing_phase
    let fp_mhz = 1e4 * 10 ^ (pole / 100) / 1e6
    echo "pm_deg = $&pm_deg"
    echo "fp_mhz = $&fp_mhz"
  else
    echo "ota_loop: no 45 degree excess phase below 1 GHz, no figure"
  end
else
  echo "ota_loop: loop gain never fell to unity, no figure"
end
.endc
.end
