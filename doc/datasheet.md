# gmc_lpf datasheet

gmc_lpf is a second-order gm-C lowpass with a 2.0 MHz Butterworth response, made for the zero-IF
receive baseband of a radio on SKY130 at 1.8 V. Three transconductors and two grounded MIM
capacitors near 4 pF form the biquad of Basnet et al. (*A Low Voltage Tunable Filter for Analog
Baseband of Software Defined Radios*, section 3). A start-up calibration sets one 6-bit tail DAC
that feeds all of them, so the cutoff is held within 5% at every corner while Q stays near 0.7.

Every analog block (gmc_core with the filter and replica transconductors and the three MIM
capacitors, the bias mirror, the tail DAC, the reset switch, the multiplexer and the comparator)
is drawn, and every figure below simulates it as extracted from its layout, with capacitance only.
The top level is not drawn, so the wiring between the blocks is the estimate in
`cells/gmc_lpf.spice`. Unless a row says otherwise, the figures come from the sign-off run that CI
made of commit 82cf084 on 2026-12-26 (`signoff run signoff/gmc_lpf.toml`), read from its
`spec/values.csv` and the run logs beside it. That commit has the circuit of commit c84897d (ota3
at four thirds of the unit, C1 5.30 pF, C2 3.80 pF) with the threshold trim of commit 22fd05d
(120.1 mV). On it the specification's mismatch row at tt (fc_cal_mismatch) is missed by one
sample of 30 (see *Mismatch*).

## How it works

The filter has a first integrator (ota1 into C1), a second integrator (ota2 into C2) and a damping
transconductor (ota3) on the output, so that w0 = gm/sqrt(C1 C2) and Q = (gm/gm3) sqrt(C2/C1)
with C1 and C2 the whole node capacitances. The damping transconductor has four input parts and
twelve tail parts against the unit's three and nine, so its pair runs at the unit's current
density and gm3 is four thirds of gm. The mirror poles (near 13 MHz at tt) make every
transconductor lag its input. The lag of ota1 and ota2 takes from the damping and raises Q, and ota3's
lag turns part of its damping current into a negative capacitance on vout, which raises w0 and
lowers Q. C1 (5.30 pF) and C2 (3.80 pF) are sized on the extracted core for a pole pair near
Q 0.71 at tt, with the calibrated cutoff near 2.0 MHz at the gm that the replica sets on C_rep
(4.02 pF).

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

Once done rises, the replica and both dummy pairs are switched off and the DAC stops drawing the
current of its unused units. Their tails hang on their own line, rep_tail, which the DAC connects
to itail through an lvt transmission gate while done is low and pulls to vss once it is high. No
current flows in that gate, so during calibration the replica's tails see exactly the filter's
tail voltage. A reset of the logic clears done, and both tail lines are back within 0.2% of their
current in about 0.3 us, well inside the 16-cycle wait before the first trial.

![Calibration at tt](calibration.png)

The plot shows the replica node and the threshold during both searches at tt, and the DAC code
of each trial (CI run named at the top, every block extracted). Both searches end on code 18, and
the frozen code is 18.5. After done the replica is held at the reset level with its tails off.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | in | filter input, biased at vcm; the benches drive it through 1 kOhm |
| vout | out | filter output, biased at vcm. It drives one unit transconductor input, as in the benches, and the figures hold for that load. vout is C2's node, so a further load on it adds to C2, which the calibration does not see, and raises Q: at the tt frozen code, 0.3 pF more reads Q 0.741 and 1 pF reads 0.804 against 0.712, and at ff, 1.98 V, 85 C 1 pF reads 0.825 against 0.721, over the specification's 0.78 (see below) |
| vcm | in | common-mode level, 0.875 V |
| vstep | in | replica step level, vcm + 25 mV |
| vth_hi, vth_lo | in | thresholds and reset levels, vcm + 120.1 mV and vcm - 120.1 mV, low impedance |
| iref | in | reference current, 5 uA into the pin |
| en | in | bias enable, raised with rst_n of the logic |
| code5 to code0, half | in | DAC code and its half-unit cell, from gmc_cal |
| rep_rst, step, pol, cmp_clk | in | replica reset, step, polarity and comparator strobe, from gmc_cal |
| done | in | calibration done, from gmc_cal; high turns the replica, its dummies and the DAC's unused units off |
| cmp_out | out | comparator decision, to gmc_cal |

The logic gmc_cal has the inputs clk (10 MHz), rst_n and cmp_out, and the outputs code, half,
rep_rst, step, pol, cmp_clk, done and cal_err. cal_err is set when either search ends on code 0
or 63. done rises 13.6 us (136 clock periods) after rst_n is released, and the code stays frozen
until the next reset. The frozen code does not follow temperature. With iref held at 5 uA and the
code held, a part calibrated at tt and 27 C (code 18.5) reads 1.989 MHz there, 1.794 MHz at 85 C
and 2.212 MHz at -40 C; one calibrated at ss, 1.62 V, -40 C (code 20) reads 1.603 MHz at 85 C,
and one calibrated at ff, 1.98 V, 85 C (code 18) reads 2.557 MHz at -40 C. A part calibrated at
one end of the temperature range and run at the other is outside the 5% window until a reset of
the logic calibrates it again. A change of supply alone moves it little: the tt part reads 1.950
MHz at 1.62 V and 2.007 MHz at 1.98 V. These figures are the filter's .ac at the held code, read
by the tracking bench's deck with its held_code set to each frozen code (and, for the pin table's
Q figures, a capacitor added on vout), signoff sim on commit aaad354, every block extracted.

The thresholds are 240.2 mV apart, 4.4% narrower than the 251.3 mV of an ideal 2.0 MHz ramp.
The trim is set from the cutoff read without quantization (*Systematic cutoff error*, `make
systematic` on commit c84897d, every block extracted). With the thresholds 238.4 mV apart, the
cutoff at each case's continuous frozen code spanned 1.922 to 2.048 MHz over the locked corners,
the six crossings and the four emulated-offset cases of the range_end bench, and its centre was
1.9846 MHz. The cutoff is proportional to the threshold span, so the span was widened by the same
0.77% to put the centre on 2.0 MHz.

The DAC sources (16 + code + half/2) units of 3 iref/23 into the tail line, 0.636 uA a unit at tt
(dac_sweep), and every transconductor's tail copies that current part for part. The base was sized
from the range_end bench with the offsets at 1.15 times their three-sigma values, and every search
there ends at least 4 codes from a rail (see *Range ends*). A whole code moves gm by about 2.05%
near the typical codes of 18 to 20, so a part whose two searches end on the same code sits up to
+/-1.0% from the cutoff of its continuous code. A part with offsets has searches that differ by a
few codes, and their mean then errs by about 0.2 code rms.

## Performance

The last two columns are the crossings that need the most and the least tail current, which the
sign-off also runs. The continuous code and the cutoff there are read without the searches'
quantization, as *Systematic cutoff error* explains.

| figure | tt | ss, 1.62 V, -40 C | ff, 1.98 V, 85 C | ss, 1.62 V, 85 C | ff, 1.98 V, -40 C | limit |
|---|---|---|---|---|---|---|
| frozen code | 18.5 | 20.0 | 18.0 | 30.5 | 10.0 | |
| codes of the two searches | 18, 18 | 19, 20 | 18, 17 | 30, 30 | 10, 9 | |
| continuous frozen code | 18.77 | 19.94 | 17.75 | 31.10 | 10.08 | |
| cutoff after calibration (MHz) | 1.988 | 1.942 | 2.056 | 1.935 | 2.048 | 1.9 to 2.1 |
| cutoff at the continuous code (MHz) | 2.001 | 1.940 | 2.044 | 1.954 | 2.053 | |
| Q after calibration | 0.712 | 0.701 | 0.721 | 0.705 | 0.718 | 0.65 to 0.78 |
| cutoff at code 32, before calibration (MHz) | 2.545 | 2.409 | 2.677 | 1.981 | 3.340 | reported |
| reset release to done (us) | 13.60 | 13.60 | 13.60 | 13.60 | 13.60 | 16 |
| supply current, code held (uA) | 132.3 | 131.0 | 134.5 | 172.2 | 102.7 | 280 at tt |
| output noise, 10 kHz to 10 MHz, at 85 C (uV rms) | 128.1 | 120.2 | 136.9 | | | 200 |
| THD, 50 mVpp at 400 kHz (%) | 0.30 | 0.42 | 0.24 | | | 1 |
| attenuation at 20 MHz (dB) | 36.2 | 36.8 | 35.5 | 37.4 | 35.1 | 38 (stretch) |

The noise figure is an estimate from .noise at the frozen code, with the calibration clock and
the comparator idle, because ngspice has no periodic noise analysis. The supply current is
averaged over a transient window after done, with the replica, its dummies and the DAC's unused
units off. The power-edge bench reads 239.9 uA before done and 137.4 uA after it at tt.

![Response](response.png)

The response plot shows vout/vin at the frozen code at each corner and at code 32 at tt (CI run
named at the top, every block extracted). Above 15 MHz the response flattens near -40 dB, because vin reaches
vout through the input pairs' gate capacitance, and that floor limits the attenuation at 20 MHz.

## Range ends

The range_end bench calibrates the whole circuit with the replica's and the comparator's
offsets emulated by the step and threshold levels, at 1.15 times three sigma of their 30-sample
runs at tt (5.2 mV and 7.7 mV, since a sigma from 30 samples is itself good to about 13%), in
both pairings of sign.

| crossing | offsets | codes of the two searches | frozen code | cutoff (MHz) | cutoff at the continuous code (MHz) |
|---|---|---|---|---|---|
| ss, 1.62 V, 85 C | replica -, comparator + | 54, 18 | 31.0 | 1.951 | 1.966 |
| ss, 1.62 V, 85 C | replica +, comparator - | 18, 54 | 31.0 | 1.951 | 1.968 |
| ff, 1.98 V, -40 C | replica -, comparator + | 20, 4 | 10.5 | 2.081 | 2.064 |
| ff, 1.98 V, -40 C | replica +, comparator - | 4, 19 | 10.0 | 2.048 | 2.063 |

Every search ends at least 4 codes from a rail (rows range_end_high and range_end_low, at least
2), so the DAC's span covers the offsets at both ends of the calibrated range, and every cutoff
is inside 1.9 to 2.1 MHz. The figures come from the CI run named at the top.

## Blocks

| figure | tt | ss, 1.62 V, -40 C | ff, 1.98 V, 85 C | bound |
|---|---|---|---|---|
| transconductor DC gain, least over vcm -120 to +130 mV (dB) | 75.6 | 73.8 | 75.1 | 50 |
| replica phase margin in unity feedback (deg) | 82.2 | 82.8 | 81.7 | 60 |
| mirror pole at the typical calibrated current (MHz) | 13.1 | 13.8 | 12.5 | |
| tail current settled to 0.2% after en (us) | 1.02 | 0.99 | 0.99 | 1.5 |
| one tail part at code 14 (uA) | 1.98 | 1.93 | 2.00 | |
| DAC current at codes 0 and 63 (uA) | 10.16, 50.18 | 9.89, 48.82 | 10.31, 50.89 | |
| DAC least and largest step (LSB) | 0.993, 1.001 | 0.969, 1.003 | 0.994, 1.001 | monotonic |
| filter tail settled to 0.2% after done rises (us) | 0.34 | 0.31 | 0.37 | 1 (project) |
| both tail lines settled to 0.2% after reset (us) | 0.26 | 0.29 | 0.25 | 1.6 (project) |
| replica ramp after reset against before done (%) | 0.0004 | 0.0002 | 0.0016 | 0.1 (project) |
| replica offset from its two ramps (mV) | 0.09 | 0.17 | -0.00 | -0.5 to 0.5 |
| filter w0 against the replica's gm/C at code 20 (%) | 6.12 | 4.24 | 7.52 | |
| cutoff against the replica's ramp at code 20 (%) | 4.56 | 1.35 | 7.02 | |
| comparator decision time, 1 mV overdrive (ns) | 13.58 | 16.98 | 11.52 | 30 (project) |
| worst switch R_on times load (ns) | 0.49 | 1.26 | 0.22 | 2 (project) |

Mismatch runs of 30 samples at tt give a comparator offset sigma of 1.51 mV (limit 5 mV), a sigma
of 0.093 mV for the change of that offset between the two decision levels, a replica offset sigma
of 1.86 mV, a sigma of 1.24% for the replica-to-filter tracking, and a sigma of 2.25% for the
cutoff against the replica's ramp with the Q error included (every block extracted). At one held
code the replica's gm/C reads 4 to 8% below the filter's w0 over the locked corners. The filter's
w0 carries the transconductors' lag, and C_rep was sized, with the threshold trim, for the
calibrated cutoff rather than for w0 at one code; the spread between the corners comes mostly from
the MIM corner (*Systematic cutoff error*). Each change of the netlist before the core draws every
later device's mismatch again, and two draws of this circuit read 1.86 and 1.77 mV for the replica
offset and 2.25% and 1.75% for the cutoff against the replica (see *Matching of the
transconductors*).

## Mismatch

`make mismatch CORNER=...` calibrates the whole circuit over 30 fixed-seed mismatch samples at
one locked corner, at that corner's own temperature (`signoff sim signoff/gmc_lpf.toml whole
--corner C --at temp=T --samples 30`, every block extracted, outside CI). The specification
checks mismatch at tt only, on the model fed by block runs of each sample (fc_cal_mismatch), but
a part at another corner has its own mismatch too.

| figure | tt, model (model_mc) | ss, 1.62 V, -40 C, whole circuit | ff, 1.98 V, 85 C, whole circuit |
|---|---|---|---|
| run | CI run named at the top | commit 22fd05d | commit 22fd05d |
| samples within 1.9 to 2.1 MHz | 29 of 30 | 21 of 30 | 27 of 30 |
| least and greatest cutoff (MHz) | 1.920 and 2.103 | 1.821 and 2.025 | 1.964 and 2.123 |
| mean and sigma of the cutoff | 1.995 MHz and 2.30% | 1.928 MHz and 2.72% | 2.043 MHz and 1.96% |
| the same at the continuous code | 1.998 MHz and 2.17% | 1.939 MHz and 2.64% | 2.043 MHz and 1.99% |
| frozen code less continuous code, mean | -0.07 code | -0.26 code | +0.01 code |
| Q | 0.696 to 0.731 | 0.682 to 0.722 | 0.706 to 0.739 |
| nominal run, no mismatch | 1.987 MHz, code 18.5 | 1.942 MHz, code 20 | 2.056 MHz, code 18 |

No sample calibrated with cal_err. The whole circuit was not run over mismatch at tt on this
circuit. The nominal part sits 2.3% below tt at the slow cold corner and 3.4% above at the fast
hot one, mostly the MIM capacitance acting through the transconductors' lag (see *Systematic
cutoff error*). With a mismatch sigma of 2 to 2.7%, nine parts of 30 at ss and three at ff fall
outside 5%: samples 9, 10, 11, 14, 15, 16, 20, 21 and 29 at ss (1.821 to 1.900 MHz) and samples
2, 27 and 28 at ff (2.115 to 2.123 MHz). At tt the model puts sample 27 at 2.103 MHz, 0.15% over
the limit, because its frozen code sits 0.36 code above its continuous code, so the
specification's mismatch row (fc_cal_mismatch) is missed on this circuit.

Cutting ota3 from five input parts a side to four removed sixteen devices from the core, which
gave every later device a new mismatch draw, so these samples are other parts than the ones that
the five-thirds circuit ran (25 of 30 inside at ss, 29 of 30 at ff, and 30 of 30 in the model at
tt). On the tracking bench two draws of each circuit give the same cutoff sigma within what 30
samples can tell (*Matching of the transconductors*).

At the slow cold corner the frozen codes sit 0.26 code below the continuous codes on average,
against +0.01 code at ff. The comparator in place trips at levels that differ between its two
thresholds, through the multiplexer that selects the threshold: 1.56 and 2.44 mV at tt, and -0.06
and 1.44 mV at ss_1v62_m40c (model bench in the CI run named at the top), where its own bench
reads a sigma of 0.093 mV for that difference. On the five-thirds circuit the model reproduced the
shift at ss, and the same model runs with each sample's two trip points replaced by their mean
moved it to +0.09 code, so the comparator's level-dependent trip point is the cause.

`make model-agreement` compares the model with the whole circuit sample by sample, since the
model's block runs place the part exactly as the whole bench does and sample n of the model is
sample n of the whole circuit. It was last run on the five-thirds circuit, where the two agreed
to 0.04% in the mean and 3.7% in the sigma at tt (30 of 30 inside in both) and to 0.18% and 0.3%
at ss_1v62_m40c (25 of 30 inside in both), within the 0.3% and 15% that the model must hold to
stand for the transistors (*Model against the whole circuit over mismatch*). It has not been run
on this circuit.

## Real-number model

`model/gmc_lpf_model.sv` models the tail DAC, the replica integrator, the comparator and the
biquad, and runs the real `gmc_cal` in Icarus. Every parameter comes from block runs at the same
corner (or mismatch sample) through `benches/model.tcl`. The block runs place the whole part
first, exactly as the whole bench places it, and then hold or drive its nodes with sources, so a
mismatch sample of the model draws the same devices as the same sample of the whole circuit.

| block run | what the model takes from it |
|---|---|
| `model_core.sp`: the part at 7 DAC words, n1 and vout held where the filter's own loop puts them, rep_out held at vcm | tail current of the next stage (a copy of the filter's tail), gm of ota1 from vin and from vout, gm of ota2, ota3's damping conductance, each with its pole and zero from the admittance at 2 MHz, the feedthrough from vin to vout, the node capacitances and output conductances, and the replica's output current at vcm with no step, the up step and the down step, through the multiplexer as in a trial |
| `model_comparator.sp`: the part with rep_out behind 100 kOhm, and free for the trials | the comparator's trip points at both thresholds, reached through the multiplexer, the decision time, and the held level of two trials in a row each way, on the logic's timing and at the code whose ramp comes nearest that search's threshold |
| `model_noise.sp` (model bench only) | input-referred noise of the replica as a follower, split into white and flicker parts |

Between the sampled words each figure is interpolated on the logarithm of the tail current. The
replica's held ramp is C dv/dt = I - go (v - vcm), where I is its measured output current at vcm
for the input of the moment, so the pair's compression at the 25 mV step and its offset are both
in it, and go is its output conductance. The hold between the step and the strobe is integrated
too. The ramp starts from the reset level plus a start offset for each direction, which is the
second trial's held level less the model's own analytic ramp over the same trial. The offset
carries what a DC current misses: the reset switch's injection as the step starts on the release
edge, the mirrors' lag at both edges of the step, the current that the moving node draws, and
what the previous trial leaves behind. For the nominal part at tt it is +1.18 mV up and +0.62 mV
down (the model_mc bench in the CI run named at the top). The filter's nodes are held where the
filter's own loop puts them, because the transconductors' offsets can move n1 by ten millivolts
and more, and an input pair that far from balance has a few percent less gm. The biquad is solved
at each frequency from Y1 n1 = g1 vin - g1b vout and Yout vout = g2 n1 + jw Cf vin, where each
transconductance carries its mirror pole and zero, Yout holds ota3 with the node capacitance, and
Cf (about 50 fF) is the input pairs' feedthrough. The -3 dB point and the output noise from
10 kHz to 10 MHz follow, and Q is read from the model's response at the frozen code by the same
pole fit as the whole bench uses.

The model bench also runs the transistors' calibration (the whole bench's decks) at the same
corner, and prints the model's error against it. It splits the error into the searches, read
without quantization as the whole bench reads them, and the filter at the transistors' own
continuous code (CI run named at the top, every block extracted):

| corner | model fc (MHz) | transistor fc (MHz) | error | codes (model, transistors) | continuous code, model less transistors | error at the continuous code | error at the transistors' continuous code | model Q | model noise (uV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.9873 | 1.9884 | -0.06% | 18.5, 18.5 | -0.004 | -0.09% | -0.08% | 0.712 | 119.6 |
| ss_1v62_m40c | 1.9201 | 1.9424 | -1.15% | 19.5, 20 | +0.007 | -0.05% | -0.06% | 0.701 | 100.1 |
| ff_1v98_85c | 2.0554 | 2.0560 | -0.03% | 18.0, 18 | +0.020 | +0.03% | -0.02% | 0.721 | 139.2 |

At the continuous codes the model is within 0.09% of the transistors at every corner, and its
continuous codes within 0.02 code of theirs. At ss_1v62_m40c the model froze half a code below
the transistors (19.5 against 20), which puts its calibrated cutoff 1.15% low there, while the
two continuous codes agree within 0.007 code: one search's last decision went the other way, and
the filter itself agrees. The row model_fc allows 3%.

Before the block runs took the part in place, the model read high at equal codes: 1.0% at
ss_1v62_m40c (model bench of commit a9debf8, its cutoff at the transistors' continuous code), and
1.1% at tt at words 18 and 24 (the model's parameters against `whole_ac` held at those codes, in
decks composed by hand outside the sign-off's start-up file, extracted core).
The cause was not the node capacitances at vcm, as this datasheet had supposed. The input pairs'
gate capacitance carries vin to vout by about 50 fF, which lowers the response near the cutoff
by 1%, and the replica's ramp had been taken as its small-signal gm times the step, while the
pair compresses by about 1% at 25 mV, so the model's searches froze about half a code low. Both
terms are now measured (*Design failures*). The noise is given at each corner's own temperature,
while the noise row is judged at 85 C on the transistors.

The model_q row holds the model's Q at the nominal part at tt to the specification's Q limits, so a
slip in the filter shows in the model as well as in the transistors. The sign-off's planted
circuit fault draws ota3 with the unit's three input parts a side in place of four, in the
schematic and the layout alike. Its fault run in the CI run named at the top put the model's Q
at 0.790 and its cutoff at 2.165 MHz, and the row failed.

## Calibration logic

`logic_tb` runs `gmc_cal` around the model with an emulated replica whose gm rises as I^0.74. It
checks crossings at 0.05, 0.5 and 0.95 of every fourth LSB, both rails with cal_err, replica offsets
of +/-4.5 mV and +/-3 mV with comparator offsets of +/-5 mV, a reset in the middle of the second
search, and that the frozen code, done and the quiet replica controls hold until the next reset
(14,166 checks, no failure). `logic_reset` starts the logic with every input unknown, asserts reset
before the clock runs and counts every unknown output bit on each clock edge through a whole
calibration and a second reset (391 samples of 13 outputs, none unknown). The sign-off's planted
logic fault drops the rounding term of the corrected mean. An Icarus run of `logic_tb` on a copy
of commit b9d457a (base of 16 units) with that patch applied reported 289 failures.

## Code sweep

`make code-sweep` steps the DAC through every code and both states of the half-unit cell on the
extracted core and records the tail current, the replica's gm and ota1's gm at each point in
*Code sweep*. Its runs on commit 26c7515 (tt, ss_1v62_m40c, ff_1v98_85c and the two extreme
crossings, no mismatch) found gm rising at every one of the 127 steps at every run, from 31.1 uS
at code 0 to 101.0 uS at code 63 at tt. The relative step of a half code shrinks from 2.7% at the
bottom to 0.36% at the top.

![gm against code](code_sweep.png)

## Cutoff budget

The cutoff error of a part at a corner is the systematic error of the calibration, read at the
continuous frozen code, plus the quantization of its frozen code and its own mismatch. Over the
locked corners, the six crossings and the four offset cases the cutoff at the continuous code
spans 1.922 to 2.048 MHz with the thresholds 238.4 mV apart (`make systematic` on commit
c84897d), a half spread of 3.14% about its centre, which the trim to 240.2 mV moves onto 2.0 MHz.
The budget asked for +/-1.5%, and most of the difference is the MIM corner, which moves the
transconductors' lag against w0 (*Matching of the transconductors*, section Q over the corners).
Quantization of the frozen code adds -1.6% to +0.5% over the same cases, and random mismatch a
sigma of 2.0 to 2.7% at the locked corners (see *Mismatch*).

## Layout

Every analog block is drawn in Magic from the kit's device generators, one script a block in
`layout/` (`make layout`), with the few Magic calls that the scripts share in
`layout/common.tcl`. Each block has its own sign-off configuration of kind analog, which passes
the kit's DRC decks and LVS and judges one row on the block alone at the three locked corners,
and every row of `signoff/gmc_lpf.toml` simulates every block as extracted, with capacitance
only. The top level is not drawn, so the wiring between the blocks stays as the estimates in
`cells/gmc_lpf.spice` (10 to 20 fF a net).

| block | size (um) | matching | own row |
|---|---|---|---|
| gmc_core | 192.2 x 292.9 | common-centroid input and tail rows shared by every transconductor, MIM units mirrored about c_rep | replica phase margin |
| cal_dac | 84.4 x 107.6 | 81 units (base, six bits, half cell) in a 9 x 9 common-centroid array inside 40 dummies, bit 0 at the centre, steering switches in the row beneath | least whole-code step |
| bias_mirror | 195.7 x 16.9 | reference and three copies in one row between dummies, the 23 PMOS diode units in one row between dummies | unit current against 3/23 of iref |
| comparator | 20.6 x 40.6 | input pair ABBA in one row between dummies, latch, precharge and output halves mirrored about the pair's axis, clock track in the middle of its channel | decision time |
| reset_switch | 18.8 x 23.7 | each pass device beside its charge-compensation dummy on the held node | on-resistance times 4.6 pF |
| cal_mux | 59.0 x 45.5 | the two gates of each level side by side, the vth_lo gates mirroring the vth_hi gates in both rows | worst on-resistance times load |

![Layout of gmc_core](layout.png)

Each drawn block's own row, from its own configuration in the CI run named at the top
(`signoff run signoff/BLOCK.toml`, extracted, the three locked corners):

| block | row | least | greatest | bound |
|---|---|---|---|---|
| gmc_core | replica phase margin in unity feedback (deg) | 81.7 | 82.8 | at least 60 |
| cal_dac | least step between adjacent codes, in the corner's mean step (LSB) | 0.967 | 0.994 | at least 0.5 |
| bias_mirror | one DAC unit on vbp against 3/23 of iref (%) | -2.95 | +0.31 | -5 to +5 |
| comparator | decision time for 1 mV overdrive at vcm (ns) | 11.5 | 17.0 | at most 30 |
| reset_switch | on-resistance times the 4.6 pF held node, worse of the two reset levels (ns) | 0.22 | 1.13 | at most 2 |
| cal_mux | worst on-resistance times load, C_rep on vrst (ns) | 0.19 | 1.17 | at most 2 |

The other blocks are pictured in `doc/layout_cal_dac.png`,
`doc/layout_bias_mirror.png`, `doc/layout_comparator.png`, `doc/layout_reset_switch.png` and
`doc/layout_cal_mux.png`.

### gmc_core

gmc_core is drawn by `layout/gmc_core.tcl`, with every
size read from `layout/gmc_core_sizes.tcl`. The block measures 192.2 by 292.9 um
(56,331 um2). Devices that must match across transconductors share rows: the tails and the tail
diode are spread over three tail rows, and every input pair and both dummy pairs sit in one input
row. Each transconductor has its own PMOS and NMOS rows, because a mirror ratio depends only on
the devices inside one transconductor. Every matched group has its centroid on the block's axis,
and the outer tail rows hold equal counts, so the groups are centred vertically on the middle one.
C1, C2 and C_rep are drawn as two units each in one row (c1 c2 c_rep c_rep c2 c1) above the
transistors. Ports are labelled on a metal2 spine at the left edge. The replica's tail parts, its
cascode-bias sink and the dummy tails share the tail rows with the filter's, but their gates are
wired to rep_tail, a port of their own, so that they can be switched off after calibration.

The sign-off's own configuration of the core (`signoff run signoff/gmc_core.toml`) passes the
kit's DRC decks and LVS, and judges the replica's phase margin on the extracted netlist at the
three locked corners.

| net, extracted wiring (fF) | ota1 | ota2 | replica | ota3 |
|---|---|---|---|---|
| input pair drains (dp, dn) | 54.9, 52.8 | 54.8, 52.3 | 58.3, 57.0 | 82.6, 79.3 |
| NMOS mirror gates | 20.0 | 20.1 | 19.9 | 26.0 |
| tail | 108.3 | 101.5 | 96.4 | 132.2 |

The figures sum every wiring capacitance on a net, to ground and coupling, from
`signoff extract signoff/gmc_core.toml gmc_core` on commit 22fd05d. About 34 fF of each unit
dp and dn and 14 fF of each mirror node is inside the device cells (poly heads, contacts and the
metal1 on each strip). The drawn mirror nodes moved the mirror pole from 14.7 to 13.1 MHz at tt
when the core was first drawn. The same extraction gives 233.8 fF of wiring on rep_tail, 60.8 fF
of it coupling to itail, and 288.7 fF on itail.

Magic also reports about 0.089 fF per um2 of MIM area between the two plates of each capacitor,
on top of the MIM device, which is 4.4% of its value. All three capacitors carry the same share,
so it cancels in the ratio that the calibration sets, and the MIM sizes were set on the
extraction as it stands. Without that term the output nodes carry 60 fF (n1), 98 fF (vout) and
86 fF (rep_out) of wiring. C1 (5.30 pF) and C2 (3.80 pF) were sized on this extraction, as
*How it works* describes.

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

## Departures from the request

The design departs from the request in a few places. Each was taken for a figure that the request
alone did not reach, and each costs something.

| request | design | what it buys | what it costs |
|---|---|---|---|
| input pair near gm/Id 10 | near gm/Id 17 at the typical code, with 3:1 PMOS copies | gm that still rises with tail current at ss, 1.62 V, 85 C, so every range-end search stops at least 4 codes from a rail; 132 uA after calibration at tt | linear range: THD reaches 1% at about 89 mVpp at tt (31.4 mV rms, between 0.80% at 80 mVpp and 1.33% at 100 mVpp, interpolated on the logarithm of THD; `make thd-sweep` on commit 82cf084, every block extracted), a dynamic range of 47.8 dB over the 128.1 uV of output noise at tt and 85 C |
| cascodes on nfet_01v8 and pfet_01v8 | NMOS cascodes on nfet_01v8_lvt | the cascode bias source stays out of triode at ss, 1.62 V, 85 C, where regular-Vt cascodes left it 50 to 90 mV in (*Design failures*) | a second threshold flavour in every NMOS row; no figure of the design moved for it |
| two equal 4 pF capacitors | C1 5.30 pF and C2 3.80 pF | a pole pair near Q 0.71 with ota3 at four thirds, since ota3's lag takes capacitance off vout and the lag of ota1 and ota2 takes from the damping | 9.1 pF of MIM against 8 pF, two MIM unit sizes in the array, and the ratio is tied to this layout's wiring |
| gm3 about 1.41 times gm | ota3 at four thirds of the unit (four input parts and twelve tail parts against three and nine) | n1 swings 4/3 of vout, and the cubic currents of ota2 and ota3 on vout cancel in proportion to 1 - (gm3/gm)^2, which halved THD at ff, 1.98 V, -40 C against five thirds (*Design failures*) | ota3's gm error weighs a little more with four parts than with five: the cutoff's sigma is about 1.94 times one transconductor's, against 1.90 |
| a binary-weighted 6-bit DAC | 16 fixed units plus the 6-bit code and a half-unit cell, of 3 iref/23 | a span of 4.1 from code 2 to 61, which holds the range ends with offsets at 1.15 times three sigma, and half-unit steps for the corrected mean | a whole code moves gm by about 2.05% at tt, so quantization is up to +/-1.0% of the cutoff (on the open list) |
| the tails set by the DAC throughout | the replica, its dummy pairs and the DAC's unused units switched off once done rises | 137.4 uA at tt after done, against 239.9 uA before it (power-edge bench) | a switch on rep_tail and gated dumps in the DAC; after a reset the tail lines need about 0.3 us, inside the 1.6 us wait |
| thresholds for a 250 mV ramp | thresholds 240.2 mV apart, 4.4% under the 251.3 mV of an ideal 2.0 MHz ramp | the calibrated cutoff centred on 2.0 MHz over the corners and crossings, read without quantization | the trim holds for this extraction and is derived again when the layout changes |

## Limitations

The open items are listed in `signoff/pending`. Every analog block is drawn, but the top level is
not, so the wiring between the blocks is an estimate. The specification's mismatch row at tt
(fc_cal_mismatch) is missed: the model fed by block mismatch runs puts 29 of its 30 samples inside
1.9 to 2.1 MHz, and sample 27 at 2.103 MHz, 0.15% over the limit (see *Mismatch*). With a cutoff
sigma near 2.2% and the quantization of the frozen code, a set of 30 samples of this circuit lands
whole about one time in two. Three attempts to narrow the spread are recorded and left out (*Design
failures*). ota1 and ota2 at two units missed on their own draw. Every transconductor and the
replica at two units met the row (30 of 30, sigma 1.60%), and the replica alone at two units put all
28 samples that were read inside (sigma 1.56%, the run stopped for time), but both make the
whole-part runs too slow for the benches' 30-minute limits. A part away from tt with its own
mismatch does not always stay within 5%: 21 of 30 samples do at ss, 1.62 V, -40 C and 27 of 30 at
ff, 1.98 V, 85 C (*Mismatch*). The code is held after calibration, so the cutoff moves with
temperature until a reset calibrates again (see *Pins*). THD reaches 1% at about 89 mVpp at tt (see
*Departures from the request*), so the filter wants an input level control ahead of it for larger
signals. That figure comes from six of the seven points of `make thd-sweep` on commit 82cf084: the
166 mVpp point's measurement stopped with "time not rising in the record", so the sweep did not
write *THD against input amplitude*, which still holds the five-thirds circuit's run of commit
1dab98e (on the open list).
