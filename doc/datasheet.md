# gmc_lpf datasheet

gmc_lpf is a second-order gm-C lowpass with a 2.0 MHz Butterworth response, made for the zero-IF
receive baseband of a radio on SKY130 at 1.8 V. Three transconductors and two grounded MIM
capacitors near 4 pF form the biquad of Basnet et al. (*A Low Voltage Tunable Filter for Analog
Baseband of Software Defined Radios*, section 3). A start-up calibration sets one 6-bit tail DAC
that feeds all of them, so the cutoff is held within 5% at every corner while Q stays near 0.7.

gmc_core (the three filter transconductors, the replica, the dummies and the three MIM
capacitors) is drawn, and every figure below simulates it as extracted from its layout, with
capacitance only. The other blocks (bias mirror, DAC, switches, multiplexer and comparator) are
simulated as schematics with estimated junction areas and wire loads. Unless a row says
otherwise, the figures come from the sign-off runs that CI made of commits 5f246b3, d11d3bc and
a483c69 on 2026-12-24 (`signoff run signoff/gmc_lpf.toml`), read from their `spec/values.csv` and
the run logs beside them. The three commits have the same circuits, and their figures agree
except for the range_end bench, whose emulated replica offset went from 4.3 to 4.5 mV after
5f246b3.

## How it works

The filter has a first integrator (ota1 into C1), a second integrator (ota2 into C2) and a damping
transconductor (ota3) on the output, so that w0 = gm/sqrt(C1 C2) and Q = (gm/gm3) sqrt(C2/C1)
with C1 and C2 the whole node capacitances. The damping transconductor has five input parts
against the unit's three and one tail part over five thirds of the unit's. The drawn mirror pole
(13.1 MHz at tt) raises Q, and C1 and C2 are sized apart (4.03 and 3.59 pF) to bring it back to
0.707 at tt on the extracted core.

Each transconductor is a symmetrical current-mirror OTA whose PMOS diode loads copy at 3:1, so
the input pair runs at three times the output branch current and near gm/Id 17 at the typical
calibrated current. Both turn-around copies have a cascode equal to the one on their output
twin, which holds the systematic offset within 0.3 mV at every corner. How these sizes were
reached, and what matching they give, is written up in *Matching of the transconductors*.

A replica of the unit transconductor drives its own capacitor, C_rep. Its output node carries
dummy input pairs biased from the shared tail line, so that it sees the same load as a filter
node. To calibrate, the logic resets the replica to one threshold, applies a 25 mV step for eight
clock periods, removes the step so that the ramp holds, and strobes the comparator against the
other threshold. A ramp of 251.3 mV in 800 ns corresponds to the gm/C of a 2.0 MHz filter. Two
successive-approximation searches run, the first with a rising ramp and the second with a falling
one, and the logic freezes their corrected mean in half units. The replica's and the comparator's
offsets cancel to first order between the two searches.

![Calibration at tt](calibration.png)

The plot shows the replica node and the threshold during both searches at tt, and the DAC code
of each trial (CI run of commit 5f246b3, extracted core). The searches end on codes 19 and 18, and
the frozen code is 19.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin, vout | in, out | filter input and output, biased at vcm |
| vcm | in | common-mode level, 0.875 V |
| vstep | in | replica step level, vcm + 25 mV |
| vth_hi, vth_lo | in | thresholds and reset levels, vcm + 124.9 mV and vcm - 124.9 mV, low impedance |
| iref | in | reference current, 5 uA into the pin |
| en | in | bias enable, raised with rst_n of the logic |
| code5 to code0, half | in | DAC code and its half-unit cell, from gmc_cal |
| rep_rst, step, pol, cmp_clk | in | replica reset, step, polarity and comparator strobe, from gmc_cal |
| cmp_out | out | comparator decision, to gmc_cal |

The logic gmc_cal has the inputs clk (10 MHz), rst_n and cmp_out, and the outputs code, half,
rep_rst, step, pol, cmp_clk, done and cal_err. cal_err is set when either search ends on code 0
or 63. done rises 13.6 us (136 clock periods) after rst_n is released, and the code stays frozen
until the next reset.

The thresholds are 249.8 mV apart, 0.6% narrower than the 251.3 mV of an ideal 2.0 MHz ramp. The
trim was set from whole-circuit runs of the extracted core with the thresholds 0.6% wide, at the
three locked corners and at ss, 1.62 V, 85 C, ff, 1.98 V, -40 C and ff, 1.62 V, -40 C. Those read
1.961 MHz at the slowest point (ss, 1.62 V, 85 C) and 2.087 MHz at the fastest (ff, 1.98 V,
-40 C), so the thresholds were narrowed by 1.2% to put the two evenly about 2.0 MHz. Because
each search lands on a whole code, a corner's cutoff moves in steps of 2 to 4% as the thresholds
move, and the result is read again from the sign-off run below.

The DAC sources (6 + code + half/2) units of 3 iref/16 into the tail line, about 0.94 uA a unit,
and every transconductor's tail copies that current part for part. Its range is sized so that
each search, with a three-sigma replica and comparator offset, ends at least 8 codes from a rail
at the crossings that need the least and the most current (range_end bench, see below).

## Performance

The last two columns are the crossings that need the most and the least tail current, which the
sign-off also runs.

| figure | tt | ss, 1.62 V, -40 C | ff, 1.98 V, 85 C | ss, 1.62 V, 85 C | ff, 1.98 V, -40 C | limit |
|---|---|---|---|---|---|---|
| frozen code | 19.0 | 19.5 | 18.0 | 28.0 | 12.5 | |
| codes of the two searches | 19, 18 | 19, 19 | 18, 17 | 28, 27 | 12, 12 | |
| cutoff after calibration (MHz) | 1.990 | 1.915 | 2.015 | 1.941 | 2.039 | 1.9 to 2.1 |
| Q after calibration | 0.707 | 0.696 | 0.717 | 0.695 | 0.722 | 0.65 to 0.78 |
| cutoff at code 32, before calibration (MHz) | 2.721 | 2.573 | 2.872 | 2.102 | 3.609 | reported |
| reset release to done (us) | 13.60 | 13.60 | 13.60 | 13.60 | 13.60 | 16 |
| supply current, code held (uA) | 264.5 | 254.9 | 264.2 | 328.8 | 215.1 | 280 at tt |
| output noise, 10 kHz to 10 MHz, at 85 C (uV rms) | 123.0 | 115.5 | 131.6 | | | 200 |
| THD, 50 mVpp at 400 kHz (%) | 0.57 | 0.82 | 0.47 | | | 1 |
| attenuation at 20 MHz (dB) | 34.6 | 35.2 | 34.0 | 35.7 | 33.5 | 38 (stretch) |

The noise figure is an estimate from .noise at the frozen code, with the calibration clock and
the comparator idle, because ngspice has no periodic noise analysis. About 40 uA of the supply
current at tt is DAC current steered to ground, because every DAC unit stays on.

![Response](response.png)

The response plot shows vout/vin at the frozen code at each corner and at code 32 at tt (CI run of
commit 5f246b3, extracted core). Above 15 MHz the response flattens near -40 dB, because vin reaches
vout through the input pairs' gate capacitance, and that floor limits the attenuation at 20 MHz.

## Range ends

The range_end bench calibrates the whole circuit with the replica's and the comparator's
offsets emulated by the step and threshold levels, at three sigma of their 30-sample runs at tt
(4.5 mV and 6.7 mV) and in both pairings of sign.

| crossing | offsets | codes of the two searches | frozen code | cutoff (MHz) |
|---|---|---|---|---|
| ss, 1.62 V, 85 C | replica -, comparator + | 42, 19 | 28.0 | 1.941 |
| ss, 1.62 V, 85 C | replica +, comparator - | 20, 42 | 28.5 | 1.961 |
| ff, 1.98 V, -40 C | replica -, comparator + | 18, 8 | 12.5 | 2.039 |
| ff, 1.98 V, -40 C | replica +, comparator - | 9, 18 | 13.0 | 2.087 |

Every search ends at least 8 codes from a rail (rows range_end_high and range_end_low, at least
2), so the DAC's span covers three-sigma offsets at both ends of the calibrated range. These
figures come from the CI run of commit d11d3bc, the first with the offsets at 4.5 mV. Without
emulated offsets the same two crossings read 1.941 and 2.039 MHz (rows fc_cal_slow_hot and
fc_cal_fast_cold in the table above).

## Blocks

| figure | tt | ss, 1.62 V, -40 C | ff, 1.98 V, 85 C | bound |
|---|---|---|---|---|
| transconductor DC gain, least over vcm -120 to +130 mV (dB) | 75.6 | 73.8 | 75.1 | 50 |
| replica phase margin in unity feedback (deg) | 82.2 | 82.8 | 81.7 | 60 |
| mirror pole at the typical calibrated current (MHz) | 13.1 | 13.8 | 12.5 | |
| tail current settled to 0.2% after en (us) | 1.03 | 1.03 | 1.00 | 1.5 |
| one tail part at code 14 (uA) | 1.90 | 1.83 | 1.92 | |
| DAC current at codes 0 and 63 (uA) | 5.47, 62.90 | 5.30, 60.90 | 5.55, 63.81 | |
| DAC least and largest step (LSB) | 0.998, 1.001 | 0.995, 1.001 | 0.999, 1.000 | monotonic |
| replica offset from its two ramps (mV) | 0.03 | 0.12 | -0.07 | -0.5 to 0.5 |
| filter w0 against the replica's gm/C at code 19.5 (%) | 0.00 | -0.21 | -0.16 | |
| cutoff against the replica's ramp at code 19.5 (%) | 0.08 | -2.25 | 2.27 | |
| comparator decision time, 1 mV overdrive (ns) | 8.98 | 10.57 | 7.56 | 30 (plan) |
| worst switch R_on times load (ns) | 0.49 | 1.22 | 0.22 | 2 (plan) |

The start-up bench now holds the replica output through the reset switch itself, and the tail
line of the drawn core settles about 0.12 us later than the schematic's did.

Mismatch runs of 30 samples at tt give a comparator offset sigma of 2.22 mV (limit 5 mV), a sigma
of 0.056 mV for the change of that offset between the two decision levels, a replica offset
sigma of 1.49 mV (mean 0.11 mV), a sigma of 0.99% for the replica-to-filter tracking, and a sigma
of 1.94% for the cutoff against the replica's ramp with the Q error included (mean -0.10%, from
-3.68% to +3.91%).

## Mismatch

`make mismatch` calibrates the whole circuit over 30 fixed-seed mismatch samples at tt. Run on
commit 5f246b3 (`signoff sim signoff/gmc_lpf.toml whole --corner tt --samples 30`, extracted
core, outside CI), every sample calibrated without cal_err and all 30 cutoffs lie within 1.9 to
2.1 MHz.

| figure | value |
|---|---|
| least and greatest cutoff | 1.901 and 2.063 MHz |
| mean and sigma of the cutoff | 1.982 MHz and 2.18% |
| frozen codes | 18 to 20 |
| Q | 0.695 to 0.718 |
| nominal run, no mismatch | 1.990 MHz, code 19 |

The sigma agrees with the tracking bench's 1.94% for the cutoff against the replica, with the
quantization of each sample's code added. The mean sits 0.4% below the nominal run, as the
matching study expected, and the lowest sample is only 0.07% inside the limit.

The specification's own mismatch row (fc_cal_mismatch) is judged by the model fed with block
mismatch runs of the extracted core. The model_mc bench run on commit da8b851 (`signoff sim
signoff/gmc_lpf.toml model_mc --corner tt --samples 30`) put every one of the 30 samples inside
1.9 to 2.1 MHz.

| figure | model (model_mc) | transistors (make mismatch) |
|---|---|---|
| least and greatest cutoff | 1.914 and 2.064 MHz | 1.901 and 2.063 MHz |
| mean and sigma | 1.989 MHz and 1.82% | 1.982 MHz and 2.18% |
| frozen codes | 18 to 20 | 18 to 20 |
| Q | 0.697 to 0.720 | 0.695 to 0.718 |
| replica offset sigma | 1.67 mV | 1.49 mV (tracking bench) |

The two runs draw their mismatch in different netlists, so sample n of one is not sample n of the
other and only the spreads compare. The model's mean sits about 1% above the transistors', the same
offset that model_fc shows at every corner. Its sigma is lower because the model leaves out the
mismatch of the multiplexer, the reset switch's charge injection and the ramp's dependence on the
output level.

## Real-number model

`model/gmc_lpf_model.sv` models the tail DAC, the replica integrator, the comparator and the
biquad, and runs the real `gmc_cal` in Icarus. Every parameter comes from block runs at the same
corner (or mismatch sample) through `benches/model.tcl`:

| block run | what the model takes from it |
|---|---|
| `model_core.sp`: bias mirror, DAC and extracted gmc_core at 11 DAC words, every output held at vcm | tail current, gm of ota1, ota2 and the replica, ota3's damping conductance, each with its pole and zero from the admittance at 2 MHz, the node capacitances of n1, vout and rep_out, output conductances, the replica offset |
| `comparator.sp` | trip points at the upper and lower decision level, decision time |
| `model_noise.sp` (model bench only) | input-referred noise of the replica as a follower, split into white and flicker parts |

Between the sampled words each figure is interpolated on the logarithm of the tail current. The
replica's held ramp is that of a leaky integrator, C dv/dt = gm (u + Vos) - go (v - vcm), so the
droop from the finite gain is part of it. The biquad is solved at each frequency from Y1 n1 = g1
(vin - vout) and Yout vout = g2 n1, where each transconductance carries its mirror pole and zero and
Yout holds ota3 with the node capacitance. The -3 dB point, Q (read at the -90 degree point, as the
whole bench reads it) and the output noise from 10 kHz to 10 MHz follow.

The model bench also runs the transistors' calibration (the whole bench's decks) at the same corner,
and prints the model's error against it. Runs on commit da8b851 (`signoff sim signoff/gmc_lpf.toml
model --corner C`, extracted core):

| corner | model fc | transistor fc | error | code (model, transistors) | model Q | model noise |
|---|---|---|---|---|---|---|
| tt | 2.011 MHz | 1.990 MHz | +1.05% | 19, 19 | 0.711 | 116.0 uV |
| ss_1v62_m40c | 1.934 MHz | 1.915 MHz | +1.01% | 19.5, 19.5 | 0.700 | 97.6 uV |
| ff_1v98_85c | 2.040 MHz | 2.015 MHz | +1.27% | 18, 18 | 0.722 | 134.7 uV |

The model freezes the same code as the transistors at each corner, so the error is in the filter
at a given code. It reads about 1% high everywhere, which points to a term common to the corners,
most likely the node capacitances taken with n1 and vout held exactly at vcm. The noise is given at
each corner's own temperature, while the noise row is judged at 85 C on the transistors.

## Calibration logic

`logic_tb` runs `gmc_cal` around the model with an emulated replica whose gm rises as I^0.74. It
checks crossings at 0.05, 0.5 and 0.95 of every fourth LSB, both rails with cal_err, replica offsets
of +/-4.5 mV and +/-3 mV with comparator offsets of +/-5 mV, a reset in the middle of the second
search, and that the frozen code, done and the quiet replica controls hold until the next reset
(14,166 checks, no failure). `logic_reset` starts the logic with every input unknown, asserts reset
before the clock runs and counts every unknown output bit on each clock edge through a whole
calibration and a second reset (391 samples of 13 outputs, none unknown). The sign-off's planted
logic fault drops the rounding term of the corrected mean. An Icarus run of `logic_tb` on a copy
of commit da8b851 with that patch applied reported 290 failures.

## Code sweep

`make code-sweep` steps the DAC through every code and both states of the half-unit cell on the
extracted core and records the tail current, the replica's gm and ota1's gm at each point in
*Code sweep*. Its runs on commit d9f1793 (tt, ss_1v62_m40c, ff_1v98_85c and
the two extreme crossings, no mismatch) found gm rising at every one of the 127 steps at every run,
from 18.0 uS at code 0 to 114.5 uS at code 63 at tt. The relative step shrinks from 7.2% at the
bottom to 0.36% at the top.

![gm against code](code_sweep.png)

## Cutoff budget

The cutoff error at a corner is the sum of the lines below. The Q line is computed from the
measured Q, the tracking line is read from the tracking bench, and the rest is what remains of the
measured error.

| contributor | tt | ss | ff |
|---|---|---|---|
| Q away from 0.707, seen in the -3 dB point | -0.1% | -1.6% | +1.4% |
| replica-to-filter tracking at code 19.5 | 0.0% | -0.2% | -0.2% |
| threshold trim | -0.6% | -0.6% | -0.6% |
| the rest (quantization, offset residual, exponent of gm), by difference | +0.2% | -1.9% | +0.1% |
| measured cutoff error | -0.5% | -4.3% | +0.7% |

At ss, 1.62 V, -40 C both searches end on code 19, just below the crossing, so the quantization
takes most of a half code there. A code step moves the cutoff by 2 to 4% (more at the low codes of
the fast cold corner), and the corrected mean in half units halves that. Over the locked corners
and the six crossings of *Corner crossings* (`make crossings` on commit d11d3bc, extracted core) the
calibrated cutoff spans 1.915 to 2.041 MHz (-4.3% to +2.0%), or up to 2.087 MHz with the emulated
offsets of the range_end bench, and Q spans 0.691 to 0.723. Every binding row holds at every
crossing. Random mismatch adds to this, and its spread at tt is given above.

## Layout

gmc_core is drawn by `layout/gmc_core.tcl` in Magic from the kit's device generators, with every
size read from `layout/gmc_core_sizes.tcl` (`make layout`). The block measures 205.8 by 283.6 um
(58,405 um2). Devices that must match across transconductors share rows: the tails and the tail
diode are spread over three tail rows, and every input pair and both dummy pairs sit in one input
row. Each transconductor has its own PMOS and NMOS rows, because a mirror ratio depends only on
the devices inside one transconductor. Every matched group has its centroid on the block's axis,
and the outer tail rows hold equal counts, so the groups are centred vertically on the middle one.
C1, C2 and C_rep are drawn as two units each in one row (c1 c2 c_rep c_rep c2 c1) above the
transistors. Ports are labelled on a metal2 spine at the left edge.

![Layout of gmc_core](layout.png)

The sign-off's own configuration of the core (`signoff run signoff/gmc_core.toml`) passes the
kit's DRC decks and LVS, and judges the replica's phase margin on the extracted netlist at the
three locked corners. Every row of `signoff/gmc_lpf.toml` simulates gmc_core as extracted
(capacitance only). The other blocks are still simulated as schematics with estimated wire loads.

| net, extracted wiring (fF) | ota1 | ota2 | replica | ota3 |
|---|---|---|---|---|
| input pair drains (dp, dn) | 55.1, 52.6 | 54.8, 52.1 | 58.3, 56.8 | 97.1, 93.7 |
| NMOS mirror gates | 20.2 | 19.8 | 19.6 | 31.2 |
| tail | 107.9 | 101.1 | 96.2 | 143.7 |

The figures sum every wiring capacitance on a net, to ground and coupling, from
`signoff extract signoff/gmc_core.toml gmc_core` on commit 5f246b3. About 34 fF of each unit
dp and dn and 14 fF of each mirror node is inside the device cells (poly heads, contacts and the
metal1 on each strip). The drawn mirror nodes moved the mirror pole from 14.7 to 13.1 MHz at tt.

Magic also reports about 0.089 fF per um2 of MIM area between the two plates of each capacitor,
on top of the MIM device, which is 4.4% of its value. All three capacitors carry the same share,
so it cancels in the ratio that the calibration sets, and the MIM sizes were set on the
extraction as it stands. Without that term the output nodes carry 60 fF (n1), 103 fF (vout) and
85 fF (rep_out) of wiring. C1 and C2 are sized apart (4.03 and 3.59 pF) to hold Q at 0.707 at tt
with that wiring and the lower mirror pole, and C_rep (4.02 pF) puts the replica ramp on the
filter's w0 at tt.

## Calibration logic layout

gmc_cal is placed and routed on sky130hd by the OpenROAD flow scripts (`make flow`, and the flow
bench in sign-off). It is timed at 10 MHz with a 5% derate at the kit's slow (ss, 1.60 V, -40 C)
and fast (ff, 1.95 V, -40 C) Liberty, with port budgets taken from the analog top. The comparator
strobe cmp_clk leaves on the falling edge and must reach the comparator within 5 ns, so it sets
the worst setup slack. The worst hold slack is the release of rst_n at the fast corner, which the
flow repairs with a margin of 0.1 ns. The figures come from `make flow` on commit 180bb54.

| figure | value |
|---|---|
| worst setup slack, both corners | 3.41 ns |
| worst hold slack, both corners | 0.20 ns |
| routing DRC and antenna violations | 0 |
| design area as the flow reports it | 7606 um2, 46% of the core |

## Limitations

The open items are listed in `signoff/pending`. Only gmc_core is drawn. The bias mirror, DAC, switches,
multiplexer and comparator are simulated as schematics with estimated wire loads, and the
block has no top-level layout.
