#!/usr/bin/env tclsh
# Filter at one code against the replica's ramp at the same code

source [file join [file dirname [file normalize [info script]]] ac_figures.tcl]

# The replica's gm/C in MHz, one number on one line
proc read_replica {path} {
    set rows [read_columns $path 1 "replica frequency"]
    if {[llength $rows] != 1} {
        error "[llength $rows] lines in $path, not 1"
    }
    set value [lindex $rows 0 0]
    if {$value <= 0} {
        error "replica frequency $value in $path is not positive"
    }
    return $value
}

# Natural frequency, -3 dB point, Q and both against the replica, in percent
proc tracking_figures {folder} {
    set f_replica [read_replica [file join $folder f_replica.txt]]
    lassign [response_figures [read_response [file join $folder ac_tracking.txt]]] fc q attenuation f0
    set f0 [expr {$f0 / 1e6}]
    set fc [expr {$fc / 1e6}]
    return [dict create f_natural_mhz $f0 fc_bench_mhz $fc q_bench $q \
        tracking_pct [expr {($f0 / $f_replica - 1) * 100}] \
        cutoff_tracking_pct [expr {($fc / $f_replica - 1) * 100}]]
}

if {[info exists argv0] && [file tail $argv0] eq "tracking_figures.tcl"} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "tracking_figures: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {tracking_figures $env(SIGNOFF_DIR)} figures]} {
        puts stderr "tracking_figures: $figures"
        exit 1
    }

    # A Butterworth section's -3 dB point equals its natural frequency, so cutoff_tracking_pct
    # is the cutoff error that a calibration to the replica's ramp leaves, Q error included
    dict for {name value} $figures {
        puts [format "$name = %.5f" $value]
    }
}
