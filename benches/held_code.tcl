#!/usr/bin/env tclsh
# Calibration transient, then an analysis at the frozen code in a second ngspice run
# usage: tclsh benches/held_code.tcl CALIBRATION_DECK HELD_DECK [POST_COMMAND ...]
#
# The logic's d_cosim model starts Icarus once per process and cannot start it again for a
# second analysis, so the small-signal deck runs in its own process with the code held by
# bench levels (held_code, in half units, from the calibration's code_cal).

set root [file dirname [file dirname [file normalize [info script]]]]
set figure_line {^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)$}
set failure_line {(?i)^error|\merror:|timestep too small|mismatched xspice|can not be reused|failed!|doAnalyses}

# Figures printed by a run, as a name-value dict in print order
proc figures_of {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp $::figure_line [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# First line of a log that shows a failed run, or empty
proc failure_of {text} {
    foreach line [split $text \n] {
        if {[regexp $::failure_line [string trim $line]]} {
            return [string trim $line]
        }
    }
    return ""
}

# Project files included from a deck are copied in, with $ROOT set as signoff sets it
proc expand {lines} {
    set result {}
    foreach line $lines {
        if {[regexp {^\.include\s+\$ROOT/(\S+)\s*$} $line -> path]} {
            set in [open [file join $::root $path]]
            set included [split [read -nonewline $in] \n]
            close $in
            lappend result "* from $path" {*}[expand $included]
        } else {
            lappend result [string map [list {$ROOT} $::root] $line]
        }
    }
    return $result
}

# A deck body placed behind header lines (the corner's header and netlist in a sign-off run)
proc compose {body_path deck_path header parameters} {
    set in [open $body_path]
    set lines [split [read -nonewline $in] \n]
    close $in
    set out [open $deck_path w]
    puts $out [lindex $lines 0]
    foreach line $header {
        puts $out $line
    }
    dict for {name value} $parameters {
        puts $out ".param $name = $value"
    }
    puts $out [join [expand [lrange $lines 1 end]] \n]
    close $out
}

# The frozen code in half units, from the calibration's figures
proc held_code_of {figures} {
    if {![dict exists $figures code_cal]} {
        error "the calibration printed no code_cal"
    }
    set code [dict get $figures code_cal]
    if {![string is double -strict $code] || $code < 0 || $code > 63.5} {
        error "code_cal $code is not a DAC code"
    }
    return [expr {int(round(2 * $code))}]
}

proc run_deck {body_path name parameters} {
    set deck [file join $::env(SIGNOFF_DIR) $name.sp]
    set log [file join $::env(SIGNOFF_DIR) $name.log]
    compose $body_path $deck \
        [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"] $parameters
    set status [catch {exec ngspice -b $deck >& $log}]
    set in [open $log]
    set text [read $in]
    close $in
    set failure [failure_of $text]
    if {$status || $failure ne ""} {
        error "$name failed: [expr {$failure eq "" ? "ngspice exit status" : $failure}] (see $log)"
    }
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq "held_code.tcl"} {
    lassign $argv calibration_deck held_deck
    set post [lrange $argv 2 end]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            puts stderr "held_code: $name is not set"
            exit 1
        }
    }
    if {$held_deck eq ""} {
        puts stderr "usage: held_code.tcl CALIBRATION_DECK HELD_DECK \[POST_COMMAND ...\]"
        exit 2
    }
    set calibration_deck [file join $root $calibration_deck]
    set held_deck [file join $root $held_deck]
    cd $env(SIGNOFF_DIR)

    if {[catch {
        set calibration [figures_of [run_deck $calibration_deck calibration {}]]
        set held_code [held_code_of $calibration]
        set held [figures_of [run_deck $held_deck held [dict create held_code $held_code]]]
    } message]} {
        puts stderr "held_code: $message"
        exit 1
    }
    dict for {name value} [dict merge $calibration $held] {
        puts "$name = $value"
    }

    if {[llength $post]} {
        cd $root
        if {[catch {exec {*}$post 2>@ stderr} output]} {
            puts stderr "held_code: post command failed: $output"
            exit 1
        }
        puts $output
    }
}
