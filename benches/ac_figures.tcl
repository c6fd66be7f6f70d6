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

# Complex numbers as {real imaginary}
proc complex_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc complex_subtract {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]
}

proc complex_abs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# Polynomial with real coefficients in rising powers, at a complex point
proc polynomial_at {coefficients point} {
    set value {0.0 0.0}
    foreach coefficient [lreverse $coefficients] {
        set value [complex_add [complex_multiply $value $point] [list $coefficient 0.0]]
    }
    return $value
}

# Least squares of A x = b by Householder reflections, A given as a list of rows. Columns are
# scaled to unit length first, since the powers of s span many decades.
proc least_squares {rows values} {
    set m [llength $rows]
    set n [llength [lindex $rows 0]]
    set scales {}
    for {set j 0} {$j < $n} {incr j} {
        set sum 0.0
        foreach row $rows {set sum [expr {$sum + [lindex $row $j] ** 2}]}
        if {$sum == 0.0} {error "least squares: column $j is zero"}
        lappend scales [expr {sqrt($sum)}]
    }
    set a [lmap row $rows {
        set scaled {}
        foreach value $row scale $scales {lappend scaled [expr {$value / $scale}]}
        set scaled
    }]
    set b $values

    for {set j 0} {$j < $n} {incr j} {
        set norm 0.0
        for {set i $j} {$i < $m} {incr i} {set norm [expr {$norm + [lindex $a $i $j] ** 2}]}
        set norm [expr {sqrt($norm)}]
        if {$norm < 1e-13} {error "least squares: the columns are dependent"}
        set top [lindex $a $j $j]
        set alpha [expr {$top > 0 ? -$norm : $norm}]
        set v [list [expr {$top - $alpha}]]
        for {set i [expr {$j + 1}]} {$i < $m} {incr i} {lappend v [lindex $a $i $j]}
        set vv 0.0
        foreach x $v {set vv [expr {$vv + $x * $x}]}
        for {set k $j} {$k < $n} {incr k} {
            set dot 0.0
            for {set i $j} {$i < $m} {incr i} {
                set dot [expr {$dot + [lindex $v [expr {$i - $j}]] * [lindex $a $i $k]}]
            }
            set factor [expr {2.0 * $dot / $vv}]
            for {set i $j} {$i < $m} {incr i} {
                lset a $i $k [expr {[lindex $a $i $k] - $factor * [lindex $v [expr {$i - $j}]]}]
            }
        }
        set dot 0.0
        for {set i $j} {$i < $m} {incr i} {set dot [expr {$dot + [lindex $v [expr {$i - $j}]] * [lindex $b $i]}]}
        set factor [expr {2.0 * $dot / $vv}]
        for {set i $j} {$i < $m} {incr i} {
            lset b $i [expr {[lindex $b $i] - $factor * [lindex $v [expr {$i - $j}]]}]
        }
    }

    set x [lrepeat $n 0.0]
    for {set j [expr {$n - 1}]} {$j >= 0} {incr j -1} {
        set sum [lindex $b $j]
        for {set k [expr {$j + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $a $j $k] * [lindex $x $k]}]
        }
        lset x $j [expr {$sum / [lindex $a $j $j]}]
    }
    return [lmap value $x scale $scales {expr {$value / $scale}}]
}

# Roots of a real polynomial in rising powers, by Durand-Kerner iteration
proc polynomial_roots {coefficients} {
    set degree [expr {[llength $coefficients] - 1}]
    set lead [lindex $coefficients end]
    set monic [lmap coefficient $coefficients {expr {$coefficient / $lead}}]
    set bound 1.0
    foreach coefficient [lrange $monic 0 end-1] {
        set bound [expr {max($bound, 1.0 + abs($coefficient))}]
    }
    set roots {}
    set seed {0.4 0.9}
    set point {1.0 0.0}
    for {set i 0} {$i < $degree} {incr i} {
        set point [complex_multiply $point $seed]
        lappend roots [list [expr {$bound * [lindex $point 0]}] [expr {$bound * [lindex $point 1]}]]
    }
    for {set iteration 0} {$iteration < 2000} {incr iteration} {
        set largest 0.0
        for {set i 0} {$i < $degree} {incr i} {
            set root [lindex $roots $i]
            set product {1.0 0.0}
            for {set j 0} {$j < $degree} {incr j} {
                if {$j != $i} {
                    set product [complex_multiply $product [complex_subtract $root [lindex $roots $j]]]
                }
            }
            set step [complex_divide [polynomial_at $monic $root] $product]
            lset roots $i [complex_subtract $root $step]
            set largest [expr {max($largest, [complex_abs $step] / max([complex_abs $root], 1e-300))}]
        }
        if {$largest < 1e-14} {return $roots}
    }
    error "the roots of the fitted denominator did not converge"
}

# Natural frequency in Hz and Q of the dominant complex pole pair, from a rational fit of the
# response up to a band edge (Sanathanan-Koerner iteration, weighted for relative error).
# A pure biquad has its -90 degree point at f0 with gain Q, but the mirror poles and the input
# pairs' feedthrough move that point, so the pair is taken from the fitted denominator instead.
proc pole_pair {rows {band 6e6} {zeros 2} {poles 4}} {
    set reference [expr {$band / 3.0}]
    set points {}
    foreach row $rows {
        lassign $row frequency magnitude phase
        if {$frequency > $band} break
        lappend points [list [list 0.0 [expr {$frequency / $reference}]] \
            [list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]]
    }
    if {[llength $points] < 3 * ($zeros + $poles + 1)} {
        error "too few points below [expr {$band / 1e6}] MHz for the pole fit"
    }

    set weights [lmap point $points {expr {1.0 / [complex_abs [lindex $point 1]]}}]
    set denominator [list 1.0 {*}[lrepeat $poles 0.0]]
    for {set iteration 0} {$iteration < 50} {incr iteration} {
        set matrix {}
        set values {}
        foreach point $points weight $weights {
            lassign $point s response
            set real_row {}
            set imaginary_row {}
            set power {1.0 0.0}
            for {set i 0} {$i <= max($zeros, $poles)} {incr i} {
                if {$i <= $zeros} {
                    lappend real_row [expr {$weight * [lindex $power 0]}]
                    lappend imaginary_row [expr {$weight * [lindex $power 1]}]
                }
                set term($i) [complex_multiply $response $power]
                set power [complex_multiply $power $s]
            }
            for {set i 1} {$i <= $poles} {incr i} {
                lappend real_row [expr {-$weight * [lindex $term($i) 0]}]
                lappend imaginary_row [expr {-$weight * [lindex $term($i) 1]}]
            }
            lappend matrix $real_row $imaginary_row
            lappend values [expr {$weight * [lindex $response 0]}] [expr {$weight * [lindex $response 1]}]
        }
        set solution [least_squares $matrix $values]
        set numerator [lrange $solution 0 $zeros]
        set previous $denominator
        set denominator [list 1.0 {*}[lrange $solution [expr {$zeros + 1}] end]]
        set weights [lmap point $points {
            lassign $point s response
            expr {1.0 / ([complex_abs [polynomial_at $denominator $s]] * [complex_abs $response])}
        }]
        set change 0.0
        foreach new $denominator old $previous {
            set change [expr {max($change, abs($new - $old) / max(abs($new), 1e-300))}]
        }
        if {$change < 1e-10} break
    }

    # A fit that misses the response gives no pair
    set total 0.0
    foreach point $points {
        lassign $point s response
        set fitted [complex_divide [polynomial_at $numerator $s] [polynomial_at $denominator $s]]
        set total [expr {$total + ([complex_abs [complex_subtract $fitted $response]] / [complex_abs $response]) ** 2}]
    }
    set misfit [expr {sqrt($total / [llength $points])}]
    if {$misfit > 0.01} {
        error [format "the pole fit misses the response by %.2f%% rms" [expr {100 * $misfit}]]
    }
    if {abs([lindex $denominator end]) < 1e-12} {
        error "the pole fit has fewer than $poles poles"
    }

    # A pole that a fitted zero sits beside cancels out of the response, as a fit of more poles
    # than the response has leaves them
    set zeros_found {}
    set trimmed $numerator
    while {[llength $trimmed] > 1 && abs([lindex $trimmed end]) < 1e-9 * max(abs([lindex $trimmed 0]), 1e-300)} {
        set trimmed [lrange $trimmed 0 end-1]
    }
    if {[llength $trimmed] > 1} {set zeros_found [polynomial_roots $trimmed]}

    set best {}
    foreach root [polynomial_roots $denominator] {
        lassign $root real imaginary
        if {$imaginary <= 1e-6 * [complex_abs $root]} continue
        set cancelled 0
        foreach zero $zeros_found {
            if {[complex_abs [complex_subtract $root $zero]] < 0.05 * [complex_abs $root]} {set cancelled 1}
        }
        if {$cancelled} continue
        if {![llength $best] || [complex_abs $root] < [complex_abs $best]} {
            set best $root
        }
    }
    if {![llength $best]} {
        error "no complex pole pair in the fitted response"
    }
    if {[lindex $best 0] >= 0} {
        error "the fitted pole pair is not in the left half plane"
    }
    set size [complex_abs $best]
    return [list [expr {$size * $reference}] [expr {$size / (-2.0 * [lindex $best 0])}]]
}

# fc in Hz, Q, the attenuation in dB at a frequency and the pole pair's f0 in Hz, from one
# response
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
    lassign [pole_pair $rows] f0 q
    set attenuation [expr {-[value_at $frequencies $relative $stop_frequency]}]
    return [list $fc $q $attenuation $f0]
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
        lassign [response_figures [read_response [file join $env(SIGNOFF_DIR) ac_cal.txt]]] fc q attenuation f0
        lassign [response_figures [read_response [file join $env(SIGNOFF_DIR) ac_uncal.txt]]] fc_uncal
    } message]} {
        puts stderr "ac_figures: $message"
        exit 1
    }
    puts [format "fc_mhz = %.5f" [expr {$fc / 1e6}]]
    puts [format "q = %.5f" $q]
    puts [format "f0_mhz = %.5f" [expr {$f0 / 1e6}]]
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
