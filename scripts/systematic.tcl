#!/usr/bin/env tclsh
# Calibrated cutoff without quantization at the locked corners, the crossings and the range ends
# usage: tclsh scripts/systematic.tcl ?-j CORES? ?-cases NAMES? ?-tabulate? ?RESULTS?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts run_source.tcl]
source [file join $root scripts side_by_side.tcl]
source [file join $root scripts crossings.tcl]
source [file join $root benches model.tcl]
cd $root

set locked_config signoff/gmc_lpf.toml
set study build/systematic
set target_mhz 2.0
set figure_names {code_cal code_up code_down code_up_cont code_down_cont code_cont fc_mhz fc_cont_mhz}

# Cases: the locked corners and the crossings on the whole bench, each at its own temperature, and
# the range ends with three-sigma offsets emulated in both pairings of sign
set cases [dict create]
foreach {name temp label} {
    tt            27  "typical, 1.8 V, 27 C"
    ss_1v62_m40c  -40 "slow, cold, 1.62 V"
    ff_1v98_85c   85  "fast, hot, 1.98 V"
} {
    dict set cases $name [dict create label $label bench whole corner $name \
        config $locked_config at [list temp $temp]]
}
dict for {name crossing} $crossings {
    dict set cases $name [dict create label [dict get $crossing label] bench whole corner $name \
        config $scratch_config at [list temp [dict get $crossing temp]]]
}
foreach {name corner temp label} {
    ss_1v62_85c   ss_1v62_m40c 85  "slow, hot, 1.62 V"
    ff_1v98_m40c  ff_1v98_85c  -40 "fast, cold, 1.98 V"
} {
    foreach {sign suffix offsets} {-1 minus "replica -, comparator +" 1 plus "replica +, comparator -"} {
        dict set cases ${name}_offset_$suffix [dict create label "$label, $offsets" bench range_end \
            corner $corner config $locked_config at [list temp $temp offset_sign $sign]]
    }
}

# Options
lassign [study_options systematic doc/systematic.md {-cases {}} $argv] \
    cores tabulate_only results only_cases
set case_count [dict size $cases]
set cases [study_selection systematic case $cases $only_cases]

proc command_of {case} {
    set command [list signoff sim [dict get $case config] [dict get $case bench] \
        --corner [dict get $case corner] --samples 0 -j 1]
    foreach {name value} [dict get $case at] {
        lappend command --at $name=$value
    }
    return $command
}

# Figures of a run from signoff's line 'BENCH CORNER SETTINGS: name=value, ...', or its failure
proc run_figures {text bench corner} {
    foreach line [split $text \n] {
        if {![regexp "^${bench} ${corner}(?: \[A-Za-z_\]+=\[^ :\]+)*: (.*)\$" $line -> body]} continue
        set figures [dict create]
        foreach part [split $body ,] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*$} $part -> name value]} {
                error [string trim $body]
            }
            dict set figures $name $value
        }
        return $figures
    }
    set last [lindex [split [string trim $text] \n] end]
    error "no figures printed ($last)"
}

if {!$tabulate_only} {
    write_scratch_config
    set commands [dict create]
    dict for {name case} $cases {
        dict set commands $name [concat [command_of $case] [list --out [file join $study $name]]]
    }
    run_side_by_side $commands $study $cores [run_source] systematic
}

# Figures and failures
set figures [dict create]
set failures {}
set schematic_blocks {}
dict for {name case} $cases {
    set log [file join $study $name.log]
    if {[catch {
        if {![file readable $log]} {
            error "not run (no $log)"
        }
        set in [open $log]
        set text [read $in]
        close $in
        if {[regexp {Schematic of ([^;]+);} $text -> blocks]} {
            lappend schematic_blocks [string trim $blocks]
        }
        set printed [run_figures $text [dict get $case bench] [dict get $case corner]]
        foreach figure $::figure_names {
            if {![dict exists $printed $figure]} {
                error "$figure not printed"
            }
            if {![string is double -strict [dict get $printed $figure]]} {
                error "$figure printed as [dict get $printed $figure]"
            }
        }
    } message]} {
        lappend failures [list $name $message]
        continue
    }
    dict set figures $name $printed
}
set sources [side_by_side_sources $study [dict keys $cases]]
set schematic_blocks [lsort -unique $schematic_blocks]

# Spread of the cutoff at the continuous code, and the half span that centres it
set threshold_half [dict get [bench_levels [file join $root benches gmc_lpf_analog.inc]] threshold_half]
set base [dac_base [file join $root rtl gmc_cal.sv]]
set continuous {}
dict for {name printed} $figures {
    lappend continuous [dict get $printed fc_cont_mhz]
}
if {[llength $continuous]} {
    set least [tcl::mathfunc::min {*}$continuous]
    set greatest [tcl::mathfunc::max {*}$continuous]
    set centre [expr {($least + $greatest) / 2.0}]
    set half_spread [expr {($greatest - $least) / 2.0}]
    set centred_half [expr {$threshold_half * $target_mhz / $centre}]
}

proc percent {value} {
    format %+.2f [expr {($value / $::target_mhz - 1.0) * 100.0}]
}

# Results file
set out [open $results w]
set blocks [expr {[llength $schematic_blocks] == 1 ? "gmc_core extracted from its layout and\
    [lindex $schematic_blocks 0] as schematics" : "blocks as signoff sim reported them in each log"}]
puts $out "Generated by scripts/systematic.tcl (make systematic); run on [join $sources {, }];\
    figures with $blocks."
puts $out ""
puts $out "# Systematic cutoff error"
puts $out ""
puts $out "Each search of the calibration returns the floor of its crossing code, and the logic\
    freezes the corrected mean of the two in half units. A whole code moves the cutoff by about\
    2% near code 19, so the cutoff of one part at one corner is one quantization draw, and the\
    error that a threshold trim should centre cannot be read from it. Here every case is read\
    again without quantization."
puts $out ""
puts $out "The calibration transient writes every trial of both searches to search_trials.txt:\
    its code, the replica output and the threshold at the strobe, and the comparator's decision.\
    The search has always tried the code c of its result and c + 1. Between those two trials the\
    held replica output minus the threshold is taken as linear in code, and its zero is the\
    continuous crossing (code_up_cont, code_down_cont). The continuous frozen code drops the\
    floor bias and the rounding of the logic's mean:"
puts $out ""
puts $out "    code_cont = (x1 + x2)/2 - (7/16) (x2 - x1)^2 / (2B + x1 + x2)"
puts $out ""
puts $out "in whole units, with x1 and x2 the crossings and B = $base the BASE parameter of\
    rtl/gmc_cal.sv. The held deck runs its .ac at the frozen code and at the half codes on\
    either side, and fc_cont is read linearly in code between the frozen code and the neighbour\
    on the side of code_cont. For example, searches that cross at 19.3 and 18.6 freeze 19.0\
    (floors 19 and 18), while their continuous frozen code is 18.95, a tenth of the way toward\
    the neighbour at 18.5. The comparator's own offset can put a crossing of the held level\
    just outside c and c + 1. The two searches see it with opposite signs, so it cancels in\
    the mean."
puts $out ""
puts $out "| Case | Run | Command |"
puts $out "|---|---|---|"
dict for {name case} $cases {
    puts $out "| $name | [dict get $case bench], [dict get $case label] | `[command_of $case]` |"
}
puts $out ""
puts $out "The crossings run on the scratch configuration of scripts/crossings.tcl, which adds them\
    as corners to signoff/gmc_lpf.toml. The runs are in $study, with the printout of signoff\
    sim beside each one. A run that failed or printed no figure is shown in bold and listed\
    under Failures."
if {[dict size $cases] < $case_count} {
    puts $out ""
    puts $out "Only [dict size $cases] of the $case_count cases were run for this file."
}
puts $out ""
puts $out "| Case | Frozen code | Searches, up and down | Continuous crossings, up and down | Continuous frozen code | fc at the frozen code (MHz) | fc at the continuous code (MHz) | Quantization (%) |"
puts $out "|---|---|---|---|---|---|---|---|"
dict for {name case} $cases {
    if {![dict exists $figures $name]} {
        puts $out "| $name | **failed** | | | | | | |"
        continue
    }
    dict with figures $name {
        set quantization [format %+.2f [expr {($fc_mhz / $fc_cont_mhz - 1.0) * 100.0}]]
        puts $out "| $name | [format %.1f $code_cal] | $code_up, $code_down |\
            [format %.3f $code_up_cont], [format %.3f $code_down_cont] | [format %.3f $code_cont] |\
            [format %.4f $fc_mhz] | [format %.4f $fc_cont_mhz] | $quantization |"
    }
}
puts $out ""
puts $out "The last column is the cutoff at the frozen code against the cutoff at the continuous\
    code."
puts $out ""
puts $out "## Spread and trim"
puts $out ""
if {[llength $continuous]} {
    puts $out "| Cutoff at the continuous code, over [llength $continuous] cases | MHz | from $target_mhz MHz (%) |"
    puts $out "|---|---|---|"
    puts $out "| least | [format %.4f $least] | [percent $least] |"
    puts $out "| greatest | [format %.4f $greatest] | [percent $greatest] |"
    puts $out "| centre | [format %.4f $centre] | [percent $centre] |"
    puts $out "| half spread | [format %.4f $half_spread] | [format %.2f [expr {$half_spread / $target_mhz * 100.0}]] |"
    puts $out ""
    puts $out "The calibration sets gm/C so that the replica's ramp spans the two thresholds in a fixed\
        time, so the cutoff is taken as proportional to the threshold span. With threshold_half at\
        [format %.1f [expr {$threshold_half * 1e3}]] mV (benches/gmc_lpf_analog.inc), a half span\
        of [format %.2f [expr {$centred_half * 1e3}]] mV would put the centre on $target_mhz MHz."
} else {
    puts $out "No case printed its figures, so there is no spread."
}
puts $out ""
puts $out "## Failures"
puts $out ""
if {[llength $failures]} {
    puts $out "| Case | Failure |"
    puts $out "|---|---|"
    foreach failure $failures {
        lassign $failure name message
        puts $out "| $name | [string map {| /} $message] |"
    }
} else {
    puts $out "Every run finished and printed its figures."
}
close $out

puts "systematic: [llength $failures] failed runs; results in $results"
exit [expr {[llength $failures] ? 1 : 0}]
