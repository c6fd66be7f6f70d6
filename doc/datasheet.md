# gmc_lpf datasheet

gmc_lpf is a second-order gm-C lowpass with a 2.0 MHz Butterworth response, made for the zero-IF
receive baseband of a radio on SKY130 at 1.8 V. Three transconductors and two grounded 4 pF MIM
capacitors form the biquad of Basnet et al. (*A Low Voltage Tunable Filter for Analog Baseband of
Software Defined Radios*, section 3). A start-up calibration sets one 6-bit tail DAC that feeds all
of them, so the cutoff is held within 5% at every corner while Q stays near 0.7.

Every figure below comes from the schematic netlists with estimated junction areas and wire loads.
No layout has been drawn or extracted yet. Unless a row says otherwise, the figures come from the
sign-off run that CI made of commit dc95f82 on 2026-12-24 (`signoff run signoff/gmc_lpf.toml`),
read from its `spec/values.csv` and the run logs beside it.

## How it works

The filter has a first integrator (ota1 into C1), a second integrator (ota2 into C2) and a damping
transconductor (ota3) on the output. With equal node capacitances C, w0 = gm/C and
Q = gm/gm3. The damping transconductor has five input parts against the unit's three and one
tail part over five thirds of the unit's, which puts Q at 0.705 at tt once the mirror pole near
14.7 MHz is accounted for.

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
of each trial (CI run of commit dc95f82, schematic). Both searches end on code 19, and the frozen
code is 19.5.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin, vout | in, out | filter input and output, biased at vcm |
| vcm | in | common-mode level, 0.875 V |
| vstep | in | replica step level, vcm + 25 mV |
| vth_hi, vth_lo | in | thresholds and reset levels, vcm + 126.4 mV and vcm - 126.4 mV, low impedance |
| iref | in | reference current, 5 uA into the pin |
| en | in | bias enable, raised with rst_n of the logic |
| code5 to code0, half | in | DAC code and its half-unit cell, from gmc_cal |
| rep_rst, step, pol, cmp_clk | in | replica reset, step, polarity and comparator strobe, from gmc_cal |
| cmp_out | out | comparator decision, to gmc_cal |

The logic gmc_cal has the inputs clk (10 MHz), rst_n and cmp_out, and the outputs code, half,
rep_rst, step, pol, cmp_clk, done and cal_err. cal_err is set when either search ends on code 0
or 63. done rises 13.6 us (136 clock periods) after rst_n is released, and the code stays frozen
until the next reset.

The thresholds are 252.8 mV apart, 0.6% wider than the 251.3 mV of an ideal 2.0 MHz ramp. That
trim comes from whole-circuit runs at the three locked corners and four crossings (ss at 1.62 V
and 85 C, ff at 1.62 V and 1.98 V, each at -40 C and 85 C), and it places the slowest and the
fastest of them evenly about the target.

The DAC sources (6 + code + half/2) units of 3 iref/16 into the tail line, about 0.94 uA a unit,
and every transconductor's tail copies that current part for part. Its range is sized so that
each search, with a three-sigma replica and comparator offset, ends at least 8 codes from a rail
at the crossings that need the least and the most current (range_end bench, see below).

## Performance

| figure | tt | ss, 1.62 V, -40 C | ff, 1.98 V, 85 C | limit |
|---|---|---|---|---|
| frozen code | 19.5 | 20.5 | 18.0 | |
| codes of the two searches | 19, 19 | 20, 20 | 18, 17 | |
| cutoff after calibration (MHz) | 2.016 | 1.967 | 2.017 | 1.9 to 2.1 |
| Q after calibration | 0.705 | 0.697 | 0.714 | 0.65 to 0.78 |
| cutoff at code 32, before calibration (MHz) | 2.715 | 2.564 | 2.872 | reported |
| reset release to done (us) | 13.60 | 13.60 | 13.60 | 16 |
| supply current, code held (uA) | 268.1 | 261.8 | 264.3 | 280 at tt |
| output noise, 10 kHz to 10 MHz, at 85 C (uV rms) | 120.0 | 112.7 | 128.6 | 200 |
| THD, 50 mVpp at 400 kHz (%) | 0.56 | 0.78 | 0.47 | 1 |
| attenuation at 20 MHz (dB) | 35.0 | 35.7 | 34.4 | 38 (stretch) |

The noise figure is an estimate from .noise at the frozen code, with the calibration clock and
the comparator idle, because ngspice has no periodic noise analysis. About 40 uA of the supply
current at tt is DAC current steered to ground, because every DAC unit stays on.

![Response](response.png)

The response plot shows vout/vin at the frozen code at each corner and at code 32 at tt (CI run of
commit dc95f82, schematic). Above 15 MHz the response flattens near -40 dB, because vin reaches
vout through the input pairs' gate capacitance, and that floor limits the attenuation at 20 MHz.

## Range ends

The range_end bench calibrates the whole circuit with the replica's and the comparator's
offsets emulated by the step and threshold levels, at three sigma of their 30-sample runs at tt
(4.3 mV and 6.7 mV) and in both pairings of sign.

| crossing | offsets | codes of the two searches | frozen code | cutoff (MHz) |
|---|---|---|---|---|
| ss, 1.62 V, 85 C | replica -, comparator + | 42, 20 | 28.5 | 1.953 |
| ss, 1.62 V, 85 C | replica +, comparator - | 20, 42 | 28.5 | 1.953 |
| ff, 1.98 V, -40 C | replica -, comparator + | 18, 8 | 12.5 | 2.046 |
| ff, 1.98 V, -40 C | replica +, comparator - | 9, 18 | 13.0 | 2.096 |

Without emulated offsets the same whole-circuit bench, run outside CI on commit 6f2c020, reads
1.953 MHz and Q 0.694 at ss, 1.62 V, 85 C, 2.037 MHz at ff, 1.62 V, 85 C, 2.060 MHz and Q 0.722 at
ff, 1.62 V, -40 C and 2.047 MHz at ff, 1.98 V, -40 C.

## Blocks

| figure | tt | ss, 1.62 V, -40 C | ff, 1.98 V, 85 C | bound |
|---|---|---|---|---|
| transconductor DC gain, least over vcm -120 to +130 mV (dB) | 75.6 | 73.6 | 75.2 | 50 |
| replica phase margin in unity feedback (deg) | 83.1 | 83.5 | 82.6 | 60 |
| mirror pole at the typical calibrated current (MHz) | 14.7 | 15.4 | 14.1 | |
| tail current settled to 0.2% after en (us) | 0.91 | 0.88 | 0.89 | 1.5 |
| one tail part at code 14 (uA) | 1.90 | 1.82 | 1.93 | |
| DAC current at codes 0 and 63 (uA) | 5.47, 62.90 | 5.30, 60.90 | 5.55, 63.81 | |
| DAC least and largest step (LSB) | 0.998, 1.001 | 0.995, 1.001 | 0.999, 1.000 | monotonic |
| replica offset from its two ramps (mV) | 0.02 | 0.12 | -0.08 | |
| filter w0 against the replica's gm/C at code 19.5 (%) | -0.01 | -0.37 | -0.08 | |
| comparator decision time, 1 mV overdrive (ns) | 8.98 | 10.57 | 7.56 | 30 (plan) |
| worst switch R_on times load (ns) | 0.49 | 1.22 | 0.22 | 2 (plan) |

Mismatch runs of 30 samples at tt give a comparator offset sigma of 2.22 mV (limit 5 mV), a sigma
of 0.056 mV for the change of that offset between the two decision levels, a replica offset
sigma of 1.86 mV, a sigma of 0.94% for the replica-to-filter tracking, and a sigma of 1.98% for
the cutoff against the replica's ramp with the Q error included.

## Cutoff budget

The cutoff error at a corner is the sum of the lines below. The Q line is computed from the
measured Q, the tracking line is read from the tracking bench, and the rest is what remains of the
measured error.

| contributor | tt | ss | ff |
|---|---|---|---|
| Q away from 0.707, seen in the -3 dB point | -0.3% | -1.5% | +1.0% |
| replica-to-filter tracking at code 19.5 | 0.0% | -0.4% | -0.1% |
| threshold trim | +0.6% | +0.6% | +0.6% |
| the rest (quantization, offset residual, exponent of gm), by difference | +0.5% | -0.4% | -0.6% |
| measured cutoff error | +0.8% | -1.6% | +0.9% |

Over the locked corners and the crossings the calibrated cutoff spans -2.4% to +3.0%, and Q
spans 0.694 to 0.722, which is most of it. Random mismatch adds to this. A cutoff sigma near
1.9% at tt puts the worst of 30 parts near 4.4% from the mean, so the specification's mismatch
row, which is not built yet, will sit close to its 5% edge.

## Limitations

The open items are listed in `signoff/pending`. The real-number model, its mismatch run, the
logic's model bench, reset test and OpenROAD flow are not built yet, so the mismatch row of the
specification has not been judged. A Magic script draws gmc_core from the kit's device
generators (`make layout`), and its DRC and LVS pass in a scratch run, but the drawn core is not
yet in the sign-off and no extracted netlist has been simulated.
