package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here biquad.tcl]
source [file join $here .. benches ac_figures.tcl]
file mkdir [file join $here .. build tests]
configure -tmpdir [file join $here .. build tests]
set scratch [makeDirectory ac_figures]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc figures_of {f0 q} {
    set path [file join $::scratch response.txt]
    write_rows $path [biquad_rows $f0 $q]
    return [response_figures [read_response $path]]
}

test butterworth {Butterworth at 2 MHz: fc = f0, Q = 0.707} -body {
    lassign [figures_of 2.0e6 0.70711] fc q attenuation
    list [near $fc 2.0e6 2e3] [near $q 0.70711 0.002] \
        [near $attenuation [biquad_attenuation_db 2.0e6 0.70711 20e6] 0.05]
} -result {1 1 1}

test peaked {Q 0.9 at 1.6 MHz: fc above f0, Q read at -90 degrees} -body {
    lassign [figures_of 1.6e6 0.9] fc q attenuation
    list [near $fc [biquad_fc 1.6e6 0.9] 2e3] [near $q 0.9 0.003] \
        [near $attenuation [biquad_attenuation_db 1.6e6 0.9 20e6] 0.05]
} -result {1 1 1}

test overdamped {Q 0.5 at 2.5 MHz: fc below f0} -body {
    lassign [figures_of 2.5e6 0.5] fc q
    list [near $fc [biquad_fc 2.5e6 0.5] 3e3] [near $q 0.5 0.002]
} -result {1 1}

test inverted {an inverting response gives the same figures} -body {
    set rows {}
    foreach row [biquad_rows 2.0e6 0.70711] {
        lassign $row f real imaginary
        lappend rows [list $f [expr {-$real}] [expr {-$imaginary}]]
    }
    set path [file join $::scratch inverted.txt]
    write_rows $path $rows
    lassign [response_figures [read_response $path]] fc q
    list [near $fc 2.0e6 2e3] [near $q 0.70711 0.002]
} -result {1 1}

test gain_offset {a DC gain of 0.5 is taken out} -body {
    set rows {}
    foreach row [biquad_rows 2.0e6 0.70711] {
        lassign $row f real imaginary
        lappend rows [list $f [expr {0.5 * $real}] [expr {0.5 * $imaginary}]]
    }
    set path [file join $::scratch half.txt]
    write_rows $path $rows
    lassign [response_figures [read_response $path]] fc q
    list [near $fc 2.0e6 2e3] [near $q 0.70711 0.002]
} -result {1 1}

test short_sweep {a sweep that stops before the cutoff fails} -body {
    set path [file join $::scratch short.txt]
    write_rows $path [biquad_rows 2.0e6 0.70711 1e3 1e6]
    response_figures [read_response $path]
} -returnCodes error -match glob -result {no -3 dB crossing*}

test missing {a missing file fails} -body {
    read_response [file join $::scratch absent.txt]
} -returnCodes error -match glob -result {no response file*}

test garbled {a garbled line fails} -body {
    read_response [file join $here cases ac garbled.txt]
} -returnCodes error -match glob -result {unparsed*}

test truncated {a file with two columns fails} -body {
    read_response [file join $here cases ac two_columns.txt]
} -returnCodes error -match glob -result {unparsed line*}

# The command as signoff runs it: cal and uncal files kept apart
test command {the command prints both cutoffs from their own files} -body {
    write_rows [file join $::scratch ac_cal.txt] [biquad_rows 2.05e6 0.72]
    write_rows [file join $::scratch ac_uncal.txt] [biquad_rows 1.5e6 0.70711]
    set env(SIGNOFF_DIR) $::scratch
    set output [exec tclsh [file join $here .. benches ac_figures.tcl]]
    regexp {fc_mhz = ([0-9.]+)} $output -> fc
    regexp {fc_uncal_mhz = ([0-9.]+)} $output -> fc_uncal
    regexp {(?n)^q = ([0-9.]+)} $output -> q
    list [near $fc [expr {[biquad_fc 2.05e6 0.72] / 1e6}] 0.003] \
        [near $fc_uncal 1.5 0.003] [near $q 0.72 0.003]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {1 1 1}

test command_missing {the command fails with no uncalibrated response} -body {
    set folder [makeDirectory ac_only_cal]
    write_rows [file join $folder ac_cal.txt] [biquad_rows 2.0e6 0.70711]
    set env(SIGNOFF_DIR) $folder
    catch {exec tclsh [file join $here .. benches ac_figures.tcl]} output options
    list [dict get $options -code] [regexp {fc_mhz =} $output]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {1 0}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
