package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches thd_figure.tcl]
file mkdir [file join $here .. build tests]
configure -tmpdir [file join $here .. build tests]
set scratch [makeDirectory thd_figure]

# A tone at vcm with given harmonic amplitudes, on an uneven time grid
proc tone_record {tone periods harmonics {offset 0.95} {amplitude 0.025}} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    set t 0.0
    set stop [expr {double($periods) / $tone}]
    set k 0
    while {$t <= $stop + 2e-9} {
        set value [expr {$offset + $amplitude * sin(2 * $pi * $tone * $t + 0.3)}]
        dict for {order share} $harmonics {
            set value [expr {$value + $share * $amplitude * sin(2 * $pi * $order * $tone * $t + 0.1 * $order)}]
        }
        lappend times $t
        lappend values $value
        set t [expr {$t + (1.0 + 0.5 * ($k % 3)) * 1e-9}]
        incr k
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test clean {a pure tone reads near zero} -body {
    lassign [tone_record 400e3 6 {}] times values
    near [thd_percent $times $values 400e3] 0.0 0.002
} -result 1

test second_third {1% second and 0.5% third give 1.118%} -body {
    lassign [tone_record 400e3 6 {2 0.01 3 0.005}] times values
    near [thd_percent $times $values 400e3] 1.1180 0.003
} -result 1

test third_second {0.5% second and 1% third give the same 1.118%} -body {
    lassign [tone_record 400e3 6 {2 0.005 3 0.01}] times values
    near [thd_percent $times $values 400e3] 1.1180 0.003
} -result 1

test ninth_counts {the ninth harmonic counts} -body {
    lassign [tone_record 400e3 5 {9 0.02}] times values
    near [thd_percent $times $values 400e3] 2.0 0.005
} -result 1

test tenth_excluded {the tenth harmonic does not count} -body {
    lassign [tone_record 400e3 5 {10 0.02}] times values
    near [thd_percent $times $values 400e3] 0.0 0.005
} -result 1

test wrong_tone {a record at half the tone frequency fails} -body {
    lassign [tone_record 200e3 6 {}] times values
    thd_percent $times $values 400e3
} -returnCodes error -match glob -result {no tone at*}

test too_short {fewer than five periods fail} -body {
    lassign [tone_record 400e3 4.5 {}] times values
    thd_percent $times $values 400e3
} -returnCodes error -match glob -result {only 4 whole periods*}

test missing {a missing file fails} -body {
    read_waveform [file join $::scratch absent.txt]
} -returnCodes error -match glob -result {no waveform file*}

test garbled {a garbled line fails} -body {
    read_waveform [file join $here cases thd garbled.txt]
} -returnCodes error -match glob -result {unparsed line*}

test command {the command prints thd_pct from the file} -body {
    lassign [tone_record 400e3 6 {3 0.004}] times values
    set path [file join $::scratch thd.txt]
    set out [open $path w]
    foreach t $times v $values {puts $out " $t $v"}
    close $out
    set output [exec tclsh [file join $here .. benches thd_figure.tcl] 400e3 $path]
    regexp {thd_pct = ([0-9.]+)} $output -> thd
    near $thd 0.4 0.003
} -result 1

test command_no_tone {the command fails without a tone frequency} -body {
    catch {exec tclsh [file join $here .. benches thd_figure.tcl]} output options
    dict get $options -code
} -result 1

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
