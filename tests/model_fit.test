package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model.tcl]
file mkdir [file join $here .. build tests]
configure -tmpdir [file join $here .. build tests]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= abs($tolerance)}
}

proc read_case {name} {
    set in [open [file join $::here cases model $name]]
    set text [read $in]
    close $in
    return $text
}

# Complex quotient of (a + jb) / (c + jd)
proc quotient {a b c d} {
    set scale [expr {$c * $c + $d * $d}]
    list [expr {($a * $c + $b * $d) / $scale}] [expr {($b * $c - $a * $d) / $scale}]
}

# Block run lines for one DAC word, written with the deck's signs from known parameters:
# itail gm1 tp1 tz1 gm2 tp2 tz2 g_out t_out go1 c_n1 c_out gm_rep go_rep c_rep vos_rep
# gm1_back tp1_back tz1_back c_feed. The replica's currents at vcm follow from gm_rep and vos_rep.
set step_level 0.025

proc ramp_currents {parameters} {
    lassign [lrange $parameters 12 15] gm_rep - - vos_rep
    list [expr {$gm_rep * $vos_rep}] [expr {$gm_rep * ($::step_level + $vos_rep)}] \
        [expr {-$gm_rep * ($::step_level - $vos_rep)}]
}

proc word_lines {word parameters} {
    lassign $parameters itail gm1 tp1 tz1 gm2 tp2 tz2 g_out t_out go1 c_n1 c_out gm_rep go_rep c_rep vos_rep \
        gm1b tp1b tz1b c_feed
    set pi [expr {acos(-1)}]
    set low 1000.0
    set high 2e6
    set wl [expr {2 * $pi * $low}]
    set wh [expr {2 * $pi * $high}]
    lassign [quotient $gm1 [expr {$gm1 * $wh * $tz1}] 1.0 [expr {$wh * $tp1}]] y1_re y1_im
    lassign [quotient $gm1b [expr {$gm1b * $wh * $tz1b}] 1.0 [expr {$wh * $tp1b}]] y1b_re y1b_im
    lassign [quotient $gm2 [expr {$gm2 * $wh * $tz2}] 1.0 [expr {$wh * $tp2}]] y2_re y2_im
    lassign [quotient $g_out 0.0 1.0 [expr {$wh * $t_out}]] y3_re y3_im
    set y3_im [expr {$y3_im + $wh * $c_out}]
    set lines {}
    lappend lines "admittance $word 1 $low $gm1 0 0 [expr {$wl * $c_feed}] 0 0"
    lappend lines "admittance $word 1 $high $y1_re $y1_im 0 [expr {$wh * $c_feed}] 0 0"
    lappend lines "admittance $word 2 $low [expr {-$go1}] [expr {-$wl * $c_n1}] $gm2 0 [expr {-$go_rep}] [expr {-$wl * $c_rep}]"
    lappend lines "admittance $word 2 $high [expr {-$go1}] [expr {-$wh * $c_n1}] $y2_re $y2_im [expr {-$go_rep}] [expr {-$wh * $c_rep}]"
    lappend lines "admittance $word 3 $low [expr {-$gm1b}] 0 [expr {-$g_out}] 0 0 0"
    lappend lines "admittance $word 3 $high [expr {-$y1b_re}] [expr {-$y1b_im}] [expr {-$y3_re}] [expr {-$y3_im}] 0 0"
    lassign [ramp_currents $parameters] zero up down
    lappend lines "tail $word $itail $zero"
    lappend lines "ramp $word 1 $up"
    lappend lines "ramp $word 2 $down"
    return [join $lines \n]
}

# Tail current 0.65 uA a unit on a base of 16, every transconductance rising as I^0.6
proc word_parameters_of {word} {
    set itail [expr {0.65e-6 * (16 + $word)}]
    set gm [expr {1e-5 * pow($itail / 1e-6, 0.6)}]
    list $itail $gm 8e-9 -3e-9 [expr {1.02 * $gm}] 7e-9 -2e-9 [expr {1.7 * $gm}] 1e-8 \
        [expr {$gm / 5000}] 4.4e-12 4.05e-12 [expr {0.98 * $gm}] [expr {$gm / 4000}] 4.7e-12 -1.5e-3 \
        [expr {1.01 * $gm}] 8.5e-9 -2.5e-9 5e-14
}

# The whole row of a word: its twenty figures, then the replica's currents, the down one as a
# magnitude
proc row_of {word} {
    set parameters [word_parameters_of $word]
    lassign [ramp_currents $parameters] zero up down
    concat $parameters $zero $up [expr {-$down}]
}

proc synthetic_run {words} {
    join [lmap word $words {word_lines $word [word_parameters_of $word]}] \n
}

test pole_zero_known {pole and zero of a transconductance come back from one frequency} -body {
    set omega [expr {2 * acos(-1) * 2e6}]
    lassign [quotient 5e-5 [expr {5e-5 * $omega * -3e-9}] 1.0 [expr {$omega * 8e-9}]] re im
    lassign [pole_zero 5e-5 $re $im $omega] pole zero
    list [near $pole 8e-9 1e-13] [near $zero -3e-9 1e-13]
} -result {1 1}

test pole_zero_scale {a transconductance taken at twice its value gives another pole} -body {
    set omega [expr {2 * acos(-1) * 2e6}]
    lassign [quotient 5e-5 [expr {5e-5 * $omega * -3e-9}] 1.0 [expr {$omega * 8e-9}]] re im
    lassign [pole_zero 1e-4 $re $im $omega] pole
    near $pole 8e-9 1e-10
} -result 0

test damped_node_known {ota3's pole and the node capacitance come back apart} -body {
    set omega [expr {2 * acos(-1) * 2e6}]
    lassign [quotient 8e-5 0.0 1.0 [expr {$omega * 1e-8}]] re im
    lassign [damped_node 8e-5 $re [expr {$im + $omega * 4e-12}] $omega] pole capacitance
    list [near $pole 1e-8 1e-13] [near $capacitance 4e-12 1e-17]
} -result {1 1}

test word_known {one word's parameters come back, signs included} -body {
    set points [core_points [synthetic_run {0 12 24}]]
    set row [word_parameters [dict get $points 12] $step_level]
    set missed {}
    foreach value $row want [row_of 12] column [lsearch -all $row *] {
        if {![near $value $want [expr {max(1e-6 * abs($want), 1e-18)}]]} {lappend missed $column}
    }
    list [llength $row] $missed
} -result {23 {}}

test offset_sign {a positive offset current is a positive offset} -body {
    set parameters [word_parameters_of 12]
    set lines [split [synthetic_run {0 12 24}] \n]
    set index [lsearch -glob $lines "tail 12 *"]
    set gm_rep [lindex $parameters 12]
    set lines [lreplace $lines $index $index "tail 12 [lindex $parameters 0] [expr {2e-3 * $gm_rep}]"]
    set row [word_parameters [dict get [core_points [join $lines \n]] 12] $step_level]
    near [lindex $row 15] 2e-3 1e-9
} -result 1

test replica_gm_from_steps {the replica's gm is the mean of its up and down currents over the step} -body {
    set parameters [word_parameters_of 12]
    set lines [split [synthetic_run {0 12 24}] \n]
    set index [lsearch -glob $lines "ramp 12 1 *"]
    set up [lindex [lindex $lines $index] 3]
    set lines [lreplace $lines $index $index "ramp 12 1 [expr {1.1 * $up}]"]
    set row [word_parameters [dict get [core_points [join $lines \n]] 12] $step_level]
    set down [expr {[lindex $parameters 12] * ($step_level - [lindex $parameters 15])}]
    near [lindex $row 12] [expr {(1.1 * $up + $down) / (2 * $step_level)}] 1e-12
} -result 1

test feedthrough_sign {a capacitance from vin to vout comes back positive} -body {
    set row [word_parameters [dict get [core_points [synthetic_run {0 12 24}]] 12] $step_level]
    near [lindex $row 19] 5e-14 1e-19
} -result 1

test ramp_missing {a word without its down-step current fails} -body {
    set lines [split [synthetic_run {0 12 24}] \n]
    set index [lsearch -glob $lines "ramp 12 2 *"]
    core_points [join [lreplace $lines $index $index] \n]
} -returnCodes error -match glob -result {*DAC word 12 has no 'ramp 2' line*}

test ramp_wrong_sign {an up current that runs the wrong way fails} -body {
    set lines [split [synthetic_run {0 12 24}] \n]
    set index [lsearch -glob $lines "ramp 12 1 *"]
    set fields [lindex $lines $index]
    lset fields 3 [expr {-[lindex $fields 3]}]
    word_parameters [dict get [core_points [join [lreplace $lines $index $index $fields] \n]] 12] $step_level
} -returnCodes error -match glob -result {*against its step is not positive*}

test ramp_garbled {a ramp line without its current fails} -body {
    core_points "[synthetic_run {0 12 24}]\nramp 12 1"
} -returnCodes error -match glob -result {garbled ramp line*}

test comparator_known {the comparator run's figures come back by name} -body {
    comparator_points "trip_hi 0.0018\ntrip_lo -0.0027\ntrial_up 0.9998\ntrial_down 0.7517\ntrial_index_up 36\ntrial_index_down 44\ntrial_step_ns 800\ntrial_hold_ns 50\ndecision_ns 11.5"
} -result {trip_hi 0.0018 trip_lo -0.0027 trial_up 0.9998 trial_down 0.7517 trial_index_up 36 trial_index_down 44 trial_step_ns 800 trial_hold_ns 50 decision_ns 11.5}

test comparator_failed {a comparator run that did not decide fails} -body {
    comparator_points "model_comparator: a strobe did not decide or a search was not bracketed"
} -returnCodes error -match glob -result {garbled comparator line*}

test comparator_missing {a comparator run without its down trial fails} -body {
    comparator_points "trip_hi 0.0018\ntrip_lo -0.0027\ntrial_up 0.9998\ntrial_index_up 36\ntrial_index_down 44\ntrial_step_ns 800\ntrial_hold_ns 50\ndecision_ns 11.5"
} -returnCodes error -match glob -result {*no trial_down*}

# A table whose ramps are linear in code: up 50 nA and down 40 nA a unit over a base of 16,
# on 4 pF
proc ramp_table {{rows 128}} {
    set table {}
    for {set index 0} {$index < $rows} {incr index} {
        set units [expr {16 + $index / 2.0}]
        set row [lrepeat 23 1.0]
        lset row 14 4e-12
        lset row 21 [expr {5e-8 * $units}]
        lset row 22 [expr {4e-8 * $units}]
        lappend table $row
    }
    return $table
}

test trial_codes_known {each search's trial code is the one whose step travels nearest the span} -body {
    list [trial_codes [ramp_table] 0.1229 800e-9] [trial_codes [ramp_table] 0.1229 1600e-9]
} -result {{9 15} {0 0}}

test trial_codes_short {a table without every code fails} -body {
    trial_codes [ramp_table 40] 0.1229 800e-9
} -returnCodes error -match glob -result *

test table_between_words {half codes between words follow the power law in both directions} -body {
    set table [code_table [core_points [synthetic_run {0 12 24 36 48 63}]] $step_level]
    set results {}
    foreach half_code {0 17 24 51 126 127} {
        set word [expr {$half_code / 2.0}]
        set want [word_parameters_of $word]
        set row [lindex $table $half_code]
        lappend results [near [lindex $row 0] [lindex $want 0] 1e-12] \
            [near [lindex $row 1] [lindex $want 1] [expr {1e-6 * [lindex $want 1]}]]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test table_size {every half code has a row of sixteen} -body {
    set table [code_table [core_points [synthetic_run {0 30 63}]] $step_level]
    list [llength $table] [llength [lindex $table 127]]
} -result {128 23}

test words_in_any_order {lines in another order give the same table} -body {
    set forward [code_table [core_points [synthetic_run {0 30 63}]] $step_level]
    set backward [code_table [core_points [synthetic_run {63 30 0}]] $step_level]
    expr {$forward eq $backward}
} -result 1

test missing_group {a word without one of its lines fails} -body {
    set lines [split [synthetic_run {0 12 24}] \n]
    set index [lsearch -glob $lines "admittance 12 3 2e6 *"]
    core_points [join [lreplace $lines $index $index] \n]
} -returnCodes error -match glob -result {*DAC word 12 has no '3 high' line*}

test garbled_case {a cut line from a run fails} -body {
    core_points [read_case garbled_core.txt]
} -returnCodes error -match glob -result {garbled admittance line*}

test empty_run {a run with no lines fails} -body {
    core_points ""
} -returnCodes error -match glob -result {*0 DAC words*}

test negative_gm {a transconductance of the wrong sign fails} -body {
    set lines [split [synthetic_run {0 12 24}] \n]
    set index [lsearch -glob $lines "admittance 12 1 1000.0 *"]
    set fields [lindex $lines $index]
    lset fields 4 [expr {-[lindex $fields 4]}]
    word_parameters [dict get [core_points [join [lreplace $lines $index $index $fields] \n]] 12] $step_level
} -returnCodes error -match glob -result {*not positive*}

test interpolate_ends {straight lines past both ends and between points} -body {
    list [interpolate {1 2 4} {10 20 30} 0] [interpolate {1 2 4} {10 20 30} 3] \
        [interpolate {1 2 4} {10 20 30} 6]
} -result {0 25 40}

test noise_known {white and flicker parts of a known density} -body {
    set lines {}
    foreach frequency {1e3 1e4 3e4 1e5 3e5 1e6 2e6 5e6} {
        lappend lines "input_noise $frequency [expr {1.3e-15 + 1.6e-10 / $frequency}]"
    }
    lassign [noise_fit [join $lines \n] 1e4 2e6] white flicker
    list [near $white 1.3e-15 1e-19] [near $flicker 1.6e-10 1e-14]
} -result {1 1}

test noise_too_few {a noise run with too few points in the band fails} -body {
    noise_fit "input_noise 1e3 1e-14\ninput_noise 5e6 1e-15" 1e4 2e6
} -returnCodes error -match glob -result {*0 points*}

test noise_garbled {a noise line without its density fails} -body {
    noise_fit "input_noise 1e5" 1e4 2e6
} -returnCodes error -match glob -result {garbled noise line*}

test bench_levels_known {the model reads the benches' own levels} -body {
    set path [file join [makeDirectory levels] levels.inc]
    set out [open $path w]
    puts $out ".param vcm_level = 0.9\n.param step_level = 0.02\n* trim\n.param threshold_half = 0.12"
    close $out
    bench_levels $path
} -result {vcm 0.9 step_level 0.02 threshold_half 0.12}

test bench_levels_missing {a bench file without the half span fails} -body {
    set path [file join [makeDirectory levels_missing] levels.inc]
    set out [open $path w]
    puts $out ".param vcm_level = 0.9\n.param step_level = 0.02"
    close $out
    bench_levels $path
} -returnCodes error -match glob -result {no .param threshold_half*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
