#!/usr/bin/env tclsh
# Real-number model fitted from block runs at one corner or mismatch sample
# usage: tclsh benches/model.tcl model|model_mc
#
# model: blocks, noise and the model's calibration, then the transistors' own calibration,
# and the model's cutoff error against it. model_mc: blocks and the model's calibration only.

set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir held_code.tcl]
source [file join $bench_dir ac_figures.tcl]

set half_codes 128

# The logic's step: eight periods of the 10 MHz clock
set trial_step 800e-9
set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

proc numbers {values what} {
    foreach value $values {
        if {![regexp $::number $value]} {
            error "$what: '$value' is not a number"
        }
    }
}

# Block run lines, by DAC word:
#   tail WORD ITAIL REP_DC
#   admittance WORD GROUP FREQUENCY N1_RE N1_IM OUT_RE OUT_IM REP_RE REP_IM
#   ramp WORD INPUT CURRENT
# Each word needs its tail line, both frequencies of groups 1 to 3, and the replica's output
# current at vcm for input 1 (up step) and 2 (down step).
proc core_points {text} {
    set points [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            tail {
                if {[llength $fields] != 4} {error "garbled tail line: $line"}
                numbers [lrange $fields 1 end] "tail line"
                lassign $fields - word itail rep_dc
                dict set points [expr {int($word)}] tail [list $itail $rep_dc]
            }
            admittance {
                if {[llength $fields] != 10} {error "garbled admittance line: $line"}
                numbers [lrange $fields 1 end] "admittance line"
                set word [expr {int([lindex $fields 1])}]
                set group [lindex $fields 2]
                set frequency [lindex $fields 3]
                set key [expr {$frequency < 1e5 ? "low" : "high"}]
                dict set points $word $group $key [list $frequency {*}[lrange $fields 4 end]]
            }
            ramp {
                if {[llength $fields] != 4} {error "garbled ramp line: $line"}
                numbers [lrange $fields 1 end] "ramp line"
                lassign $fields - word input current
                if {$input ni {1 2}} {error "ramp line with input $input: $line"}
                dict set points [expr {int($word)}] ramp [expr {int($input)}] $current
            }
        }
    }
    if {[dict size $points] < 3} {
        error "block run gave [dict size $points] DAC words, at least 3 are needed"
    }
    dict for {word point} $points {
        foreach key {tail {1 low} {1 high} {2 low} {2 high} {3 low} {3 high} {ramp 1} {ramp 2}} {
            if {![dict exists $point {*}$key]} {
                error "DAC word $word has no '$key' line"
            }
        }
    }
    return $points
}

# y / gm = (1 + jw tz) / (1 + jw tp), solved for tp and tz from y at one frequency
proc pole_zero {gm re im omega} {
    if {$gm <= 0} {error "transconductance $gm is not positive"}
    set a [expr {$re / $gm}]
    set b [expr {$im / $gm}]
    if {abs($b) < 1e-9} {
        return {0.0 0.0}
    }
    set pole_product [expr {($a - 1.0) / $b}]
    set zero_product [expr {$b + $a * $pole_product}]
    return [list [expr {$pole_product / $omega}] [expr {$zero_product / $omega}]]
}

# Y = g / (1 + jw tp) + jw C, solved for tp and C from Y at one frequency
proc damped_node {g re im omega} {
    if {$g <= 0 || $re <= 0} {error "node conductance $g, $re is not positive"}
    set squared [expr {$g / $re - 1.0}]
    set product [expr {$squared > 0 ? sqrt($squared) : 0.0}]
    set capacitance [expr {($im + $g * $product / (1.0 + $product * $product)) / $omega}]
    return [list [expr {$product / $omega}] $capacitance]
}

# Model parameters of one DAC word, in the row order of the model's parameter file. The
# replica's transconductance is the one that its ramp sees, over the bench's step at vcm.
proc word_parameters {point step_level} {
    set pi [expr {acos(-1)}]
    lassign [dict get $point tail] itail rep_dc
    lassign [dict get $point 1 low] - in1_re
    lassign [dict get $point 1 high] f1 in1_high_re in1_high_im - feed_im
    lassign [dict get $point 2 low] - n1_re - out_re - rep_self_re
    lassign [dict get $point 2 high] f2 - n1_im out_high_re out_high_im - rep_self_im
    lassign [dict get $point 3 low] - back_re - self_re
    lassign [dict get $point 3 high] f3 back_high_re back_high_im self_high_re self_high_im

    set gm1 $in1_re
    lassign [pole_zero $gm1 $in1_high_re $in1_high_im [expr {2 * $pi * $f1}]] pole1 zero1
    set gm1_back [expr {-$back_re}]
    lassign [pole_zero $gm1_back [expr {-$back_high_re}] [expr {-$back_high_im}] \
        [expr {2 * $pi * $f3}]] pole1_back zero1_back
    set gm2 $out_re
    lassign [pole_zero $gm2 $out_high_re $out_high_im [expr {2 * $pi * $f2}]] pole2 zero2
    set g_out [expr {-$self_re}]
    lassign [damped_node $g_out [expr {-$self_high_re}] [expr {-$self_high_im}] \
        [expr {2 * $pi * $f3}]] pole_out c_out
    set go1 [expr {-$n1_re}]
    set c_n1 [expr {-$n1_im / (2 * $pi * $f2)}]
    set c_feed [expr {$feed_im / (2 * $pi * $f1)}]
    set go_rep [expr {-$rep_self_re}]
    set c_rep [expr {-$rep_self_im / (2 * $pi * $f2)}]

    set up [dict get $point ramp 1]
    set down [expr {-[dict get $point ramp 2]}]
    set gm_rep [expr {($up + $down) / (2.0 * $step_level)}]
    foreach {name value} [list tail $itail ota1 $gm1 "ota1 from vout" $gm1_back ota2 $gm2 \
                              ota3 $g_out replica $gm_rep "replica output" $go_rep \
                              "n1 output" $go1 n1 $c_n1 vout $c_out rep_out $c_rep] {
        if {$value <= 0} {error "$name figure $value is not positive"}
    }
    foreach current [list $up $down] {
        if {$current <= 0} {error "replica current $current against its step is not positive"}
    }
    set vos_rep [expr {$rep_dc / $gm_rep}]
    return [list $itail $gm1 $pole1 $zero1 $gm2 $pole2 $zero2 $g_out $pole_out \
                 $go1 $c_n1 $c_out $gm_rep $go_rep $c_rep $vos_rep \
                 $gm1_back $pole1_back $zero1_back $c_feed $rep_dc $up $down]
}

# Straight line through the neighbouring points, extended past either end
proc interpolate {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {error "interpolation needs two or more points"}
    set segment 1
    while {$segment < $count - 1 && $x > [lindex $xs $segment]} {incr segment}
    set x1 [lindex $xs [expr {$segment - 1}]]
    set x2 [lindex $xs $segment]
    if {$x2 <= $x1} {error "interpolation points are not rising"}
    set y1 [lindex $ys [expr {$segment - 1}]]
    set y2 [lindex $ys $segment]
    return [expr {$y1 + ($x - $x1) * ($y2 - $y1) / ($x2 - $x1)}]
}

# Columns interpolated on the logarithm of tail current, and on their own logarithm where positive:
# the sixteen filter and replica figures, ota1 from vout, the feedthrough, then the replica's
# output current with no step (which crosses zero), with the up step and with the down step
set logarithmic {1 1 0 0 1 0 0 1 0 1 0 0 1 1 0 0 1 0 0 0 0 1 1}
set columns [llength $logarithmic]

# One row per half-unit code from the words' rows. The half-unit cell adds half a unit, so a half
# code h sits at word h / 2 on the DAC's line.
proc code_table {points step_level} {
    set words [lsort -integer [dict keys $points]]
    set rows {}
    foreach word $words {
        lappend rows [word_parameters [dict get $points $word] $step_level]
    }
    set tails [lmap row $rows {lindex $row 0}]
    set log_tails [lmap tail $tails {expr {log($tail)}}]
    set table {}
    for {set half_code 0} {$half_code < $::half_codes} {incr half_code} {
        set tail [interpolate $words $tails [expr {$half_code / 2.0}]]
        if {$tail <= 0} {error "tail current at half code $half_code is not positive"}
        set row [list $tail]
        for {set column 1} {$column < $::columns} {incr column} {
            set values [lmap word_row $rows {lindex $word_row $column}]
            if {[lindex $::logarithmic $column]} {
                set values [lmap value $values {expr {log($value)}}]
                lappend row [expr {exp([interpolate $log_tails $values [expr {log($tail)}]])}]
            } else {
                lappend row [interpolate $log_tails $values [expr {log($tail)}]]
            }
        }
        lappend table $row
    }
    return $table
}

# Input-referred density S(f) = white + flicker / f, least squares weighted by 1 / S^2
proc noise_fit {text low high} {
    set sums {0.0 0.0 0.0 0.0 0.0}
    set count 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "input_noise"} continue
        if {[llength $fields] != 3} {error "garbled noise line: $line"}
        numbers [lrange $fields 1 end] "noise line"
        lassign $fields - frequency density
        if {$frequency < $low || $frequency > $high} continue
        if {$density <= 0} {error "noise density $density is not positive"}
        set weight [expr {1.0 / ($density * $density)}]
        set inverse [expr {1.0 / $frequency}]
        lassign $sums s11 s12 s22 s1y s2y
        set sums [list [expr {$s11 + $weight}] [expr {$s12 + $weight * $inverse}] \
                      [expr {$s22 + $weight * $inverse * $inverse}] [expr {$s1y + $weight * $density}] \
                      [expr {$s2y + $weight * $inverse * $density}]]
        incr count
    }
    if {$count < 3} {error "noise run gave $count points between $low and $high Hz"}
    lassign $sums s11 s12 s22 s1y s2y
    set determinant [expr {$s11 * $s22 - $s12 * $s12}]
    set white [expr {($s1y * $s22 - $s2y * $s12) / $determinant}]
    set flicker [expr {($s11 * $s2y - $s12 * $s1y) / $determinant}]
    if {$white <= 0} {error "fitted white noise $white is not positive"}
    return [list $white [expr {max($flicker, 0.0)}]]
}

# The whole-circuit benches' own vcm, step and half span, so that the model follows a trim
proc bench_levels {path} {
    set in [open $path]
    set text [read $in]
    close $in
    set levels [dict create]
    foreach {name key} {vcm_level vcm step_level step_level threshold_half threshold_half} {
        if {![regexp -line "^\\.param $name = (\\S+)\\s*\$" $text -> value] || ![regexp $::number $value]} {
            error "no .param $name in $path"
        }
        dict set levels $key $value
    }
    return $levels
}

proc write_parameters {path scalars table} {
    set out [open $path w]
    dict for {name value} $scalars {
        puts $out "$name $value"
    }
    set index 0
    foreach row $table {
        puts $out "row $index [join $row { }]"
        incr index
    }
    close $out
}

# The model's calibration in Icarus, with its figures; extra adds plusargs
proc run_model {parameters {extra {}} {log_name model.log}} {
    set image [file join $::root build rtl gmc_lpf_model_tb.vvp]
    if {![file exists $image]} {error "$image is missing (make rtl)"}
    set log [file join $::env(SIGNOFF_DIR) $log_name]
    set response [file join $::env(SIGNOFF_DIR) [file rootname $log_name]_response.txt]
    file delete $response
    set status [catch {exec vvp -n $image +parameters=$parameters +response=$response {*}$extra >& $log}]
    set in [open $log]
    set text [read $in]
    close $in
    if {$status || [regexp {FATAL|ERROR} $text]} {
        error "model run failed (see $log)"
    }
    set figures [figures_of $text]
    foreach name {code_cal cal_error fc_mhz code_cont fc_cont_mhz} {
        if {![dict exists $figures $name]} {error "model printed no $name (see $log)"}
    }

    # Q of the dominant pole pair of the response at the frozen code, as the whole bench reads it
    lassign [pole_pair [read_response $response]] f0 q
    dict set figures q [format %.5f $q]
    dict set figures f0_mhz [format %.5f [expr {$f0 / 1e6}]]
    return $figures
}

# A deck that writes its table to a file of its own, so that ngspice's notes can't break its lines
proc run_table_deck {name {parameters {}}} {
    set path [file join $::env(SIGNOFF_DIR) $name.txt]
    file delete $path
    run_deck [file join $::root benches $name.sp] $name $parameters
    if {![file exists $path]} {error "$name wrote no $path"}
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Figures of the comparator and reset run, one "name value" line each
proc comparator_points {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] != 2} {error "garbled comparator line: $line"}
        numbers [lrange $fields 1 1] "comparator line"
        dict set figures {*}$fields
    }
    foreach name {trip_hi trip_lo trial_up trial_down trial_index_up trial_index_down trial_step_ns trial_hold_ns decision_ns} {
        if {![dict exists $figures $name]} {error "comparator run gave no $name"}
    }
    return $figures
}

# Whole codes whose ramp, at its DC current, travels closest to the span between the reset level
# and the threshold in one step: up then down. The trial runs are taken there, since what a DC
# current misses grows with the ramp's current.
proc trial_codes {table threshold_half step_seconds} {
    set span [expr {2.0 * $threshold_half}]
    set codes {}
    foreach column {21 22} {
        set best 0
        set best_gap Inf
        for {set code 0} {$code < 64} {incr code} {
            set row [lindex $table [expr {2 * $code}]]
            set travel [expr {abs([lindex $row $column]) * $step_seconds / [lindex $row 14]}]
            set gap [expr {abs($travel - $span)}]
            if {$gap < $best_gap} {
                set best $code
                set best_gap $gap
            }
        }
        lappend codes $best
    }
    return $codes
}

proc model_parameters {with_noise} {
    set scalars [bench_levels [file join $::root benches gmc_lpf_analog.inc]]
    set table [code_table [core_points [run_table_deck model_core]] [dict get $scalars step_level]]
    lassign [trial_codes $table [dict get $scalars threshold_half] $::trial_step] code_up code_down
    set trial [dict create trial_step $::trial_step trial_code_up $code_up trial_code_down $code_down]
    set scalars [dict merge $scalars [comparator_points [run_table_deck model_comparator $trial]]]

    # Noise of the replica as a follower at code 20 (half code 40)
    if {$with_noise} {
        set noise [run_table_deck model_noise]
        lassign [noise_fit $noise 1e4 2e6] white flicker
        dict set scalars noise_white $white
        dict set scalars noise_flicker $flicker
        dict set scalars gm_noise [lindex $table 40 12]
    } else {
        dict set scalars noise_white 0.0
        dict set scalars noise_flicker 0.0
        dict set scalars gm_noise 1.0
    }
    set path [file join $::env(SIGNOFF_DIR) model_parameters.txt]
    write_parameters $path $scalars $table
    return $path
}

# The transistors' calibration, as the whole bench runs it: cutoff, frozen code, and both
# again without quantization
proc transistor_cutoff {} {
    set calibration [figures_of [run_deck [file join $::root benches whole.sp] calibration {}]]
    set held_code [held_code_of $calibration]
    run_deck [file join $::root benches whole_ac.sp] held [dict create held_code $held_code]
    lassign [response_figures [read_response [file join $::env(SIGNOFF_DIR) ac_cal.txt]]] fc
    set searches [search_figures [file join $::env(SIGNOFF_DIR) search_trials.txt] \
        [dac_base [file join $::root rtl gmc_cal.sv]]]
    set code_cont [dict get $searches code_cont]
    set fc_cont [continuous_cutoff $::env(SIGNOFF_DIR) $code_cont $fc]
    return [list [expr {$fc / 1e6}] [dict get $calibration code_cal] $code_cont [expr {$fc_cont / 1e6}]]
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    set mode [lindex $argv 0]
    if {$mode ni {model model_mc}} {
        puts stderr "usage: model.tcl model|model_mc"
        exit 2
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            puts stderr "model: $name is not set"
            exit 1
        }
    }
    cd $env(SIGNOFF_DIR)
    if {[catch {
        set parameters [model_parameters [expr {$mode eq "model"}]]
        set model [run_model $parameters]
        if {$mode eq "model"} {
            lassign [transistor_cutoff] fc_transistor code_transistor code_cont_transistor fc_cont_transistor
            set at_code [run_model $parameters [list +fc_at=$code_cont_transistor] model_at_code.log]
            if {![dict exists $at_code fc_at_mhz]} {error "model printed no fc_at_mhz"}
        }
    } message]} {
        puts stderr "model: $message"
        exit 1
    }
    foreach name {code_cal cal_error fc_mhz q f0_mhz mirror_pole_mhz gm_exponent vos_rep_mv code_cont fc_cont_mhz} {
        puts "$name = [dict get $model $name]"
    }

    # The error split: the searches without quantization, then the filter at the transistors'
    # own continuous code
    if {$mode eq "model"} {
        puts "vn_uv = [dict get $model vn_uv]"
        puts [format "fc_transistor_mhz = %.5f" $fc_transistor]
        puts "code_transistor = $code_transistor"
        puts [format "fc_error_pct = %.3f" [expr {([dict get $model fc_mhz] / $fc_transistor - 1) * 100}]]
        puts [format "code_cont_transistor = %.4f" $code_cont_transistor]
        puts [format "fc_cont_transistor_mhz = %.5f" $fc_cont_transistor]
        puts [format "code_cont_error = %.4f" [expr {[dict get $model code_cont] - $code_cont_transistor}]]
        puts [format "fc_cont_error_pct = %.3f" \
            [expr {([dict get $model fc_cont_mhz] / $fc_cont_transistor - 1) * 100}]]
        puts [format "fc_same_code_error_pct = %.3f" \
            [expr {([dict get $at_code fc_at_mhz] / $fc_cont_transistor - 1) * 100}]]
    }
}
