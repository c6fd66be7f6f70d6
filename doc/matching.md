# Matching of the transconductors

The calibration sets the replica's gm/C, and the filter follows only as far as its three
transconductors match the replica. To first order the calibrated cutoff of one part moves by
e1 + e2 - e3 - e_rep, the relative gm errors of ota1, ota2, ota3 and the replica, because w0
follows the mean of e1 and e2 and the -3 dB point of a Butterworth section moves one for one with
Q. With ota3 at four thirds of the unit, the cutoff's sigma is about 1.94 times one
transconductor's sigma(gm). This note records how the transconductor was resized for matching,
what each step bought, and why the project's own goal for it is still missed.

Figures come from the schematic unless they say extracted core. Mismatch figures are from the
tracking bench with its 30 fixed-seed samples at tt (`signoff sim signoff/gmc_lpf.toml tracking
--corner tt`). cutoff_tracking_pct is the filter's -3 dB point against the replica's ramp at one
held code, so its sigma is the cutoff error that mismatch leaves after a perfect calibration.
Group shares come from a linear study of one unit transconductor at tt, in which every device's
threshold was stepped in turn and weighted by the kit's Pelgrom slope. That study was run outside
the project and its scripts are not kept.

## Where the error comes from

In the symmetrical OTA the output gm error is half the sum of the two PMOS mirrors' and the NMOS
mirror's ratio errors, and a tail's current error enters times the exponent of gm in current.
The kit models threshold mismatch only (5.86 mV um for pfet_01v8, 3.36 mV um for nfet_01v8), so a
mirror's ratio error is its gm/Id times the threshold difference. The first build had its PMOS
mirrors at gm/Id 10 with 20 um2 a side, and these held most of the error. The PMOS diode already
takes 1.32 V at ss, 1.62 V, -40 C, so the mirrors cannot run at a higher overdrive, and more area
at the same current lowers the mirror pole, which moves Q at every corner.

## Steps

| design | cutoff against replica, sigma | tracking, sigma | replica offset, sigma | note |
|---|---|---|---|---|
| first build (commit 4709d84) | 2.20% | 1.36% | 3.0 mV | 82% of sigma(gm)^2 in the PMOS mirrors by hand estimate |
| PMOS mirrors copying at 1:2, input pair at twice the current (commit 0c4b616) | 2.03% | 1.30% | 2.56 mV | 235 uA at tt |
| NMOS side alone: turn-around cascodes, lower PMOS cascode bias, NMOS mirror at gm/Id 4.7, on the first build (not kept as such) | 2.09% | 0.95% | 3.23 mV | systematic offset within 0.03 mV |
| both together (commit abd64b5) | 1.50% | 0.77% | 2.09 mV | a search rails at ss, 1.62 V, 85 C with a three-sigma offset |
| input parts at twice the W/L (W 4.19 um, L 1.9 um), not kept | 2.28% | 1.03% | 1.93 mV | range restored, a third less tail current |
| PMOS mirrors at 3:1, input parts W 5.1 um, L 1.56 um, damping trim (commit 014458e, sign-off run) | 1.74% | 0.99% | 1.44 mV | every search at least 8 codes from a rail |
| the same with the faster tail line (commit 6f2c020, CI run of commit dc95f82) | 1.98% | 0.94% | 1.86 mV | another draw, see below |
| the same drawn and extracted, MIMs sized on the extraction (CI run of commit 5f246b3) | 1.94% | 0.99% | 1.49 mV | extracted core |

The last three rows are the same transconductor. Adding devices to the netlist (nine tail-diode
parts and the DAC's wider units) reassigns the fixed-seed draws, so they are two sets of 30
samples of one design. Thirty samples read a sigma to about 13%, so the design sits near 1.85%.

The kept transconductor on the schematic and as drawn, from the two CI runs:

| figure | schematic, CI run of commit dc95f82 | extracted core, CI run of commit 5f246b3 |
|---|---|---|
| cutoff against the replica, sigma over 30 samples at tt | 1.98% | 1.94% |
| replica offset, sigma over 30 samples at tt | 1.86 mV | 1.49 mV |
| replica offset at the three locked corners, no mismatch | -0.08 to 0.12 mV | -0.07 to 0.12 mV |
| mirror pole at the typical calibrated current, locked corners | 14.1 to 15.4 MHz | 12.5 to 13.8 MHz |
| Q after calibration, locked corners | 0.697 to 0.714 | 0.696 to 0.717 |
| output noise at 85 C, locked corners | 112.7 to 128.6 uV | 115.5 to 131.6 uV |
| supply current at tt, code held | 268.1 uA | 264.5 uA |

The drawn core has the same devices. Its mirror pole is about 11% lower because of the wiring on
the mirror nodes, and the MIMs were sized again so that Q and the replica's ramp stay where the
schematic had them at tt. Q in this table was read at the -90 degree point, as the benches then
read it. The pole fit that replaced that reading puts the same five-thirds damping at 0.587 to
0.593 over the locked corners (whole bench on commit 23beafe with the pole fit), which is why
ota3 and the MIMs were sized again.

The cascodes on both turn-around copies did more than remove the systematic offset. The PMOS
output copy used to sit 22 mV above its Vdsat at ss, so its current followed the cascode bias,
whose small diode then held 62% of sigma(gm)^2 at that corner. With each copy at its twin's Vds
and more room under the cascode, that share fell to 4%.

## How far 30 samples can be trusted

Every device of a netlist draws its mismatch in netlist order, so adding or removing a device
before the core gives every later device a new draw and the 30 samples become another set. The
changes to the DAC (ten more base units, seven more diode units) and the replica's tail switch
did that, and two rows that the old draws had met by a small margin missed on the new ones. To
tell a draw from a design change, the circuit of commit c9cd31b was run again with 40 unconnected
devices placed at the top of the bias mirror, which changes nothing but the draws (tracking and
model_mc at tt, 30 samples, extracted core).

| figure | circuit of c9cd31b, its own draws (CI runs of 5f246b3 and 337c66b) | circuit of c9cd31b, draws shifted | d74b438, its own draws (CI run) |
|---|---|---|---|
| replica offset sigma | 1.49 mV | 2.26 mV | 2.45 mV |
| cutoff against the replica, sigma | 1.94% | 1.56% | 1.66% |
| model_mc cutoff, least and greatest | 1.914 and 2.064 MHz | 1.882 and 2.118 MHz | 1.913 and 2.114 MHz |
| model_mc samples inside 1.9 to 2.1 MHz | 30 of 30 | 28 of 30 | 28 of 30 |

The old circuit misses both rows on shifted draws, just as the new one does, so the earlier
passes were single draws. On the new netlist the replica's tail switch was also bypassed (the
core's rep_tail tied to itail) with the draws left as they were, and the tracking figures came out
the same to three digits (2.45 mV, 1.66%), so the switch adds no error of its own. With a cutoff
sigma near 2% and its mean at 1.998 MHz, one sample leaves 1.9 to 2.1 MHz with a probability of
about 1.4%, and a set of 30 lands whole about two times in three. The specification's mismatch row
at tt therefore rests on the floor of the random line described above, and it is on the open list
with these records.

Since commit 810e9b8 the model's block runs place the whole part first, exactly as the whole
bench does, so model_mc's sample n is the same part as the whole bench's sample n. Since commit
a46c121 the model also takes its ramp's start offsets from transistor trials and holds the
filter's nodes where the filter's loop puts them. On the 30 samples at tt the model and the whole
circuit then agree to 0.04% in the mean cutoff and 3.7% in its sigma, and both put all 30 inside
1.9 to 2.1 MHz, from 1.902 MHz (sample 18 in both) to 2.083 MHz (*Model against the whole circuit
over mismatch*). The row is met on these draws, with its lowest sample 0.1% inside the limit, so
it still sits at its edge as the sigma above predicts.

Cutting ota3 from five input parts a side to four (commit c84897d) removed sixteen devices from
the core, so every later device drew again. The tracking bench was run on both circuits with
their own draws and with 40 unconnected devices ahead of the part, which shifts every draw
(`signoff sim` with 30 samples at tt, the pole fit's Q in both, every block extracted):

| figure, sigma over 30 samples at tt | five thirds (commit 23beafe with this tracking bench), own draws | five thirds, draws shifted | four thirds (commit 22fd05d), own draws | four thirds, draws shifted |
|---|---|---|---|---|
| cutoff against the replica | 1.81% | 2.08% | 2.25% | 1.75% |
| Q of the pole pair | 0.89% | 1.19% | 1.37% | 1.48% |
| replica offset | 2.28 mV | 2.17 mV | 1.86 mV | 1.77 mV |

The cutoff's sigma is the same on both circuits within what 30 samples can tell. Q spreads
about a third more with four thirds, but at Q 0.71 the -3 dB point moves 0.98% for 1% of Q,
against 1.31% at the old Q of 0.59, so the cutoff sees the same. On its own draws the
four-thirds circuit puts 29 of 30 model_mc samples inside 1.9 to 2.1 MHz at tt, from 1.920 to
2.103 MHz (sample 27, frozen 0.36 code above its continuous code), where the five-thirds circuit
had put 30 of 30 on its draws. At a cutoff sigma near 2% and a quantization of up to +/-1.1%,
a set of 30 samples lands whole between one time in three and two in three, so the
specification's mismatch row at tt is met or missed by the draw. A replica of two unit copies in
parallel halves its own share, and the cutoff's sigma falls to 1.80 times one transconductor's.
On the schematic's own draw that circuit read 1.67% for the cutoff against the replica and 1.69
mV for the replica offset, but it was left out for the run time of the whole part (*Design
failures*).

## Range at the slow hot end

The step that gave the best matching (1.50%) failed the range-end check. At ss, 1.62 V, 85 C its
input pair runs into strong inversion at the calibrated current, and gm rose only from 66.5 to
72.5 uS between 22 and 40 uA of tail-line current, while a search with a three-sigma replica
offset needs about 88 uS. That part would rail and leave the cutoff 10% off. Wider input parts
keep gm rising with current, but they also reach the target gm at less current, which lowers
the mirror current, the mirror pole and the mirrors' matching together. The 3:1 mirrors bring
the mirror current back at 268 uA of supply current at tt, against the 280 uA row.

Linear shares of sigma(gm)^2 in the kept design, at the typical calibrated current: PMOS
mirrors 64%, tails 11%, cascodes 14% before and 2% after the NMOS cascode bias went to L 14 um,
NMOS mirror 8 to 18%, cascode bias 4 to 5%. One transconductor's sigma(gm) reads 0.76% in that
study.

## What is still missed

The project's goal is a cutoff sigma of at most 1.4% against the replica at tt, which leaves room
for the worst of 30 samples at 2.9 sigma inside the specification's 5%. The kept design reads
1.74% and 1.98% on two draws of the schematic and 1.94% drawn and extracted. Three recorded
attempts (the 1:2 mirrors, the NMOS side, both together) and the range repair above did not reach
it, and the analysis points at the cause. At a fixed mirror pole and branch current, a PMOS
mirror's sigma^2 scales with its gm/Id, and gm/Id cannot fall at ss, 1.62 V, -40 C. The remaining
levers each cost a row: more mirror area lowers the pole and spreads Q further, a copy ratio of
1:4 needs about 50 uA more where the supply row leaves 12 uA, and narrower input parts fail the
range at the slow hot end. The row stays on the open list with its best figure.

The goal of 1.0% for a part at any corner is further still, and stays on the open list beside it.

Before the specification's own mismatch check, the cutoff in the model fed by block mismatch
runs, was built, its transistor-level stand-in was the whole circuit calibrated over 30 samples
at tt (`make mismatch` on commit 5f246b3, extracted core). It put every cutoff inside 1.9 to 2.1
MHz, from 1.901 to 2.063 MHz with a sigma of 2.18% and a mean 0.4% below the nominal run.

## Q over the corners

The design review asked for the systematic Q spread to shrink by at least 1.3 times. Read by the
pole fit, Q after calibration spans 0.6995 (ff, 1.98 V, -40 C, MIM high) to 0.7243 (ss, 1.62 V,
85 C, MIM low) over the locked corners and the crossings (`make systematic` on commit c84897d,
every block extracted), +/-1.7% about its centre. The first build's 0.686 to 0.722 was read at the
-90 degree point, which the pole fit replaced, so the two are not read alike and the goal stays
open.

*Systematic cutoff error* reads every case at its continuous frozen code, without the searches'
quantization, and shows where the spread of the cutoff comes from. The MIM corner alone moves the
calibrated cutoff by more than 5% (same run, thresholds 238.4 mV apart):

| process, supply, temperature | MIM low | MIM high | difference |
|---|---|---|---|
| ff, 1.98 V, -40 C | 2.0374 MHz | 1.9328 MHz | 5.4% |
| ss, 1.62 V, 85 C | 2.0431 MHz | 1.9384 MHz | 5.4% |

Process, supply and temperature at one MIM corner move it much less, by 0.9% over the four
MIM-high cases (1.9218 to 1.9384 MHz) and 0.7% over the four MIM-low ones (2.0286 to 2.0431 MHz).
The mechanism is the mirror pole. The kit moves the MIM capacitance by +/-11.5% between its
corners, and the calibration moves gm with it to hold gm/C. The tail current then moves by more
than gm does, because gm rises as about I^0.75, and the PMOS mirrors' gm follows the current,
while the mirror node's own capacitance stays put. So wp/w0 rises with the MIM capacitance, the
transconductors' lag falls, and the -3 dB point falls with it. The measured sensitivity is about
-0.23% of cutoff for +1% of MIM.

We worked through the levers on paper before spending a run on them, and none of them reaches the
review's goal without losing another row.

- A compensation zero from a device in series with each integrating capacitor adds a lead of
  w0 R C. With R following 1/gm of the mirror, the lead grows slightly with the MIM capacitance
  while the mirror's lag shrinks, so the two move the same way and the spread grows. A fixed
  resistor is worse, and R following 1/gm of the transconductor gives a constant lead that only
  shifts Q. The lag's spread can only be cancelled by a lead that shrinks as the capacitance
  grows, and no bias available here does that.
- A MIM share on the mirror node makes wp follow the capacitance. The sensitivity falls as
  (0.84 - f)/(1 - f), with f the MIM's share of the mirror node and 0.84 the measured ratio of
  the pole's shift to the capacitance's. It only vanishes at f = 0.84, where the pole falls about
  six times to near fc. At f = 0.5 the MIM term falls by a fifth, but the pole halves and the
  process and temperature terms double.
- A replica node with a larger MIM share than the filter nodes would move the calibrated w0 up
  with the capacitance and offset the Q term. It needs about 38% of each filter node in a
  capacitance that follows no corner (about 2.8 pF a node), which the kit does not offer on this
  area and which would bring its own corner.
- A higher mirror pole shrinks the Q term as 1/wp, but at a fixed inversion level and branch
  current the mirrors' sigma^2 rises with wp. Doubling wp would halve the Q term and raise the
  cutoff's sigma at tt from about 2.2% to about 2.8%, which puts the specification's own
  mismatch row (every one of 30 samples at tt inside 1.9 to 2.1 MHz) at risk.

The spread stays on the open list with this analysis. The threshold trim is already centred on
the continuous line (centre 1.9846 MHz at 119.2 mV with a half spread of 3.14%, and 120.1 mV puts
it on 2.0 MHz), so the trim cannot narrow it either.
