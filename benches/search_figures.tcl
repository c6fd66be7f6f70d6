#!/usr/bin/env tclsh
# Continuous crossing codes of the calibration's two searches, from their trial table
# usage: tclsh benches/search_figures.tcl TRIAL_TABLE

source [file join [file dirname [file normalize [info script]]] columns.tcl]

# DAC base of the logic, the default of BASE in gmc_cal
proc dac_base {path} {
    if {![file readable $path]} {
        error "no logic source $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set found [regexp -all -inline {\mparameter\s+(?:int\s+)?BASE\s*=\s*([0-9]+)\s*[,)]} $text]
    if {[llength $found] != 2} {
        error "no single BASE parameter in $path"
    }
    return [lindex $found 1]
}

# Trials of each search in order, as written by gmc_lpf_calibration.inc, six a search
proc read_trials {path} {
    set trials [dict create 1 {} 2 {}]
    foreach fields [read_columns $path 7 "trial table"] {
        lassign $fields search trial time code level threshold decision
        if {$search ni {1 2} || $code != round($code) || $code < 0 || $code > 63 || $decision ni {0 1}} {
            error "unparsed line in $path: $fields"
        }
        set search [expr {int($search)}]
        if {$trial != [llength [dict get $trials $search]] + 1} {
            error "trial $trial of search $search is out of order in $path"
        }
        dict lappend trials $search [dict create code [expr {int($code)}] level $level \
            threshold $threshold decision [expr {int($decision)}]]
    }
    foreach search {1 2} {
        if {[llength [dict get $trials $search]] != 6} {
            error "search $search has [llength [dict get $trials $search]] trials in $path, not 6"
        }
    }
    return $trials
}

# Search result and continuous crossing of one search, with direction up for the first search
# (ramp from vth_lo up to vth_hi) and down for the second. The comparator output is high when the
# replica output is above the threshold, so a trial passed the threshold on a high output going
# up and on a low one going down. As in the logic, the result is the highest code that did not
# pass, and the search has always tried that code and the one above it.
proc search_crossing {trials direction} {
    switch -- $direction {
        up {set sign 1}
        down {set sign -1}
        default {error "no search direction $direction"}
    }
    set result 0
    set passed_least 64
    foreach trial $trials {
        set passed [expr {$sign > 0 ? [dict get $trial decision] : ![dict get $trial decision]}]
        set code [dict get $trial code]
        if {$passed} {
            set passed_least [expr {min($passed_least, $code)}]
        } else {
            set result [expr {max($result, $code)}]
        }
    }
    if {$result == 0 || $result == 63} {
        error "the $direction search ends on the rail at code $result"
    }
    if {$passed_least != $result + 1} {
        error "the $direction search has no trial at code [expr {$result + 1}] that passed,\
            above its result $result"
    }

    # Held level past the threshold, in the search's direction, at the two codes
    foreach trial $trials {
        set past [expr {$sign * ([dict get $trial level] - [dict get $trial threshold])}]
        if {[dict get $trial code] == $result} {
            set below $past
        } elseif {[dict get $trial code] == $result + 1} {
            set above $past
        }
    }
    if {$above <= $below} {
        error "the $direction search's held level does not move past the threshold from code\
            $result to [expr {$result + 1}]"
    }
    set crossing [expr {$result - $below / ($above - $below)}]

    # The comparator's own offset (about 3 mV, and up to 10 mV at three sigma) can put the
    # crossing of the held level a few codes outside the two codes that it chose, and it cancels
    # between the searches. A held level more than 20 mV past the threshold on the wrong side
    # means that the table does not hold the strobes.
    set contradiction [expr {max($below, -$above)}]
    if {$contradiction > 0.02} {
        error "the $direction search's held level crosses the threshold at code\
            [format %.3f $crossing], [format %.1f [expr {1e3 * $contradiction}]] mV\
            against the comparator, far outside codes $result and [expr {$result + 1}]"
    }
    return [list $result $crossing]
}

# The logic's mean in whole units, without its floor bias and rounding
proc continuous_frozen {crossing_up crossing_down base} {
    set spread [expr {$crossing_down - $crossing_up}]
    return [expr {($crossing_up + $crossing_down) / 2.0
        - 7.0 / 16.0 * $spread * $spread / (2.0 * $base + $crossing_up + $crossing_down)}]
}

# Both searches' results and crossings, and the continuous frozen code
proc search_figures {path base} {
    set trials [read_trials $path]
    lassign [search_crossing [dict get $trials 1] up] code_up crossing_up
    lassign [search_crossing [dict get $trials 2] down] code_down crossing_down
    return [dict create code_up $code_up code_down $code_down \
        code_up_cont $crossing_up code_down_cont $crossing_down \
        code_cont [continuous_frozen $crossing_up $crossing_down $base]]
}

if {[info exists argv0] && [file tail $argv0] eq "search_figures.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: search_figures.tcl TRIAL_TABLE"
        exit 2
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {
        set figures [search_figures [lindex $argv 0] [dac_base [file join $root rtl gmc_cal.sv]]]
    } message]} {
        puts stderr "search_figures: $message"
        exit 1
    }
    dict with figures {
        puts "searches $code_up and $code_down, crossings [format %.3f $code_up_cont] and\
            [format %.3f $code_down_cont], continuous frozen code [format %.3f $code_cont]"
    }
}
