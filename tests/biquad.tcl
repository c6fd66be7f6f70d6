# Synthetic second-order lowpass responses for the measurement tests

proc biquad_rows {f0 q {start 1e3} {stop 100e6} {per_decade 40}} {
    set rows {}
    set points [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set i 0} {$i <= $points} {incr i} {
        set f [expr {$start * pow(10.0, double($i) / $per_decade)}]
        set x [expr {$f / $f0}]
        # H = 1 / (1 - x^2 + j x / q)
        set a [expr {1.0 - $x * $x}]
        set b [expr {$x / $q}]
        set denominator [expr {$a * $a + $b * $b}]
        lappend rows [list $f [expr {$a / $denominator}] [expr {-$b / $denominator}]]
    }
    return $rows
}

proc write_rows {path rows} {
    set out [open $path w]
    foreach row $rows {
        puts $out [format " %.8e %.8e %.8e " {*}$row]
    }
    close $out
}

# Exact -3 dB frequency of the biquad
proc biquad_fc {f0 q} {
    set a [expr {2.0 - 1.0 / ($q * $q)}]
    return [expr {$f0 * sqrt(($a + sqrt($a * $a + 4.0)) / 2.0)}]
}

proc biquad_attenuation_db {f0 q f} {
    set x [expr {$f / $f0}]
    return [expr {10.0 * log10(pow(1.0 - $x * $x, 2) + pow($x / $q, 2))}]
}

# Product of second-order sections and real poles, each with unit gain at DC. pairs and zero_pairs
# hold {f0 q}, a negative q placing the zeros in the right half plane; poles holds frequencies.
proc rational_rows {pairs poles zero_pairs {start 1e3} {stop 100e6} {per_decade 40}} {
    set rows {}
    set points [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set i 0} {$i <= $points} {incr i} {
        set f [expr {$start * pow(10.0, double($i) / $per_decade)}]
        set real 1.0
        set imaginary 0.0
        set factors {}
        foreach pair $pairs {
            lassign $pair f0 q
            lappend factors -1 [expr {1.0 - ($f / $f0) ** 2}] [expr {$f / $f0 / $q}]
        }
        foreach pole $poles {
            lappend factors -1 1.0 [expr {$f / $pole}]
        }
        foreach pair $zero_pairs {
            lassign $pair f0 q
            lappend factors 1 [expr {1.0 - ($f / $f0) ** 2}] [expr {$f / $f0 / $q}]
        }
        foreach {power a b} $factors {
            if {$power < 0} {
                set scale [expr {$a * $a + $b * $b}]
                set a [expr {$a / $scale}]
                set b [expr {-$b / $scale}]
            }
            set product_real [expr {$real * $a - $imaginary * $b}]
            set imaginary [expr {$real * $b + $imaginary * $a}]
            set real $product_real
        }
        lappend rows [list $f $real $imaginary]
    }
    return $rows
}

# Gain over DC at the frequency where the phase first falls through -90 degrees
proc gain_at_quadrature {rows} {
    set previous {}
    foreach row $rows {
        lassign $row f real imaginary
        set phase [expr {atan2($imaginary, $real)}]
        if {[llength $previous] && $real <= 0 && [lindex $previous 1] > 0 && $imaginary < 0} {
            lassign $previous f1 real1 imaginary1
            set share [expr {$real1 / ($real1 - $real)}]
            set gain1 [expr {hypot($real1, $imaginary1)}]
            set gain [expr {hypot($real, $imaginary)}]
            return [expr {$gain1 + $share * ($gain - $gain1)}]
        }
        set previous $row
    }
    error "no -90 degree point"
}
