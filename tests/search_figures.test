package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches search_figures.tcl]
set cases [file join $here cases search]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc rounded {figures} {
    dict map {name value} $figures {format %.4f $value}
}

# Known table: the first search crosses at 19.3, the second at 18.6, and neither crossing lies on
# the line through the other trials
test known {crossings at 19.3 and 18.6 on base 6} -body {
    rounded [search_figures [file join $cases known.txt] 6]
} -result {code_up 19.0000 code_down 18.0000 code_up_cont 19.3000 code_down_cont 18.6000 code_cont 18.9457}

test known_base {the base enters the mean's correction} -body {
    format %.5f [dict get [search_figures [file join $cases known.txt] 17] code_cont]
} -result 18.94702

test unequal_up_high {first search high: 42.4 and 19.7 freeze 28.0076} -body {
    rounded [search_figures [file join $cases unequal_up_high.txt] 6]
} -result {code_up 42.0000 code_down 19.0000 code_up_cont 42.4000 code_down_cont 19.7000 code_cont 28.0076}

test unequal_down_high {second search high: the same mean, the crossings kept to their searches} -body {
    rounded [search_figures [file join $cases unequal_down_high.txt] 6]
} -result {code_up 19.0000 code_down 42.0000 code_up_cont 19.7000 code_down_cont 42.4000 code_cont 28.0076}

test mean_formula {continuous mean: half of the squared spread would read 24.97} -body {
    list [format %.4f [continuous_frozen 42.4 19.7 6]] [format %.4f [continuous_frozen 19.7 42.4 6]] \
        [format %.4f [continuous_frozen 20.25 20.25 6]]
} -result {28.0076 28.0076 20.2500}

test second_sign {the second search read as an up search fails} -body {
    search_crossing [dict get [read_trials [file join $cases known.txt]] 2] up
} -returnCodes error -match glob -result {the up search has no trial at code 33*}

test first_sign {the first search read as a down search fails} -body {
    search_crossing [dict get [read_trials [file join $cases known.txt]] 1] down
} -returnCodes error -match glob -result {the down search has no trial at code 33*}

test rail {a search that ends on the rail fails} -body {
    search_figures [file join $cases rail.txt] 6
} -returnCodes error -result {the down search ends on the rail at code 63}

test no_bracket {a search without the trial above its result fails} -body {
    search_figures [file join $cases no_bracket.txt] 6
} -returnCodes error -match glob -result {the up search has no trial at code 19 *}

# Held levels that contradict the comparator beyond its offset
proc trials_with {levels} {
    set trials {}
    foreach {code level decision} $levels {
        lappend trials [dict create code $code level $level threshold 1.0 decision $decision]
    }
    return $trials
}

test comparator_offset {a crossing just outside the two codes is kept} -body {
    format %.3f [lindex [search_crossing [trials_with {32 1.1 1 16 0.98 0 24 1.05 1 20 1.0075 1 18 0.99 0 19 1.0005 0}] up] 1]
} -result 18.929

test level_backwards {a held level that falls with code in the up search fails} -body {
    search_crossing [trials_with {32 1.1 1 16 0.98 0 24 1.05 1 20 0.995 1 18 0.99 0 19 0.999 0}] up
} -returnCodes error -match glob -result {*does not move past the threshold from code 19 to 20}

test comparator_offset_three_sigma {a crossing three codes outside, 9 mV against the comparator, is kept} -body {
    format %.3f [lindex [search_crossing [trials_with {32 1.1 1 16 0.98 0 24 1.05 1 20 1.012 1 18 0.99 0 19 1.009 0}] up] 1]
} -result 16.000

test level_far {a held level 25 mV past the threshold against the comparator fails} -body {
    search_crossing [trials_with {32 1.1 1 16 0.98 0 24 1.05 1 20 1.03 1 18 0.99 0 19 1.025 0}] up
} -returnCodes error -match glob -result {*25.0 mV against the comparator, far outside codes 19 and 20}

test level_far_down {the same contradiction in the down search fails} -body {
    search_crossing [trials_with {32 0.9 0 16 1.02 1 24 0.95 0 20 0.97 0 18 1.01 1 19 0.975 1}] down
} -returnCodes error -match glob -result {*25.0 mV against the comparator, far outside codes 19 and 20}

test missing {a missing table fails} -body {
    read_trials [file join $cases absent.txt]
} -returnCodes error -match glob -result {no trial table file*}

test garbled {a garbled line fails} -body {
    read_trials [file join $cases garbled.txt]
} -returnCodes error -match glob -result {unparsed line*}

test short {a table without the last trial fails} -body {
    read_trials [file join $cases short.txt]
} -returnCodes error -match glob -result {search 2 has 5 trials*}

test base_known {the base is read from the logic's parameter} -body {
    dac_base [file join $cases base_17.sv]
} -result 17

test base_missing {a logic source without BASE fails} -body {
    dac_base [file join $cases base_missing.sv]
} -returnCodes error -match glob -result {no single BASE parameter*}

test base_project {the project's logic has a base} -body {
    string is integer -strict [dac_base [file join $here .. rtl gmc_cal.sv]]
} -result 1

test command_missing {the command fails on a missing table} -body {
    catch {exec tclsh [file join $here .. benches search_figures.tcl] [file join $cases absent.txt]} output options
    dict get $options -code
} -result 1

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
