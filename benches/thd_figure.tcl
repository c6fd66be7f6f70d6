#!/usr/bin/env tclsh
# THD of the held-code filter output, harmonics 2 to 9
# usage: tclsh benches/thd_figure.tcl TONE_HZ [FILE]   (FILE defaults to $SIGNOFF_DIR/thd.txt)

set least_periods 5
set samples_per_period 256

source [file join [file dirname [file normalize [info script]]] columns.tcl]

# Times and values of a real vector written by wrdata
proc read_waveform {path} {
    set times {}
    set values {}
    foreach fields [read_columns $path 2 waveform] {
        lappend times [lindex $fields 0]
        lappend values [lindex $fields 1]
    }
    if {[llength $times] < 2} {
        error "too few points in $path"
    }
    return [list $times $values]
}

# Linear interpolation on a rising time axis, walking forward
proc resample {times values start step count} {
    set result {}
    set i 1
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k * $step}]
        while {$i < $last && [lindex $times $i] < $t} {incr i}
        set t1 [lindex $times [expr {$i - 1}]]
        set t2 [lindex $times $i]
        set v1 [lindex $values [expr {$i - 1}]]
        set v2 [lindex $values $i]
        lappend result [expr {$t2 > $t1 ? $v1 + ($t - $t1) * ($v2 - $v1) / ($t2 - $t1) : $v2}]
    }
    return $result
}

# THD in percent over the last whole periods of the record
proc thd_percent {times values tone} {
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set periods [expr {int(floor($span * $tone * (1.0 + 1e-9)))}]
    if {$periods < $::least_periods} {
        error "only $periods whole periods of the tone in the record"
    }
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] <= [lindex $times [expr {$i - 1}]]} {
            error "time not rising in the record"
        }
    }

    set count [expr {$periods * $::samples_per_period}]
    set step [expr {1.0 / ($tone * $::samples_per_period)}]
    set start [expr {[lindex $times end] - $count * $step}]
    set samples [resample $times $values $start $step $count]

    set pi [expr {acos(-1)}]
    set amplitudes {}
    for {set harmonic 1} {$harmonic <= 9} {incr harmonic} {
        set real 0.0
        set imaginary 0.0
        set k 0
        foreach sample $samples {
            set angle [expr {2.0 * $pi * $harmonic * $periods * $k / $count}]
            set real [expr {$real + $sample * cos($angle)}]
            set imaginary [expr {$imaginary - $sample * sin($angle)}]
            incr k
        }
        lappend amplitudes [expr {2.0 * hypot($real, $imaginary) / $count}]
    }

    # The tone must carry most of the record's AC power, else the frequency is wrong
    set mean 0.0
    foreach sample $samples {set mean [expr {$mean + $sample}]}
    set mean [expr {$mean / $count}]
    set variance 0.0
    foreach sample $samples {set variance [expr {$variance + ($sample - $mean) ** 2}]}
    set variance [expr {$variance / $count}]
    set fundamental [lindex $amplitudes 0]
    if {$fundamental * $fundamental / 2.0 < 0.5 * $variance || $fundamental <= 0.0} {
        error "no tone at $tone Hz in the record"
    }
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude * $amplitude}]
    }
    return [expr {100.0 * sqrt($power) / $fundamental}]
}

if {[info exists argv0] && [file tail $argv0] eq "thd_figure.tcl"} {
    lassign $argv tone path
    if {![string is double -strict $tone] || $tone <= 0} {
        puts stderr "thd_figure: give the tone frequency in Hz"
        exit 2
    }
    if {$path eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "thd_figure: SIGNOFF_DIR is not set"
            exit 1
        }
        set path [file join $env(SIGNOFF_DIR) thd.txt]
    }
    if {[catch {
        lassign [read_waveform $path] times values
        set thd [thd_percent $times $values $tone]
    } message]} {
        puts stderr "thd_figure: $message"
        exit 1
    }
    puts [format "thd_pct = %.5f" $thd]
}
