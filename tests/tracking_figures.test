package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here biquad.tcl]
source [file join $here .. benches tracking_figures.tcl]
file mkdir [file join $here .. build tests]
configure -tmpdir [file join $here .. build tests]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc tracking_folder {name replica rows} {
    set folder [makeDirectory $name]
    set out [open [file join $folder f_replica.txt] w]
    puts $out $replica
    close $out
    write_rows [file join $folder ac_tracking.txt] $rows
    return $folder
}

# Q 0.6 at 2.5 MHz behind a pole at 13 MHz: f0 5% above a replica at 2.381 MHz
test known {the pole pair's frequency and the -3 dB point against the replica} -body {
    set rows [rational_rows {{2.5e6 0.6}} {13e6} {}]
    set folder [tracking_folder known 2.380952 $rows]
    set figures [tracking_figures $folder]
    set fc [expr {[lindex [response_figures [read_response [file join $folder ac_tracking.txt]]] 0] / 1e6}]
    list [near [dict get $figures f_natural_mhz] 2.5 0.003] [near [dict get $figures q_bench] 0.6 0.002] \
        [near [dict get $figures tracking_pct] 5.0 0.1] \
        [near [dict get $figures cutoff_tracking_pct] [expr {($fc / 2.380952 - 1) * 100}] 1e-6] \
        [expr {[dict get $figures cutoff_tracking_pct] < -10}]
} -result {1 1 1 1 1}

test replica_above {a replica above the filter gives a negative figure} -body {
    set figures [tracking_figures [tracking_folder above 2.1 [biquad_rows 2.0e6 0.70711]]]
    list [near [dict get $figures tracking_pct] [expr {(2.0 / 2.1 - 1) * 100}] 0.1] \
        [near [dict get $figures cutoff_tracking_pct] [expr {(2.0 / 2.1 - 1) * 100}] 0.1]
} -result {1 1}

test missing_replica {a missing replica file fails} -body {
    set folder [makeDirectory no_replica]
    write_rows [file join $folder ac_tracking.txt] [biquad_rows 2.0e6 0.70711]
    tracking_figures $folder
} -returnCodes error -match glob -result {no replica frequency file*}

test garbled_replica {a garbled replica line fails} -body {
    set folder [makeDirectory garbled_replica]
    file copy -force [file join $here cases tracking garbled_replica.txt] [file join $folder f_replica.txt]
    write_rows [file join $folder ac_tracking.txt] [biquad_rows 2.0e6 0.70711]
    tracking_figures $folder
} -returnCodes error -match glob -result {unparsed line*}

test missing_response {a missing response fails} -body {
    set folder [makeDirectory no_response]
    set out [open [file join $folder f_replica.txt] w]
    puts $out 1.95
    close $out
    tracking_figures $folder
} -returnCodes error -match glob -result {no response file*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
