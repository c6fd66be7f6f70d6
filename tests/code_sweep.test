package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts code_sweep.tcl]
set cases [file join $here cases code_sweep]

proc place {step} {
    list [dict get $step code] [dict get $step half]
}

test planted {the one planted fall is found at code 37, half 1} -body {
    set steps [sweep_steps [read_sweep [file join $cases planted.txt]] gm_replica]
    set falling [nonmonotonic_steps $steps]
    set step [lindex $falling 0]
    list [llength $steps] [llength $falling] [place $step] \
        [format %.2f [expr {[dict get $step before] * 1e6}]] \
        [format %.2f [expr {[dict get $step after] * 1e6}]]
} -result {127 1 {37 1} 76.48 76.28}

test planted_filter {the filter column of the same table has no fall} -body {
    nonmonotonic_steps [sweep_steps [read_sweep [file join $cases planted.txt]] gm_filter]
} -result {}

test largest_first {largest step ahead of the least} -body {
    set summary [sweep_summary [read_sweep [file join $cases planted.txt]] gm_replica]
    list [place [dict get $summary least]] [place [dict get $summary largest]]
} -result {{37 1} {5 0}}

test least_first {least step ahead of the largest, and the other way round in the filter} -body {
    set rows [read_sweep [file join $cases monotonic.txt]]
    set replica [sweep_summary $rows gm_replica]
    set filter [sweep_summary $rows gm_filter]
    list [place [dict get $replica least]] [place [dict get $replica largest]] \
        [place [dict get $filter least]] [place [dict get $filter largest]] \
        [llength [dict get $replica falling]] [llength [dict get $filter falling]]
} -result {{10 0} {50 0} {50 0} {10 0} 0 0}

test ends {gm at code 0 and code 63, half 0} -body {
    set summary [sweep_summary [read_sweep [file join $cases planted.txt]] gm_replica]
    list [format %.2f [expr {[dict get $summary code0] * 1e6}]] \
        [format %.2f [expr {[dict get $summary code63] * 1e6}]]
} -result {18.00 115.04}

test missing {a missing table fails} -body {
    read_sweep [file join $cases absent.txt]
} -returnCodes error -match glob -result {no code sweep table file*}

test garbled {a garbled line fails} -body {
    read_sweep [file join $cases garbled.txt]
} -returnCodes error -match glob -result {unparsed line*}

test short {a table one point short fails} -body {
    read_sweep [file join $cases short.txt]
} -returnCodes error -match glob -result {127 rows in*}

test failed_point {a point left at -1 by a failed analysis fails} -body {
    read_sweep [file join $cases failed_point.txt]
} -returnCodes error -match glob -result {row 90 of * holds -1*}

test printed {signoff's figure line is read, with or without settings} -body {
    list [printed_figures "code_sweep tt: steps=127, nonmonotonic_steps=0\n" tt] \
        [printed_figures "x\ncode_sweep ss_1v62_m40c temp=85: steps=127, nonmonotonic_steps=2\n" ss_1v62_m40c]
} -result {{steps 127 nonmonotonic_steps 0} {steps 127 nonmonotonic_steps 2}}

test printed_missing {a printout without the figure line fails} -body {
    printed_figures "code_sweep tt failed: ngspice error\n" tt
} -returnCodes error -result {no figures printed}

test printed_garbled {a figure line that does not parse fails} -body {
    printed_figures "code_sweep tt: operating point missing or DAC off\n" tt
} -returnCodes error -match glob -result {unparsed figures*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
