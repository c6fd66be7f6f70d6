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
