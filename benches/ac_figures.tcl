#!/usr/bin/env tclsh
# Cutoff, Q and stopband figures from the whole bench's .ac responses

source [file join [file dirname [file normalize [info script]]] columns.tcl]
source [file join [file dirname [file normalize [info script]]] search_figures.tcl]

# Rows of "frequency magnitude phase" from a complex vector written by wrdata
proc read_response {path} {
    set rows {}
    foreach fields [read_columns $path 3 response] {
        lassign $fields frequency real imaginary
        lappend rows [list $frequency [expr {hypot($real, $imaginary)}] [expr {atan2($imaginary, $real)}]]
    }
    if {[llength $rows] < 10} {
        error "too few points in $path"
    }
    set previous 0
    foreach row $rows {
        if {[lindex $row 0] <= $previous} {
            error "frequencies not rising in $path"
        }
        set previous [lindex $row 0]
    }
    return $rows
}

# Phase unwrapped from the lowest frequency, in degrees
proc unwrapped_phase {rows} {
    set pi [expr {acos(-1)}]
    set result {}
    set offset 0.0
    set last [lindex $rows 0 2]
    foreach row $rows {
        set phase [lindex $row 2]
        while {$phase + $offset - $last > $pi} {set offset [expr {$offset - 2 * $pi}]}
        while {$phase + $offset - $last < -$pi} {set offset [expr {$offset + 2 * $pi}]}
        set last [expr {$phase + $offset}]
        lappend result [expr {$last * 180.0 / $pi}]
    }
    return $result
}

# Frequency at which a falling quantity first reaches the target, log-linear between points
proc falling_crossing {frequencies values target what} {
    for {set i 1} {$i < [llength $values]} {incr i} {
        set before [lindex $values [expr {$i - 1}]]
        set after [lindex $values $i]
        if {$before > $target && $after <= $target} {
            set f1 [lindex $frequencies [expr {$i - 1}]]
            set f2 [lindex $frequencies $i]
            set share [expr {($before - $target) / ($before - $after)}]
            return [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]
        }
    }
    error "no $what crossing in the response"
}

# Value at a frequency, log-linear between points
proc value_at {frequencies values frequency} {
    for {set i 1} {$i < [llength $values]} {incr i} {
        set f1 [lindex $frequencies [expr {$i - 1}]]
        set f2 [lindex $frequencies $i]
        if {$f1 <= $frequency && $frequency <= $f2} {
            set share [expr {(log($frequency) - log($f1)) / (log($f2) - log($f1))}]
            set v1 [lindex $values [expr {$i - 1}]]
            set v2 [lindex $values $i]
            return [expr {$v1 + $share * ($v2 - $v1)}]
        }
    }
    error "$frequency Hz lies outside the response"
}

# fc in Hz, Q and the attenuation in dB at a frequency, from one response
proc response_figures {rows {stop_frequency 20e6}} {
    set frequencies {}
    set gains {}
    foreach row $rows {
        lappend frequencies [lindex $row 0]
        lappend gains [expr {20.0 * log10([lindex $row 1])}]
    }
    set dc [lindex $gains 0]
    set relative {}
    foreach gain $gains {lappend relative [expr {$gain - $dc}]}

    set fc [falling_crossing $frequencies $relative [expr {-10.0 * log10(2.0)}] "-3 dB"]

    set phase [unwrapped_phase $rows]
    set start [lindex $phase 0]
    set relative_phase {}
    foreach value $phase {lappend relative_phase [expr {$value - $start}]}
    set f90 [falling_crossing $frequencies $relative_phase -90.0 "-90 degree"]
    set q [expr {pow(10.0, [value_at $frequencies $relative $f90] / 20.0)}]

    set attenuation [expr {-[value_at $frequencies $relative $stop_frequency]}]
    return [list $fc $q $attenuation]
}

# Frozen code and its two neighbours in half units, as the held deck ran them
proc read_held_codes {path} {
    set rows [read_columns $path 3 "held code"]
    if {[llength $rows] != 1} {
        error "[llength $rows] lines in $path, not 1"
    }
    lassign [lindex $rows 0] frozen below above
    foreach code [list $frozen $below $above] {
        if {$code != round($code) || $code < 0 || $code > 127} {
            error "unparsed line in $path: [lindex $rows 0]"
        }
    }
    return [lmap code [list $frozen $below $above] {expr {int($code)}}]
}

# Cutoff at a continuous code in whole units, linear in code between the frozen code and its
# neighbour half a code away on the same side. Past the neighbour the same line goes on, because
# the floors of the searches and the rounding of the mean can leave the continuous code about
# three quarters of a code from the frozen code.
proc cutoff_at {code frozen fc_frozen neighbour fc_neighbour} {
    set step [expr {$neighbour - $frozen}]
    if {abs(abs($step) - 0.5) > 1e-9} {
        error "the neighbour $neighbour is not half a code from the frozen code $frozen"
    }
    if {($code - $frozen) * $step < 0} {
        error "code $code is not on the side of the neighbour $neighbour"
    }
    if {abs($code - $frozen) > 1.0} {
        error "code $code is more than a whole code from the frozen code $frozen"
    }
    return [expr {$fc_frozen + ($code - $frozen) / $step * ($fc_neighbour - $fc_frozen)}]
}

# Cutoff at the continuous frozen code, from the responses at the frozen code and its neighbours
proc continuous_cutoff {folder code fc_frozen} {
    lassign [read_held_codes [file join $folder held_codes.txt]] frozen below above
    if {$code >= $frozen / 2.0} {
        set neighbour $above
        set response ac_above.txt
    } else {
        set neighbour $below
        set response ac_below.txt
    }
    lassign [response_figures [read_response [file join $folder $response]]] fc_neighbour
    return [cutoff_at $code [expr {$frozen / 2.0}] $fc_frozen [expr {$neighbour / 2.0}] $fc_neighbour]
}

if {[info exists argv0] && [file tail $argv0] eq "ac_figures.tcl"} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "ac_figures: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {
        lassign [response_figures [read_response [file join $env(SIGNOFF_DIR) ac_cal.txt]]] fc q attenuation
        lassign [response_figures [read_response [file join $env(SIGNOFF_DIR) ac_uncal.txt]]] fc_uncal
    } message]} {
        puts stderr "ac_figures: $message"
        exit 1
    }
    puts [format "fc_mhz = %.5f" [expr {$fc / 1e6}]]
    puts [format "q = %.5f" $q]
    puts [format "atten_20m_db = %.3f" $attenuation]
    puts [format "fc_uncal_mhz = %.5f" [expr {$fc_uncal / 1e6}]]

    # A search that ends on a rail has no continuous crossing. The rows then judge the figures
    # above and the search margin, so the run is kept and only the continuous figures are left
    # out, with the reason on standard error.
    if {[catch {
        set root [file dirname [file dirname [file normalize [info script]]]]
        set searches [search_figures [file join $env(SIGNOFF_DIR) search_trials.txt] \
            [dac_base [file join $root rtl gmc_cal.sv]]]
        set fc_cont [continuous_cutoff $env(SIGNOFF_DIR) [dict get $searches code_cont] $fc]
    } message]} {
        puts stderr "ac_figures: no continuous figures: $message"
        exit 0
    }
    foreach name {code_up_cont code_down_cont code_cont} {
        puts [format "$name = %.4f" [dict get $searches $name]]
    }
    puts [format "fc_cont_mhz = %.5f" [expr {$fc_cont / 1e6}]]
}
