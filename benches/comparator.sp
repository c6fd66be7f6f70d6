comparator: trip point at three common modes by bisection, decision time
.option num_threads=1
.include $ROOT/build/bench/kit_cells.spice
.param vcm_level = 0.875 vdiff = 0

Vsupply vdd 0 {vdd}

* threshold side through 100 Ohm, replica side on 4.6 pF behind a large resistor
Vinn_src inn_src 0 {vcm_level}
Rinn inn_src inn 100
Vinp_src inp_src 0 {vcm_level + vdiff}
Rinp inp_src inp 10Meg
Cinp inp 0 4.6p

* strobe and output load
Vclk_src clk_src 0 pwl(0 0 10n 0 11n {vdd})
Xbuf_clk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xdut inp inn clk out vdd 0 comparator
Xbuf_out out 0 0 vdd vdd out_buf sky130_fd_sc_hd__buf_2

* Every strobe starts from a low output, so a missed decision reads as inp below the trip point.
.ic v(out)=0

.control
set num_threads=1
set valid = 1

* trip point by bisection, 80 mV span halved 11 times (0.04 mV)
foreach level 0.875 1.0 0.75
  alterparam vcm_level = $level
  set low = -0.04
  set high = 0.04

  alterparam vdiff = $high
  reset
  tran 0.1n 60n
  let last = length(time) - 1
  let decided = v(out)[last] gt (v(vdd)[last] / 2)
  if time[last] lt 59.9e-9 or decided = 0
    set valid = 0
  end
  destroy all

  alterparam vdiff = $low
  reset
  tran 0.1n 60n
  let last = length(time) - 1
  let decided = v(out)[last] gt (v(vdd)[last] / 2)
  if time[last] lt 59.9e-9 or decided = 1
    set valid = 0
  end
  destroy all

  repeat 11
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam vdiff = $middle
    reset
    tran 0.1n 60n
    let last = length(time) - 1
    let decided = v(out)[last] gt (v(vdd)[last] / 2)
    if time[last] lt 59.9e-9
      set valid = 0
    end
    if decided = 1
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end

  let trip = ($low + $high) / 2 * 1000
  if $level = 0.875
    set trip_mid = "$&trip"
  end
  if $level = 1.0
    set trip_hi = "$&trip"
  end
  if $level = 0.75
    set trip_lo = "$&trip"
  end
end

* decision time, 1 mV above the trip point at vcm
alterparam vcm_level = 0.875
let overdrive = $trip_mid / 1000 + 1e-3
set overdrive = "$&overdrive"
alterparam vdiff = $overdrive
reset
tran 0.01n 60n
let last = length(time) - 1
let half = v(vdd)[last] / 2
let t_clk = 0
let t_out = 0
let index = 1
while index le last
  if t_clk = 0 and v(clk)[index] ge half and v(clk)[index - 1] lt half
    let t_clk = time[index - 1] + (half - v(clk)[index - 1]) * (time[index] - time[index - 1]) / (v(clk)[index] - v(clk)[index - 1])
  end
  if t_clk gt 0 and t_out = 0 and v(out)[index] ge half and v(out)[index - 1] lt half
    let t_out = time[index - 1] + (half - v(out)[index - 1]) * (time[index] - time[index - 1]) / (v(out)[index] - v(out)[index - 1])
  end
  let index = index + 1
end
if t_clk = 0 or t_out = 0
  set valid = 0
end
let t_dec = (t_out - t_clk) * 1e9
set t_dec = "$&t_dec"

if $valid = 1
  let diff = $trip_hi - $trip_lo
  set diff = "$&diff"
  echo "vos_mv = $trip_mid"
  echo "vos_hi_mv = $trip_hi"
  echo "vos_lo_mv = $trip_lo"
  echo "vos_diff_mv = $diff"
  echo "t_dec_ns = $t_dec"
else
  echo "comparator: a strobe did not decide or a search was not bracketed, no figures"
end
.endc
.end
