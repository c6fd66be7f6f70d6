package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches held_code.tcl]

test figures {figure lines are read, other lines are not} -body {
    figures_of "Doing analysis at TEMP = 27.000000\n t_done_us = 13.6008 \nv(out) = 1.2\ncode_cal = 22.5\nidd_ua = 1.5e+02\nvn_uv = \ncode_cal_2 = 1 extra\nnote x = y"
} -result {t_done_us 13.6008 code_cal 22.5 idd_ua 1.5e+02}

test held_half {the frozen code becomes half units} -body {
    list [held_code_of {code_cal 22.5}] [held_code_of {code_cal 24}] [held_code_of {code_cal 0}]
} -result {45 48 0}

test held_missing {no code_cal fails} -body {
    held_code_of {t_done_us 13.6}
} -returnCodes error -result {the calibration printed no code_cal}

test held_garbled {a code outside the DAC fails} -body {
    held_code_of {code_cal 70}
} -returnCodes error -match glob -result {code_cal 70 is not*}

test failures {errors and co-simulation warnings are failures, a clean log is not} -body {
    list [failure_of "Note: ok\nError: no such vector\n"] \
        [failure_of "Instance: acal   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.\n"] \
        [failure_of " meas tran x when v(a)=1 failed!\n"] \
        [failure_of "Warning: Eta0 = -0.0286127 is negative.\nvn_uv = 182.5\n"]
} -result {{Error: no such vector} {Instance: acal   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.} {meas tran x when v(a)=1 failed!} {}}

test expand {project includes are copied in, with nested ones, and ROOT is set} -body {
    set lines [expand [list {.include $ROOT/benches/gmc_lpf_frozen.inc} {x1 a b $ROOT/build/rtl/x.vvp}]]
    list [expr {[lsearch -glob $lines {Vheld_code5 *}] >= 0}] \
        [expr {[lsearch -glob $lines {*$ROOT*}] < 0}] \
        [lindex $lines end]
} -result [list 1 1 "x1 a b $root/build/rtl/x.vvp"]

test command_unset {the command fails outside a sign-off run} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {unset env($name)}
    catch {exec tclsh [file join $here .. benches held_code.tcl] benches/whole.sp benches/whole_ac.sp} output options
    array set env $saved
    dict get $options -code
} -result 1

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
