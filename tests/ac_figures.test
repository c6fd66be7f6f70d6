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
    lassign [figures_of 2.0e6 0.70711] fc q attenuation f0
    list [near $fc 2.0e6 2e3] [near $q 0.70711 0.002] [near $f0 2.0e6 2e3] \
        [near $attenuation [biquad_attenuation_db 2.0e6 0.70711 20e6] 0.05]
} -result {1 1 1 1}

test peaked {Q 0.9 at 1.6 MHz: fc above f0} -body {
    lassign [figures_of 1.6e6 0.9] fc q attenuation f0
    list [near $fc [biquad_fc 1.6e6 0.9] 2e3] [near $q 0.9 0.003] [near $f0 1.6e6 2e3] \
        [near $attenuation [biquad_attenuation_db 1.6e6 0.9 20e6] 0.05]
} -result {1 1 1 1}

test overdamped {Q 0.55 at 2.5 MHz: fc below f0} -body {
    lassign [figures_of 2.5e6 0.55] fc q attenuation f0
    list [near $fc [biquad_fc 2.5e6 0.55] 3e3] [near $q 0.55 0.002] [near $f0 2.5e6 3e3]
} -result {1 1 1}

proc rational_figures {name pairs poles zero_pairs} {
    set path [file join $::scratch $name.txt]
    set rows [rational_rows $pairs $poles $zero_pairs]
    write_rows $path $rows
    return [list {*}[response_figures [read_response $path]] [gain_at_quadrature $rows]]
}

# Q 0.6 at 2.5 MHz behind a pole at 13 MHz, with a zero pair at 20 MHz and its pole at 30 MHz:
# the phase reaches -90 degrees near 2.1 MHz, where the gain is about 0.68
test extra_pole {the pair is read through an extra pole and a zero pair, where the -90 degree gain is not Q} -body {
    lassign [rational_figures extra_pole {{2.5e6 0.6}} {13e6 30e6} {{20e6 2.0}}] fc q attenuation f0 quadrature
    list [near $q 0.6 0.002] [near $f0 2.5e6 3e3] [expr {abs($quadrature - $q) > 0.05}]
} -result {1 1 1}

# Five poles and a right-half-plane zero pair, as the filter's mirror poles and feedthrough give,
# fitted with four poles below 6 MHz
test mirror_poles {the pair behind two mirror poles and a feedthrough zero pair, fitted with fewer poles} -body {
    lassign [rational_figures mirror_poles {{2.5e6 0.59}} {13e6 15e6 40e6} {{25e6 -3.0}}] fc q attenuation f0 quadrature
    list [near $q 0.59 0.005] [near $f0 2.5e6 0.01e6] [expr {abs($quadrature - $q) > 0.05}]
} -result {1 1 1}

test pair_order_low {of two pairs the one at the lower frequency is taken, the damped one first} -body {
    lassign [rational_figures low_damped {{2.5e6 0.6} {5e6 2.0}} {} {}] fc q attenuation f0
    list [near $q 0.6 0.002] [near $f0 2.5e6 3e3]
} -result {1 1}

test pair_order_high {of two pairs the one at the lower frequency is taken, the peaked one first} -body {
    lassign [rational_figures low_peaked {{5e6 0.6} {2.5e6 2.0}} {} {}] fc q attenuation f0
    list [near $q 2.0 0.005] [near $f0 2.5e6 3e3]
} -result {1 1}

test real_poles {a response with real poles only fails} -body {
    rational_figures real_poles {} {1.5e6 4e6} {}
} -returnCodes error -match glob -result {no complex pole pair*}

test unstable_pair {a pole pair in the right half plane fails} -body {
    rational_figures unstable {{2.5e6 -0.6}} {13e6} {}
} -returnCodes error -match glob -result {*not in the left half plane*}

test misfit {a response that four poles cannot follow fails} -body {
    set rows {}
    set index 0
    foreach row [biquad_rows 2.0e6 0.70711] {
        lassign $row f real imaginary
        set ripple [expr {1.0 + 0.05 * (($index * 7919) % 13 - 6) / 6.0}]
        lappend rows [list $f [expr {$ripple * $real}] [expr {$ripple * $imaginary}]]
        incr index
    }
    set path [file join $::scratch ripple.txt]
    write_rows $path $rows
    response_figures [read_response $path]
} -returnCodes error -match glob -result {the pole fit misses the response*}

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

# Cutoff between codes
test cutoff_above {19.3 between 19.0 at 1.990 MHz and 19.5 at 2.035 MHz} -body {
    format %.4f [expr {[cutoff_at 19.3 19.0 1.990e6 19.5 2.035e6] / 1e6}]
} -result 2.0170

test cutoff_below {18.8 between 19.0 at 1.990 MHz and 18.5 at 1.946 MHz} -body {
    format %.4f [expr {[cutoff_at 18.8 19.0 1.990e6 18.5 1.946e6] / 1e6}]
} -result 1.9724

test cutoff_past {the line goes on past the neighbour} -body {
    format %.4f [expr {[cutoff_at 19.7 19.0 1.990e6 19.5 2.035e6] / 1e6}]
} -result 2.0530

test cutoff_side {a code on the other side of the neighbour fails} -body {
    cutoff_at 18.8 19.0 1.990e6 19.5 2.035e6
} -returnCodes error -match glob -result {code 18.8 is not on the side*}

test cutoff_step {a neighbour a whole code away fails} -body {
    cutoff_at 19.3 19.0 1.990e6 20.0 2.080e6
} -returnCodes error -match glob -result {the neighbour 20.0 is not half a code*}

test cutoff_far {a code more than a whole code away fails} -body {
    cutoff_at 20.2 19.0 1.990e6 19.5 2.035e6
} -returnCodes error -match glob -result {code 20.2 is more than a whole code*}

# Responses at the frozen code 19.0 (2.0 MHz), at 18.5 (1.95 MHz) and at 19.5 (2.05 MHz)
proc neighbour_folder {name held_codes} {
    set folder [makeDirectory $name]
    write_rows [file join $folder ac_below.txt] [biquad_rows 1.95e6 0.70711]
    write_rows [file join $folder ac_above.txt] [biquad_rows 2.05e6 0.70711]
    set out [open [file join $folder held_codes.txt] w]
    puts $out $held_codes
    close $out
    return $folder
}

proc read_fc {folder name} {
    lindex [response_figures [read_response [file join $folder $name]]] 0
}

test continuous_sides {each side reads its own neighbour} -body {
    set folder [neighbour_folder neighbours {38 37 39}]
    set above [read_fc $folder ac_above.txt]
    set below [read_fc $folder ac_below.txt]
    list [near [continuous_cutoff $folder 19.3 2.0e6] [expr {2.0e6 + 0.6 * ($above - 2.0e6)}] 1] \
        [near [continuous_cutoff $folder 18.8 2.0e6] [expr {2.0e6 + 0.4 * ($below - 2.0e6)}] 1] \
        [near [continuous_cutoff $folder 19.0 2.0e6] 2.0e6 1] \
        [near $above 2.05e6 3e3] [near $below 1.95e6 3e3]
} -result {1 1 1 1 1}

test continuous_clipped {a neighbour clipped at the rail fails} -body {
    continuous_cutoff [neighbour_folder clipped {0 0 1}] -0.2 2.0e6
} -returnCodes error -match glob -result {the neighbour 0.0 is not half a code*}

test held_garbled {a garbled held-code line fails} -body {
    read_held_codes [file join $here cases ac held_codes_garbled.txt]
} -returnCodes error -match glob -result {unparsed line*}

test held_missing {a missing held-code file fails} -body {
    read_held_codes [file join $::scratch absent_held_codes.txt]
} -returnCodes error -match glob -result {no held code file*}

# The command as signoff runs it: cal and uncal files kept apart, the searches' table from the
# calibration, the neighbours from the held deck
proc command_folder {name} {
    set folder [neighbour_folder $name {37 36 38}]
    write_rows [file join $folder ac_cal.txt] [biquad_rows 2.0e6 0.72]
    write_rows [file join $folder ac_uncal.txt] [biquad_rows 1.5e6 0.70711]
    file copy -force [file join $::here cases search known.txt] [file join $folder search_trials.txt]
    return $folder
}

proc command_figures {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set output [exec tclsh [file join $::here .. benches ac_figures.tcl]]
    unset ::env(SIGNOFF_DIR)
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test command {the command prints both cutoffs from their own files} -body {
    set figures [command_figures [command_folder command]]
    list [near [dict get $figures fc_mhz] [expr {[biquad_fc 2.0e6 0.72] / 1e6}] 0.003] \
        [near [dict get $figures fc_uncal_mhz] 1.5 0.003] [near [dict get $figures q] 0.72 0.003]
} -result {1 1 1}

# The known table freezes near 18.95 with the logic's base, nine tenths of the way from the
# frozen 18.5 to its neighbour 19.0
test command_continuous {the command prints the continuous codes and the cutoff there} -body {
    set folder [command_folder command_continuous]
    set figures [command_figures $folder]
    set code [continuous_frozen 19.3 18.6 [dac_base [file join $here .. rtl gmc_cal.sv]]]
    set frozen [read_fc $folder ac_cal.txt]
    set above [read_fc $folder ac_above.txt]
    set fc [expr {($frozen + ($code - 18.5) / 0.5 * ($above - $frozen)) / 1e6}]
    list [dict get $figures code_up_cont] [dict get $figures code_down_cont] \
        [near [dict get $figures code_cont] $code 1e-4] [near [dict get $figures fc_cont_mhz] $fc 2e-5] \
        [lrange [dict keys $figures] 0 3]
} -result {19.3000 18.6000 1 1 {fc_mhz q f0_mhz atten_20m_db}}

test command_rail {a search on the rail keeps the cutoff and leaves out the continuous figures, saying why} -body {
    set folder [command_folder command_rail]
    file copy -force [file join $here cases search rail.txt] [file join $folder search_trials.txt]
    set env(SIGNOFF_DIR) $folder
    catch {exec tclsh [file join $here .. benches ac_figures.tcl] 2>@1} output options
    list [dict get $options -code] [regexp {fc_mhz =} $output] [regexp {fc_cont_mhz} $output] \
        [regexp {no continuous figures: .*rail} $output]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {0 1 0 1}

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
