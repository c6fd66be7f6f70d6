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
