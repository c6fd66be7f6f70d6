# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Comparator offset moved with common mode

The first comparator had a strong clocked tail (W 4 um, L 0.15 um). Its kickback was about 9 mV
into the 4.6 pF replica node and more into the resistive threshold input, which gave -2 to -11 mV
of offset that changed with input common mode (vos_diff_mv -2.3 mV, comparator bench, schematic,
tt). Such an offset does not cancel between the two searches. We weakened the tail to W 0.42 um,
L 2 um, so the pair works in weak inversion and kicks little charge. The offset is now about
+3 mV and the same at both common modes (vos_diff_mv -0.1 mV).

## Unequal load on the comparator's latch nodes

The SR latch hung directly on outp and outn, and its loading depended on the stored state, which
added a state-dependent offset. Both nodes now drive equal minimum inverters in front of a NOR latch.

## Reset-switch charge injection

Without compensation the reset switch left -1.3 mV on rep_out at the 0.825 V level and +6.1 mV at
1.075 V (scratch run, schematic, tt), about 1.5% of error in the mean because the two searches
start from different levels. Dummies of two thirds of the pass devices' size were added on the replica side, with the PMOS
dummy driven by a second inverter so that it turns on only after the pass PMOS is off. The
injection is now within -1.3 to +0.03 mV at both levels and all three corners.

## Damping ratio and the mirror pole

With first-cut mirrors a 3:2 damping transconductor gave Q = 0.786 at tt, because the mirror pole
near 24 MHz adds about 0.23 to 1/Q. Every unit device is now built from three equal parts, so the
damping transconductor can be five thirds of the unit (5:3), which gives Q 0.705 at tt.

## Narrow input devices

Input devices of W 1.67 um at the same total W/L put the cutoff 13% low, from the narrow-width
behaviour of the model. The input W/L went up to 1.66 with W 2.1 um per part.

## Tail in triode at ss

A unit tail of W/L 8 sat at 0.075 V at ss_1v62_m40c, so the cutoff there was low and stopped
rising with current. The tail went to W/L 12. The cutoff at ss still flattens above about 18 uA,
which limits the top of the search range at that corner.

## DC gain without cascodes

Without output cascodes the transconductor's gain was 46.3 dB, limited by the NMOS output device,
and a longer L would have loaded the mirror node and lowered its pole. Output cascodes with a bias
made inside each transconductor (the cell has no bias pin) give 62.6 to 70.9 dB.

## Systematic offset from the NMOS mirror

A cascode bias diode of L 6 um left the NMOS output mirror at 0.18 V, which made 0.3 uA of
systematic output current, about 5 mV of offset. The diode's L went to 12 um, which moved that node
to 0.25 to 0.34 V. A systematic offset of -1.2 to -2.6 mV remains (tracking bench, schematic).

## Damping transconductor out of step with the unit

Cascodes in the unit transconductor but not in the damping one gave Q = 0.66, and a later copy left
the damping transconductor with three tail parts instead of five, which gave Q = 0.93. Both now
have the same cascodes and five tail parts.

## Slow gain bench

A DC sweep in 2 uV steps took over 10 minutes with cascodes, because every point needed gmin
stepping. The gain bench now holds the output with an integrating servo and reads the gain from an
.op and a 1 Hz .ac at 26 output levels.

## A second analysis restarts the co-simulated logic

The first whole bench ran its .ac after the calibration transient in the same ngspice process.
d_cosim starts Icarus again for every analysis, and Icarus refuses a second start, so the run
printed mismatched port counts and the sign-off voided it. The held-code analyses now run in a
second ngspice process (`benches/held_code.tcl`), with the frozen code held by bench levels through
kit buffers in place of the logic.

## Decks run outside the sign-off used another compatibility mode

A deck copied out of a sign-off run folder and run by hand gave a different replica ramp (208.6 mV
against 214.3 mV at ss_1v62_m40c). The sign-off runs ngspice with the kit's `ngbehavior=hsa`
start-up file, and the copy did not. Scratch runs now point `SPICE_USERINIT_DIR` at the sign-off's
start-up folder.

## Tracking read from one ramp polarity

The first tracking bench timed only the rising ramp and read +4.1% at tt. We cut C_rep by 4% on
that basis and the calibrated cutoff fell to 1.917 MHz (whole bench, schematic, tt). The replica's
systematic offset of -1.26 mV adds to one step and takes from the other, so one ramp alone is off
by about 5%. The bench now times both ramps as the two searches do, C_rep went back to 4.19 pF, and
the tracking error reads -1.2% at tt.

## Distortion at ss with vcm at 0.95 V

THD reached 2.1% at ss_1v62_m40c (thd bench, schematic), mostly second harmonic. At 1.62 V and
-40 C the PMOS diode loads take 1.32 V, so the input pair's drains sit near 0.3 V and its tail
near 0.14 V, and the signal pushed the pair toward triode. Raising vcm made it worse (4.8% at
1.0 V). We set vcm to 0.875 V, which gives 0.50% at ss, 0.24% at tt and 0.17% at ff in a scratch run (schematic) of
the core alone, and moved the thresholds, the ramp range and every bench level with it.

## Comparisons in ngspice control blocks

In a `.control` block `>` and `<` redirect output, so `let level = v(x) > 0.9` wrote a file
named 0.9 and left a wrong value. Comparisons are written with `gt`, `lt`, `ge` and `le`.

## Measure results read as figures

`meas` in a control block prints "name = value", and the sign-off tool reads every such line as a
figure, so helper values such as the enable time turned up in the results. Such measures are now
sent to /dev/null, or replaced by vector operations, and only the real figures are echoed.

## Sensed tail current ringing at ss

With trapezoidal integration at ss_1v62_m40c the sensed tail current in the start-up bench kept
alternating by about 0.1% from one time step to the next and never decayed, so the 0.2% settling
test could not pass. The start-up bench uses gear integration.

## Bias unit current low at ss

The unit current was 5% low at ss_1v62_m40c because the L 2 um NMOS copy in the bias mirror sat at
0.30 V drain voltage against 0.74 V on the reference diode. Both devices went to L 4 um, which
leaves the unit current 3.5% low at ss. The calibration absorbs a common shift like this one, so
only the DAC's span matters here.

## Vectors belong to their plot

The whole bench read the supply level into a vector before its `.ac`, and the second `alter`
after the first `.ac` failed, because vectors are kept per plot. Values needed across analyses
are now kept in control variables (`set`).

## Tracking read to simulator tolerance

The tracking figure at tt moved from -0.20% to -0.38% when only the order of four buffer
instances in its deck changed. The replica's step is read as the difference of two node voltages
near 0.9 V, and the default reltol lets each sit about 1 mV off, so the 25 mV step read 24.95 or
25.00 mV from one run to the next. Every simulation of the project now runs with reltol 1e-4,
which reads the step as 25.000 mV and moves no frozen code at any corner.

## Node capacitance read at 1 GHz

The first trim of C1, C2 and C_rep for the doubled input pairs took each node's capacitance from
an ac current injection at 1 GHz. There the tail nodes are held by their own capacitance, so a
pair input shows its whole Cgs, about 35 fF a part. At 2 MHz the tail follows the gate and a
driven input part adds only about 30 fF, a dummy part about 14 fF. The MIMs came out too small,
and the replica too small most of all, so tracking moved to -0.76% and Q to 0.692 (tracking bench,
schematic, tt). Node capacitance is now read at 2 MHz with the other filter nodes held, and
ota3's own delay (about -0.70 pF on vout) is taken out before the nodes are compared.

## Feedthrough from a wider input pair

With the PMOS mirrors copying at 1:2, the input pair needs twice its W/L. Doubling its width at
L 3.8 um doubled its gate area, and the attenuation at 20 MHz fell from 37.1 to 32.8 dB (whole
bench, schematic, tt). vin reaches vout through ota1's tail node and the Cgs of its inn side, and
that path stays flat above the cutoff, so it sets the floor near -40 dB that the response shows.
We kept the gate area at 23.9 um2 a side with parts of W 2.96 um and L 2.69 um, which restores
the floor and leaves the node capacitances within 10 fF of their old totals, so C1, C2 and C_rep
stay as they were.

## Systematic offset from two opposite Vds errors

The first transconductor had -0.9 to -1.6 mV of systematic offset. It was the sum of about
-3.3 mV from the PMOS output copy sitting near triode and +2.4 mV from the NMOS mirror's Vds
against its diode. A cascode on the NMOS turn-around copy alone made it -3.3 to -4.2 mV. Both
turn-around copies now have a cascode equal to the one on their output twin, so each pair of
copies sits at one Vds, and the offset is within 0.03 mV at every corner (.op study, schematic).

## Cascode bias in the gm error at ss

The PMOS output copy sat only 22 mV above its Vdsat at ss_1v62_m40c, so its current followed
casp, and the small cascode bias diode (W 0.5 um, L 3 um) reached gm through it. A linear
sensitivity study put 62% of the gm variance at that corner in the cascode bias branch. The bias
diodes went to L 4.5 um, which leaves the copy 97 mV above its Vdsat there.

## Cascode bias source in triode at ss, 1.62 V, 85 C

Raising nbias for an NMOS mirror at lower gm/Id left the bias source 50 to 90 mV into triode
with regular-Vt NMOS cascodes. The NMOS cascodes are now lvt, which takes nbias down by about
0.13 V.

## Dummy tails out of step with the unit

A draft with larger unit tails kept the dummy tails at their old size, and the dummies drew 11
to 15% less current than a filter input pair. Dummy tails follow the unit tail part for part.

## Start-up read at the DAC output

The start-up bench sensed the DAC's output current, which settles about 0.25 us before the tail
line does, because the tail gates charge through the diode. It would not have caught a slow tail
line. It now senses one more tail part hung on the line.

## Narrow NMOS mirror devices

The nfet_01v8 model scales its mismatch draw up for narrow devices (about 1.55x at W 0.42 um
and 1.4x at W 0.52 um), so A/sqrt(WL) alone makes a narrow mirror look better than it is.
Mirror sizes are judged with the model's own draw.

## Transconductor out of range at the slow hot end

With the 1:2 PMOS mirrors and input parts of W 2.96 um, L 2.69 um, a search with a three-sigma
replica offset railed at code 63 at ss, 1.62 V, 85 C (range_end bench, schematic). We first took
it for a DAC limit and moved the DAC to a base of 5 units of iref/8, which did not help. The input
pair is in strong inversion there at the calibrated current, and gm rose only 9% from 22 to 40 uA
of tail-line current (72.5 uS at most, against the 88 uS that such a search needs). A higher vcm
made it worse, because the pair then ran out of drain headroom. Input parts at twice the W/L on
the same gate area (W 4.19 um, L 1.9 um) reached 100 uS, but the tail line then carried a third
less current, which lowered the mirror pole (Q 0.731 at tt) and raised the random gm error
(cutoff against the replica sigma 2.28% over 30 samples at tt, tracking bench, schematic). The
PMOS mirrors now copy at 3:1 with input parts at three times the first cut's W/L (W 5.1 um,
L 1.56 um) on the same gate area. That brings the mirror current back, every search stays at
least 12 codes from a rail at that crossing, and the DAC went back to units of iref/16 on a
base of 6. The damping transconductor has one tail part more than five thirds of the unit, which
holds Q at 0.705 at tt.

## Tail line too slow after enable

With nine tail parts a unit and the tail line at about 7.7 uA, the start-up bench read 1.55 to
1.75 us to 0.2% (sign-off run, schematic), over the 1.5 us row. The line holds about 64 tail
parts, and charging their gates from the DAC current alone took most of that time. The DAC unit
went to three times its current (W 1.5 um units, three copies of the reference into the bias
diode) and the tail diode to nine parts, so each tail part carries the same current from a line
that moves three times faster. Start-up now reads 0.88 to 0.91 us. Supply current rose by about
50 uA, because the DAC steers every unit it does not use to ground.

## Benches lost their next-stage load on the extracted core

Once gmc_core had its layout key, every bench that loads vout with a unit transconductor as the
next stage stopped with "unknown subckt ... ota". The extracted core is one flat netlist, so
the ota subcircuit no longer came with it. Listing the unit transconductor as a cell of its
own brought the load back, but the sign-off then reported every row on the core, the gain and
phase-margin rows too, as a schematic row. Both configurations now take the unit
transconductor's schematic as a SPICE include, for the benches' load alone.

## Extracted core slower than the schematic

With the schematic's MIM sizes the extracted core read a replica ramp of 1.914 MHz where the
schematic gave 2.024 MHz, a filter w0 of 1.900 MHz, and Q 0.715 against 0.706 (tracking bench,
tt, one sample, extracted core). Every output node carried 5 to 6% more capacitance. About 4.4%
of each MIM's value is a plate-to-plate term that Magic adds on top of the device, and the
wiring adds 60 to 100 fF a node, most of it on vout. Q rose further, because the mirror pole fell
from 14.7 to 13.1 MHz with the drawn mirror nodes (ota_loop, tt). The calibration would have
absorbed the slower nodes with about 8% more tail current, which the supply row at tt has no
room for. The MIMs were sized again on the extraction, with C1 and C2 set apart to bring Q back to
0.707 at tt and C_rep set for zero tracking error. The same bench then read a ramp of 2.019 MHz,
Q 0.7075 and a tracking error of -0.004%.

## Logic file lost from a folder with capitals

A clone under a folder named CaseTest printed "Unable to open input file" for the logic's .vvp,
with the path in lower case. The co-simulator then reported no ports and the calibration never
ran (whole bench, schematic, tt). ngspice 45 keeps the case of quoted text on a code
model's .model line only when the line holds exactly one pair of double quotes. The d_cosim line
had two (the simulation name and the path), so the whole line was lowercased. The path now
stands alone on the .model line, with the simulation name and the delay on a continuation line,
and `make path-test` runs the logic from a copy of the project under CaseTest. In a deck with the
logic alone, the missing file also left ngspice waiting forever, so the test stops ngspice when
that message appears.

## Crossing runs at the wrong temperature

Once the whole bench had rows at 85 C on the slow corner and at -40 C on the fast one, `signoff
sim` on any corner ran that bench at the corner's own temperature and at both of those as well.
The crossings generator read the first figure line that it found for a crossing, which could
belong to one of the extra runs, and each crossing cost three whole-circuit runs. The generator
now pins the temperature of every bench to the crossing's own with `--at temp=`.

## Model parameters left at zero

The first model calibration froze code 34.5 with cal_err at tt, where the transistors freeze 19.
Icarus 13 compiled the parameter loader's `case` on a string key into a width mismatch, printed
"VVP ERROR" for each scalar and went on with every bench level, threshold and trip point at zero.
The loader now tests the names in an if chain and stops on an unknown one, and the model bench
fails on any "ERROR" in the simulator's log, not only on its exit status.

## Block-run lines broken by ngspice's notes

The model's block deck printed its admittance table to standard output, and a "dynamic gmin
stepping" note on standard error landed in the middle of one line, which the fitting script then
rejected as garbled. The deck now appends its table to a file of its own with `echo ... >>`.
Note also that `ac lin 2` in ngspice 45 gives one point, not two, so the deck sweeps three points
and reads the first and the last.

## Crossings of the held level outside the comparator's codes

The first trial table of the whole bench at tt (commit 7e2c461, extracted gmc_core and the other
blocks as schematics) held the replica 0.38 mV above vth_hi at code 19 in the first search and
0.46 mV above vth_lo at code 19 in the second, where the comparator judged both below its
threshold. The held levels alone put the crossings at 18.950 and 19.063, just outside the codes
that the comparator chose (19 and 20, 18 and 19), so a reading that demanded a sign change
between them would have failed. The line through the two trials is now followed past them, and
only a held level more than 20 mV past the threshold against the comparator's decision fails.
A first cut allowed half a code, but a comparator offset of three sigma (about 10 mV with its
systematic part) is two to five codes of held level, so mismatch samples would have failed. The
comparator's offset enters the two searches with opposite signs and cancels in the continuous
frozen code (19.006 against the frozen 19.0).

## Sensed currents ringing in the power-edge bench

The first run of the power-edge bench stopped on its own check that the tail lines had come to
rest before the next edge (power_edges, tt, extracted core). With trapezoidal integration the
current of the sense part on rep_tail alternated by about 0.6% from one time step to the next
after the reset edge, and the sense part on itail by about 0.05%. The alternation decayed with a
time constant near 5 us, while the gate voltages of both lines agreed within a few microvolts.
The bench now uses gear integration, as the start-up bench does, and reads both lines back
within 0.31 us of reset at every locked corner (power_edges, extracted core, commit 6b4e45e).

## Tail current shifted by leaking DAC switches after done

With the dump switches opened at done, the whole bench at ff_1v98_85c froze the same code as
before (18) but read 2.0218 MHz against 2.015 MHz, and the power-edge bench saw the filter tail
current rise by 0.39% when done rose (extracted core, commit 6b4e45e). Each unused DAC unit then
floats up to vdd behind its off tail switch, and the steering switches at L 0.15 um leaked about
94 nA into itail at that corner. Every steering switch went to L 0.25 um with the same width,
which brings the shift to -0.001% (power_edges, ff_1v98_85c, extracted core) and leaves the DAC
monotonic at ss_1v62_m40c (least step 0.969 LSB, dac_sweep, schematic).


## Comparator drawn into a device cell

The first comparator layout reported 0.01 x 0.01 um and no DRC errors (layout/comparator.tcl).
Making a device cell with the kit's generator loads that cell in place of the top cell, so every
later shape landed in the last device cell and the top cell stayed empty. Every device cell is
now made before the top cell is opened.

## Reset switch pass device shorted by its gate bar

At L 0.15 um the kit's generator puts gate contacts on both sides of a multi-finger device,
whatever topc and botc say. A single gate bar across all of them shorted a and b of the pass
NMOS, which showed only as metal1 width errors (met1.3a) on a merged 3 x 3 um sheet. Each side
now gets its own bar, joined by a metal1 loop past the device's right end, and the script stops
if a strip on the ring net would cross a bar.

## Clock coupling unequal on the comparator's latch nodes

The first track order of the comparator put 0.6 fF of clk onto outn against 1.5 fF onto outp
(extracted). Every channel now lists its nets in mirror order about the middle, and the input
pair's drains got a channel of their own, since their stubs met the latch's.

## Shared layout settings redrawing gmc_core

The first row procedures for the bias mirror set globals named track_pitch, ring_margin and
device_gap in the shared file. gmc_core's script sets the same names before it sources that
file, so gmc_core would have been drawn at other pitches. It showed on comparing gmc_core's
extraction and cell file before and after. The new settings have their own names (row_*), and
gmc_core's extraction is unchanged.

## Start-up fault no longer caught once the bias mirror was drawn

The planted fault that shortens the reference diode patched only the schematic. With the bias
mirror simulated as extracted, the start-up bench ran on the unchanged layout and passed (1.035
us at tt). The patch now shortens the diode in the layout script too, so the extraction still
matches its schematic, and the fault rebuilds the layout before its run. At tt the patched copy
misses the start-up row, 1.78 us against 1.5, with the tail part at 0.86 uA.

## Metal3 islands at the DAC's tap stacks

The first cal_dac layout had 42 minimum-area errors (met3.6) at the via stacks that join each
tap strip to its supply riser, since the via2 and via3 pads alone are under 0.24 um^2. A 0.7 x
0.4 um metal3 patch now sits at each stack.

## The model read high at equal codes

With both searches and the filter read at the same code, the model's cutoff sat 1.1% above the
transistors' at tt and at ss_1v62_m40c, and its searches froze about 0.6 code lower (model bench
and whole_ac at held codes, extracted core). Two terms were missing. The input pairs' gate
capacitance couples vin to vout by about 50 fF, and that feedthrough lowers the response near
the cutoff by 1%. The replica's ramp was taken as its small-signal gm times the 25 mV step,
while the pair compresses at that step, so the model's ramp was too fast. The block run now
takes the feedthrough from vin to vout, ota1's transconductance from its vout side, and the
replica's output current over its ramp for both steps, all on the whole part in place.

## The model's searches sat a third of a code from the transistors'

With the part in place, the model's continuous codes agreed with the whole circuit's, but each
search did not. On the 30 samples at tt (model_mc in the CI run of commit 7ef6e61 against `make
mismatch` on commit 810e9b8) the model's held level at the strobe sat 1.63 mV below the
transistors' in the up search and 1.67 mV below in the down search, with a sigma of 0.2 mV, and
about the same at ss_1v62_m40c and ff_1v98_85c. A common shift moves the two crossings apart by
about 0.3 code each way and leaves their mean, so it showed only where a search ended on the
other side of a code. Transients of single trials at tt, with the logic's timing, split it. The
mirrors' lag takes about 3.0 mV off the start of each ramp and gives 3.4 mV back after the step,
the moving node draws about 6 nA that the DC currents miss, and the reset switch's injection
measured with no step (0.3 and 1.1 mV) does not appear when the step starts on the release edge.
A first fix took one trial each way at code 20. It left the down search 0.25 code off for
samples whose down crossing sits near code 27, because the part that the DC currents miss grows
with the ramp's current (the down step goes through one more mirror), and 0.45 mV off at the
nominal part, because a trial that follows a trial starts differently from one after a long
reset. The block run now takes two trials in a row each way, at the code nearest that search's
crossing, and the model starts its ramp from the reset level plus the difference between the
second trial and its own analytic ramp. At the nominal part and at sample 13 the searches then
land within 0.04 code of the transistors' (the model_mc bench's command on commit a46c121, run on
the sign-off's netlists of those two parts).

## The model's filter read 0.9% high on one mismatch sample

After the searches agreed, sample 4 at tt still froze on the same code in the model and in the
whole circuit (20.5) but read 2.102 MHz against 2.082 MHz. Its gm values at the sampled words
matched direct runs within 0.04%. The block run held n1 and vout at vcm, while in the filter the
transconductors' offsets put n1 12 mV below vcm and vout 3.4 mV below. ota2's input pair then
runs 12 mV from balance and has about 2% less gm. The block run now lets the filter's loop set
n1 and vout first, with the holds opened through resistors, and holds them at those levels for
the admittance runs. Sample 4 then reads 2.083 MHz in the model (the model_mc bench's command on
commit 4f3ba27 with this change applied), and the nominal part is unchanged.

## Model mismatch samples cut off at ten minutes

With two trials each way, a model_mc sample takes about six minutes of one core, and with ten
runs sharing eight cores several samples at ss_1v62_m40c and ff_1v98_85c passed the bench's
ten-minute limit and were stopped without a figure. The bench now has the half hour of the other
benches that simulate the whole part.

## Q read at the -90 degree point

The whole bench and the model read Q as the gain at the frequency where the phase of vout/vin
falls through -90 degrees. That equals Q only for a pure biquad. The mirror poles and the input
pairs' feedthrough add phase lag, which moved the -90 degree point from the pole pair's 2.51 MHz
down to 1.97 MHz, where the gain was still 0.71, while the dominant pole pair had Q 0.589 (whole
bench at tt, every block extracted). C1 and C2 had been sized to that reading, so q_cal passed
while the filter's response was that of a Q 0.59 lowpass, 0.4 dB low at 1 MHz and 2 dB short of
a Butterworth response at 4 MHz. Q is now the Q of the dominant complex pole pair, from a
rational fit of the response up to 6 MHz (two zeros, four poles), in the whole bench and in the
model alike. Its known-answer tests put an extra pole, a zero pair and a second pair beside the
dominant one, where the -90 degree reading is wrong.

## Filter Q 0.59 behind ota3's lag

Read by the pole fit, the calibrated filter had Q 0.587 to 0.595 at every locked corner and
crossing. ota3's mirror lag turns part of its damping into a negative capacitance on vout, and
the lag of ota1 and ota2 takes from the damping as well, so C2 at 3.59 pF against C1 at 4.03 pF
left the pair at 2.51 MHz with Q 0.589 at tt. Keeping ota3 at five thirds of the unit and
raising C2 to 5.0 pF brought Q to 0.711, but THD at ff, 1.98 V, -40 C, the least tail current
of the range, rose from 1.02% to 1.18% (thd bench, threshold 119.2 mV). ota3 is now four thirds
of the unit (four input parts a side, twelve tail parts), with C1 at 5.30 pF and C2 at 3.80 pF.
The cubic currents of ota2 and ota3 on vout cancel in proportion to 1 - (gm3/gm)^2, so THD there
fell to 0.51% while Q came to 0.702 to 0.722 at the locked corners (held-code responses at the
frozen codes, every block extracted).

## The mismatch row missed by one sample of 30 after ota3 was cut to four thirds

With ota3 at four input parts a side, the model fed by block mismatch runs puts 29 of the 30
fixed-seed samples at tt inside 1.9 to 2.1 MHz, from 1.9199 to 2.1031 MHz, with sample 27 frozen
0.36 code above its continuous code and a sigma of 2.30% (model_mc, signoff sim on commit
22fd05d, every block extracted). The five-thirds circuit had met the row on its own draws, but
cutting ota3 removed sixteen devices and redrew every later one. The cause is the spread itself:
the calibrated cutoff moves by e1 + e2 - e3 - e_rep, the relative gm errors of ota1, ota2, ota3
and the replica, so its sigma is about 1.94 times one transconductor's, and a whole code, about
2% of gm, lets the frozen code add up to +/-1.0%. At that sigma a set of 30 samples lands whole
about one time in two, so the row has no margin and the draw decides it. The row is still missed
on main after three recorded attempts.

Each lever was judged first by the tracking bench's 30 samples at tt on the schematic
(`signoff sim ... tracking --schematic --samples 30`), whose cutoff against the replica's ramp at
one held code is the spread that a perfect calibration leaves. The circuit of commit aaad354 read
1.89% there (1.13% tracking, 1.90 mV replica offset, each netlist on its own draws).

- A finer frozen code (a quarter-unit cell and seven trials a search) halves the quantization,
  whose share is a uniform +/-0.5 code, about 0.6% sigma. Against a random sigma near 2.2% that
  moves the whole sigma by about 0.06 points, so it was not built.
- Every transconductor and the replica at two units' parts, ota3 at eight thirds, the dummy pairs
  and all three MIM capacitors doubled: 1.06% (0.55% tracking, 1.32 mV). The tail line then
  carries about twice the gate capacitance, and the start-up bench's enable-to-settled time rose
  from 0.84 to 0.86 us to 1.18 to 1.23 us on the schematic, where the extraction had added about
  0.2 us before, against the specification's 1.5 us; the 9.2 pF replica node would also double
  the replica switches' on-resistance times load, 1.26 ns at ss against the project's 2 ns. Not
  built.
- Attempt 1: ota1 and ota2 at two units' parts and ota3 at eight thirds, at the replica's current
  density, with C1 (10.64 pF) and C2 (7.71 pF) doubled and sized again on the extraction, the
  replica left as the unit. On paper the cutoff's sigma falls from 1.94 to 1.54 times the unit's,
  and the schematic's own draw read 1.13% (0.67% tracking, 1.61 mV). Drawn and extracted (gmc_core
  299 x 314 um, SIGNOFF PASS on its own configuration), it calibrated at tt to code 19, 2.008 MHz,
  Q 0.712, with 228 uA against 132 uA, and at the other locked corners to 1.954 MHz (ss, Q 0.698)
  and 2.062 MHz (ff, Q 0.717) before the last 0.5% trim of C1 and C2. On its own extracted draw
  the tracking bench read 1.74% for the cutoff against the replica (1.04% tracking, 2.11 mV
  replica offset), and model_mc over samples 1 to 23 read a sigma of 2.31% (1.96% at the
  continuous code), with sample 23 at 2.1111 MHz, 0.53% over the limit, frozen 0.19 code below its
  continuous code (signoff sim with --samples 23 on the circuit of this attempt, every block
  extracted). Sample 23's pole Q was 0.736 against 0.712 nominal, so the Q term carried most of
  that sample's error. The miss grew from 0.15% to 0.53% over the limit and the replica offset's
  sigma from 1.86 to 2.11 mV, while the supply current rose by 96 uA, so the change was left out.
  On paper the replica's error, which this attempt left at the unit's, is now the largest single
  share of the cutoff's variance (1 of 2.375 unit variances). No commit holds this circuit; its
  runs were made on a working copy of commit aaad354 with the change applied.
- Attempt 2: every transconductor, the replica and both dummy pairs at two units' parts (six input
  parts a side for ota1, ota2 and the replica, eight for ota3), the three MIM capacitors doubled
  (C1 10.6 pF, C2 7.60 pF, C_rep 8.14 pF), the reset switch and the multiplexer's reset-level
  gates doubled for the 9.2 pF replica node, and every tail part at W 8 um, L 2 um (see the
  start-up failure below). With every share halved the cutoff's sigma falls to 1/sqrt(2) of the
  four-thirds circuit's on paper. model_mc put all 30 samples at tt inside, from 1.9458 to 2.0911
  MHz, mean 2.0136 MHz, sigma 1.60% (signoff sim on the working copy committed as c08bd6b, every
  block extracted), at which a set of 30 lands whole about nine times in ten. The tracking bench
  read 1.58% for the cutoff against the replica, 0.89% tracking and a replica offset sigma of 1.33
  mV (CI run of commit c08bd6b). The whole bench calibrated at 1.985 MHz (tt), 1.945 MHz (ss, Q
  0.701) and 2.052 MHz (ff, Q 0.719) with 222.6 uA at tt, and the noise at 85 C fell to 85.7 to
  97.5 uV. The row is met, but the part cannot yet be signed off. Every run of the whole part is
  about 1.7 times slower. In the CI run of commit c08bd6b the thd and model benches gave no figure
  at any of the three locked corners, because ngspice or the model's command had not finished
  within their 30-minute limits. gmc_lpf ended SIGNOFF FAIL, and the run took 143 minutes on eight
  cores against CI's 120, where the CI run of commit 82cf084 took 56. The model_mc comparator
  block run, whose sixteen bisection transients each solve the whole part's operating point again,
  is about 70% of a sample. The circuit is not on main.
- Attempt 3: the replica alone at two units, as two unit transconductors in parallel on rep_out, the
  smallest of the changes, since the replica was the largest single share. C_rep went to 8.18 pF
  (w=l=63.94 um), sized on the extracted core so that the continuous cutoff at tt stays at 2.001
  MHz. The dummy pairs went to six input parts a side and eighteen tails each, so the node sees
  twice a filter node's gates. The reset switch and the multiplexer's reset-level gates were doubled
  for the 9.2 pF node, which kept every switch row where it was (1.26 ns at ss). The filter was not
  touched. On paper the cutoff's sigma falls from 1.94 to 1.80 times one transconductor's (3.25 unit
  variances against 3.75), which raises the chance that a set of 30 lands whole only from about one
  in two to about two in three. The schematic's own draw read 1.67% for the cutoff against the
  replica, 0.83% tracking and 1.69 mV of replica offset, against 1.89%, 1.13% and 1.90 mV for main's
  circuit (tracking bench, `--schematic`, 30 samples at tt). Drawn and extracted (gmc_core 249.9 x
  349.3 um, SIGNOFF PASS on its own configuration before the last 1.4% trim of C_rep, 0 DRC errors
  after it, and SIGNOFF PASS on the configurations of the reset switch, the multiplexer and the
  comparator), the whole bench calibrated at tt to code 18.5 and 1.983 MHz, 2.001 MHz at the
  continuous code, Q 0.712, with 132.3 uA after done. model_mc put samples 1 to 28 at tt all inside
  1.9 to 2.1 MHz, from 1.9202 MHz (sample 24) to 2.0330 MHz (sample 27), mean 1.9929 MHz, sigma
  1.56% (1.64% at the continuous code), Q 0.696 to 0.724 (signoff sim at tt with 30 samples on the
  circuit of this attempt, every block extracted, stopped after 28 samples for time, so samples 29
  and 30 and the nominal run were not read). The extra replica copy, the dummy parts and the wider
  switches take the drawn blocks' extracted devices from 751 to 931, and every run of the whole part
  was slower. The whole bench at tt took 22.9 minutes among eight runs, where main's circuit took
  17.8 among four. The thd bench at tt had not finished after its 30 minutes among eight runs, and a
  model_mc sample took about 26 minutes among eight runs against its 30. Running the tone in a
  second process at the frozen code did not help, because the calibration transient ahead of it took
  27.9 minutes under that load. The change could not be shown within the benches' limits in a CI
  run, so it was left out, and main keeps the single replica. No commit on main holds this circuit.
  Its runs were made on a working copy of commit 4c1c281 with the change applied, committed as
  6828592 on the branch replica-two-units.

With three attempts recorded, the row stays on the open list as missed with main's figure. The
analysis is the same for all three. On paper only the whole part at two units' parts puts a set of
30 inside with margin (about nine times in ten), and its whole-part runs, like the replica's alone,
do not fit the benches' 30-minute limits as they stand. A smaller change to the filter cannot stand
alone, because Q follows gm3 against the pair of gm1 and gm2 and C1 against C2.

## Start-up past 1.5 us with the tail line doubled

In attempt 2 above the tail line carried about 1.9 times the gate area of the four-thirds
circuit, and the start-up bench's time from en to a tail current within 0.2% rose from 1.015 to
1.617 us at tt on the extracted core, against the specification's 1.5 us. The DAC current
charges the line through the diode, so it slews at about I/C, and the filter's own start-up
transient couples onto it on the way in, so the last excursion from the band was an undershoot
near 1.3 us. Shortening only the dummy pairs' tails to W 4 um, L 1 um gave 1.511 us. With every
tail part, the diode and the cascode-bias sinks at L 2 um and W/L unchanged (W 8 um, 0.44 times
the gate area) it read 1.107 us at tt, 1.104 us at ss_1v62_m40c and 1.076 us at ff_1v98_85c
(startup bench, every block extracted).
