package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts thd_sweep.tcl]

test crossing_known {THD rising as the square of amplitude crosses 1% where it should} -body {
    # THD = 0.5% at 50 mVpp, so 1% falls at 50 * sqrt(2); the points bracket it at 66 and 80
    set points [lmap amplitude {50 66 80 100} {list $amplitude [expr {0.5 * pow($amplitude / 50.0, 2)}]}]
    set crossing [limit_crossing $points 1.0]
    set expected [expr {66 + (80 - 66) * (log(1.0) - log(0.5 * pow(66 / 50.0, 2))) \
        / (log(0.5 * pow(80 / 50.0, 2)) - log(0.5 * pow(66 / 50.0, 2)))}]
    list [expr {abs($crossing - $expected) < 1e-9}] [expr {$crossing > 66 && $crossing < 80}]
} -result {1 1}

test crossing_first_point {THD already above the limit at the least input fails} -body {
    limit_crossing {{50 1.2} {66 2.0}} 1.0
} -returnCodes error -match glob -result {*above 1.0% already at 50 mVpp*}

test crossing_never {THD that never reaches the limit fails} -body {
    limit_crossing {{50 0.2} {66 0.4} {200 0.9}} 1.0
} -returnCodes error -match glob -result {*below 1.0% up to 200 mVpp*}

test printed_known {the THD of a run with its amplitude comes back} -body {
    printed_thd "thd tt tone_amplitude=0.05: thd_pct=1.2345\nrow thd, missed"
} -result 1.2345

test printed_missing {a run that printed no THD fails} -body {
    printed_thd "thd tt tone_amplitude=0.05: failed"
} -returnCodes error -match glob -result {no thd_pct printed}

test noise_at_85 {the noise at 85 C is taken, where the noise row reads it} -body {
    printed_noise "noise tt: vn_uv=110.2\nnoise tt temp=85: vn_uv=131.6"
} -result 131.6

test noise_missing {a noise run without its 85 C line fails} -body {
    printed_noise "noise tt: vn_uv=110.2"
} -returnCodes error -match glob -result {no vn_uv printed at 85 C}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
