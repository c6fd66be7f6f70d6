# gmc_lpf datasheet

gmc_lpf is a second-order gm-C lowpass with a 2.0 MHz Butterworth response, made for the zero-IF
receive baseband of a radio on SKY130 at 1.8 V. Three transconductors and two grounded 4 pF MIM
capacitors form the biquad of Basnet et al. (*A Low Voltage Tunable Filter for Analog Baseband of
Software Defined Radios*, section 3). A start-up calibration sets one 6-bit tail DAC that feeds all
of them, so the cutoff is held within 5% at every corner while Q stays near 0.7.

Every figure below comes from the schematic netlists with estimated junction areas and wire loads.
No layout has been drawn or extracted yet. Unless a row says otherwise, the figures come from the
sign-off run that CI made of commit e78dee5 on 2026-12-23 (`signoff run signoff/gmc_lpf.toml`),
read from its `spec/values.csv` and the run logs beside it.

## How it works

The filter has a first integrator (ota1 into C1), a second integrator (ota2 into C2) and a damping
transconductor (ota3) on the output. With equal node capacitances C, w0 = gm/C and
Q = gm/gm3. The damping transconductor is five thirds of the unit one, which puts Q at 0.70 at
tt once the mirror pole near 17.5 MHz is accounted for.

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
of each trial (CI run of commit e78dee5, schematic). The frozen code is 24.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin, vout | in, out | filter input and output, biased at vcm |
| vcm | in | common-mode level, 0.875 V |
| vstep | in | replica step level, vcm + 25 mV |
| vth_hi, vth_lo | in | thresholds and reset levels, vcm + 127.5 mV and vcm - 127.5 mV, low impedance |
| iref | in | reference current, 5 uA into the pin |
| en | in | bias enable, raised with rst_n of the logic |
| code5 to code0, half | in | DAC code and its half-unit cell, from gmc_cal |
| rep_rst, step, pol, cmp_clk | in | replica reset, step, polarity and comparator strobe, from gmc_cal |
| cmp_out | out | comparator decision, to gmc_cal |

The logic gmc_cal has the inputs clk (10 MHz), rst_n and cmp_out, and the outputs code, half,
rep_rst, step, pol, cmp_clk, done and cal_err. cal_err is set when either search ends on code 0
or 63. done rises 13.6 us (136 clock periods) after rst_n is released, and the code stays frozen
until the next reset.

The thresholds are 255 mV apart, 1.5% wider than the 251.3 mV of an ideal 2.0 MHz ramp. That trim
comes from the three corners of the whole-circuit bench and places the slow and fast corners
evenly about the target.

## Performance

| figure | tt | ss, 1.62 V, -40 C | ff, 1.98 V, 85 C | limit |
|---|---|---|---|---|
| frozen code | 24.0 | 27.5 | 20.5 | |
| cutoff after calibration (MHz) | 2.006 | 1.942 | 2.047 | 1.9 to 2.1 |
| Q after calibration | 0.704 | 0.692 | 0.717 | 0.65 to 0.78 |
| cutoff at code 32, before calibration (MHz) | 2.213 | 2.048 | 2.387 | reported |
| reset release to done (us) | 13.60 | 13.60 | 13.60 | 16 |
| supply current, code held (uA) | 160.8 | 161.4 | 154.9 | 280 at tt |
| output noise, 10 kHz to 10 MHz, at 85 C (uV rms) | 182.7 | 173.0 | 193.5 | 200 |
| THD, 50 mVpp at 400 kHz (%) | 0.22 | 0.65 | 0.16 | 1 |
| attenuation at 20 MHz (dB) | 37.1 | 38.1 | 35.8 | 38 (stretch) |

The noise figure is an estimate from .noise at the frozen code, with the calibration clock and
the comparator idle, because ngspice has no periodic noise analysis.

![Response](response.png)

The response plot shows vout/vin at the frozen code at each corner and at code 32 at tt (CI run of
commit e78dee5, schematic). Above 15 MHz the response flattens near -40 dB, which is what limits
the attenuation at 20 MHz.

## Blocks

| figure | tt | ss, 1.62 V, -40 C | ff, 1.98 V, 85 C | bound |
|---|---|---|---|---|
| transconductor DC gain, least over vcm -120 to +130 mV (dB) | 69.8 | 65.0 | 71.0 | 50 |
| replica phase margin in unity feedback (deg) | 84.3 | 84.7 | 83.8 | 60 |
| mirror pole (MHz) | 17.6 | 17.8 | 17.0 | 40 (plan) |
| tail current settled to 0.2% after en (us) | 0.68 | 0.69 | 0.67 | 1.5 |
| tail current at code 23 (uA) | 11.58 | 11.29 | 11.75 | |
| DAC current at codes 0 and 63 (uA) | 4.57, 23.77 | 4.46, 23.16 | 4.64, 24.11 | |
| DAC least and largest step (LSB) | 0.992, 1.001 | 0.984, 1.002 | 0.994, 1.001 | monotonic |
| replica offset from its two ramps (mV) | -1.13 | -2.11 | -1.16 | |
| filter w0 against the replica's gm/C at one code (%) | -0.05 | -0.89 | 0.00 | |
| comparator decision time, 1 mV overdrive (ns) | 8.98 | 10.57 | 7.56 | 30 (plan) |
| worst switch R_on times load (ns) | 0.49 | 1.22 | 0.22 | 2 (plan) |

Mismatch runs of 30 samples at tt give a comparator offset sigma of 2.22 mV (limit 5 mV), a sigma
of 0.056 mV for the change of that offset between the two decision levels, and a sigma of 1.36%
for the replica-to-filter tracking.

## Cutoff budget

The cutoff error at a corner is the sum of the lines below. The Q line is computed from the
measured Q, the tracking line is read from the tracking bench, and the rest is what remains of the
measured error.

| contributor | tt | ss | ff |
|---|---|---|---|
| Q away from 0.707, seen in the -3 dB point | -0.4% | -2.2% | +1.4% |
| replica-to-filter tracking at code 23 | -0.1% | -0.9% | 0.0% |
| threshold trim | +1.5% | +1.5% | +1.5% |
| the rest (quantization, offset residual, exponent of gm), by difference | -0.7% | -1.3% | -0.6% |
| measured cutoff error | +0.3% | -2.9% | +2.3% |

Random mismatch adds to this. The tracking sigma of 1.36% alone is about 4% at 3 sigma, which the
5% row cannot carry together with the corner terms. This is the main open item of the design. The
PMOS mirrors dominate it, and they can only grow together with a higher mirror pole, which would
also shrink the Q term.

## Limitations

The open items are listed in `signoff/pending`. The real-number model, its mismatch run, the
logic's model bench, reset test and OpenROAD flow, and the layout of gmc_core are not built yet,
so the mismatch row of the specification has not been judged.
