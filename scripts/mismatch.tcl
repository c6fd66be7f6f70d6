#!/usr/bin/env tclsh
# Spread of the calibrated cutoff over the whole bench's mismatch samples
# usage: tclsh scripts/mismatch.tcl OUT_FOLDER SAMPLES ?RUN?
# RUN is the nominal run's folder name under spec/whole (the corner, with its pinned temperature)

lassign $argv out samples run
if {$run eq ""} {
    set run tt
}
if {$out eq "" || ![string is integer -strict $samples] || $samples < 1} {
    puts stderr "usage: tclsh scripts/mismatch.tcl OUT_FOLDER SAMPLES ?RUN?"
    exit 2
}
set low 1.9
set high 2.1
source [file join [file dirname [file normalize [info script]]] sample_figures.tcl]

# Per sample. The continuous figures are missing where a search ended on a rail.
set wanted {fc_mhz q code_cal code_up code_down cal_error}
set cutoffs {}
set continuous_cutoffs {}
set without_continuous {}
set failures {}
puts [format "%-8s %9s %8s %8s %7s %9s %9s %9s %11s" sample fc_mhz q code_cal code_up code_down cal_error \
    code_cont fc_cont_mhz]
for {set sample 1} {$sample <= $samples} {incr sample} {
    set folder [file join $out spec whole ${run}_sample_$sample]
    set figures [figures_of [file join $folder command.log]]
    set missing {}
    foreach name $wanted {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        lappend failures $sample
        puts [format "%-8s FAILED: no %s (see %s)" $sample [join $missing {, }] $folder]
        continue
    }
    lappend cutoffs [dict get $figures fc_mhz]
    set continuous {- -}
    if {[dict exists $figures fc_cont_mhz] && [dict exists $figures code_cont]} {
        set continuous [list [dict get $figures code_cont] [dict get $figures fc_cont_mhz]]
        lappend continuous_cutoffs [dict get $figures fc_cont_mhz]
    } else {
        lappend without_continuous $sample
    }
    puts [format "%-8s %9.4f %8.4f %8s %7s %9s %9s %9s %11s" $sample {*}[lmap name $wanted {dict get $figures $name}] \
        {*}$continuous]
}

# Spread
set count [llength $cutoffs]
puts ""
if {$count == 0} {
    puts "No sample gave a calibrated cutoff."
} else {
    lassign [spread $cutoffs] least greatest mean sigma
    set inside [llength [lmap fc $cutoffs {expr {$fc >= $low && $fc <= $high ? 1 : [continue]}}]]
    puts [format "fc_mhz over %d of %d samples at %s: least %.4f, greatest %.4f, mean %.4f, sigma %.4f (%.2f%%)" \
        $count $samples $run $least $greatest $mean $sigma [expr {100 * $sigma / $mean}]]
    if {[llength $continuous_cutoffs]} {
        lassign [spread $continuous_cutoffs] least greatest mean sigma
        puts [format "fc_cont_mhz over %d samples: least %.4f, greatest %.4f, mean %.4f, sigma %.4f (%.2f%%)" \
            [llength $continuous_cutoffs] $least $greatest $mean $sigma [expr {100 * $sigma / $mean}]]
    }
    if {[llength $without_continuous]} {
        puts "no continuous figures (a search on a rail): samples [join $without_continuous {, }]"
    }
    puts [format "within %.1f to %.1f MHz: %d of %d samples" $low $high $inside $samples]
}
set nominal [figures_of [file join $out spec whole $run command.log]]
if {[dict exists $nominal fc_mhz]} {
    puts "nominal run without mismatch: fc_mhz [dict get $nominal fc_mhz], code_cal [dict get $nominal code_cal]"
}
if {[llength $failures]} {
    puts "FAILED samples: [join $failures {, }]"
    exit 1
}
