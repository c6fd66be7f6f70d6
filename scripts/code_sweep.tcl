#!/usr/bin/env tclsh
# Transconductance at every DAC code, at the locked corners and the two range-end crossings
# usage: tclsh scripts/code_sweep.tcl ?-j CORES? ?-tabulate? ?RESULTS?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches columns.tcl]
source [file join $root scripts run_source.tcl]
source [file join $root scripts side_by_side.tcl]

set points 128
set table_columns {point code half itail gm_replica gm_filter}

# Rows of a sweep table in the order of tail current (point = 2 code + half), checked whole
proc read_sweep {path} {
    set rows [read_columns $path [llength $::table_columns] "code sweep table"]
    if {[llength $rows] != $::points} {
        error "[llength $rows] rows in $path, not $::points"
    }
    set result {}
    set index 0
    foreach fields $rows {
        lassign $fields point code half itail gm_replica gm_filter
        set expected_code [expr {$index / 2}]
        set expected_half [expr {$index % 2}]
        if {$point != $index || $code != $expected_code || $half != $expected_half} {
            error "row $index of $path is point $point, code $code, half $half;\
                expected code $expected_code, half $expected_half"
        }
        foreach value [list $itail $gm_replica $gm_filter] {
            if {$value <= 0} {
                error "row $index of $path holds $value, so a point failed"
            }
        }
        lappend result [dict create code $expected_code half $expected_half itail $itail \
            gm_replica $gm_replica gm_filter $gm_filter]
        incr index
    }
    return $result
}

# Steps between neighbouring points, each named by the point that it reaches
proc sweep_steps {rows column} {
    set steps {}
    for {set index 1} {$index < [llength $rows]} {incr index} {
        set before [dict get [lindex $rows [expr {$index - 1}]] $column]
        set row [lindex $rows $index]
        set after [dict get $row $column]
        lappend steps [dict create code [dict get $row code] half [dict get $row half] \
            before $before after $after rise [expr {($after - $before) / $before}]]
    }
    return $steps
}

# A step that does not rise is non-monotonic
proc nonmonotonic_steps {steps} {
    set found {}
    foreach step $steps {
        if {[dict get $step after] <= [dict get $step before]} {
            lappend found $step
        }
    }
    return $found
}

# Step with the least or the largest rise relative to the value before it; the first of equals
proc extreme_step {steps which} {
    if {![llength $steps]} {
        error "no steps"
    }
    set chosen [lindex $steps 0]
    foreach step [lrange $steps 1 end] {
        set rise [dict get $step rise]
        set best [dict get $chosen rise]
        if {($which eq "least" && $rise < $best) || ($which eq "largest" && $rise > $best)} {
            set chosen $step
        }
    }
    return $chosen
}

# Figures of one transconductor over a sweep
proc sweep_summary {rows column} {
    set steps [sweep_steps $rows $column]
    return [dict create \
        code0 [dict get [lindex $rows 0] $column] \
        code63 [dict get [lindex $rows 126] $column] \
        least [extreme_step $steps least] \
        largest [extreme_step $steps largest] \
        falling [nonmonotonic_steps $steps]]
}

# Figures from signoff's line 'code_sweep CORNER [SETTINGS]: name=value, ...'
proc printed_figures {text corner} {
    foreach line [split $text \n] {
        if {![regexp "^code_sweep ${corner}(?: \[A-Za-z_\]+=\[^ :\]+)*: (.*)\$" $line -> body]} continue
        set figures [dict create]
        foreach part [split $body ,] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*$} $part -> name value]} {
                error "unparsed figures: [string trim $body]"
            }
            dict set figures $name $value
        }
        return $figures
    }
    error "no figures printed"
}

if {[info exists argv0] && [file tail $argv0] eq "code_sweep.tcl"} {
    cd $root
    set config signoff/gmc_lpf.toml
    set work build/code_sweep

    # Runs: the locked corners, and the crossings that need the most and the least tail current
    set runs {
        tt            {corner tt           process tt vdd 1.8  temp 27  cap nominal}
        ss_1v62_m40c  {corner ss_1v62_m40c process ss vdd 1.62 temp -40 cap high}
        ff_1v98_85c   {corner ff_1v98_85c  process ff vdd 1.98 temp 85  cap low}
        ss_1v62_85c   {corner ss_1v62_m40c process ss vdd 1.62 temp 85  cap high}
        ff_1v98_m40c  {corner ff_1v98_85c  process ff vdd 1.98 temp -40 cap low}
    }

    # Options
    lassign [study_options code_sweep doc/code_sweep.md {} $argv] cores tabulate_only results
    set plot [file rootname $results].png

    # The temperature is pinned as in the crossings, so that a row's at key could never add another
    if {!$tabulate_only} {
        set commands [dict create]
        dict for {name run} $runs {
            dict set commands $name [list signoff sim $config code_sweep --corner [dict get $run corner] \
                --samples 0 -j 1 --at temp=[dict get $run temp] --out [file join $work $name]]
        }
        run_side_by_side $commands $work $cores [run_source] code_sweep
    }

    # Tables, figures and failures
    set summaries [dict create]
    set failures {}
    set tables [dict create]
    dict for {name run} $runs {
        set log [file join $work $name.log]
        set found [glob -nocomplain [file join $work $name spec code_sweep * code_sweep.txt]]
        if {[catch {
            if {![file readable $log]} {
                error "not run (no $log)"
            }
            set in [open $log]
            set printed [printed_figures [read $in] [dict get $run corner]]
            close $in
            if {[llength $found] != 1} {
                error "[llength $found] tables under [file join $work $name]"
            }
            set rows [read_sweep [lindex $found 0]]
            set replica [sweep_summary $rows gm_replica]
            set filter [sweep_summary $rows gm_filter]
            foreach {figure summary} [list nonmonotonic_steps $replica ota1_nonmonotonic_steps $filter] {
                set count [llength [dict get $summary falling]]
                if {![dict exists $printed $figure] || [dict get $printed $figure] != $count} {
                    error "the bench printed a different $figure from its table's $count"
                }
            }
        } message]} {
            lappend failures [list $name $message]
            continue
        }
        dict set tables $name [lindex $found 0]
        dict set summaries $name [dict create replica $replica filter $filter \
            itail0 [dict get [lindex $rows 0] itail] itail63 [dict get [lindex $rows 126] itail]]
    }

    set sources [side_by_side_sources $work [dict keys $runs]]

    proc microsiemens {value} {
        return [format %.2f [expr {$value * 1e6}]]
    }

    proc step_text {step} {
        set nanosiemens [format %.0f [expr {([dict get $step after] - [dict get $step before]) * 1e9}]]
        set percent [format %.2f [expr {[dict get $step rise] * 100}]]
        return "$nanosiemens nS, $percent% (code [dict get $step code], half [dict get $step half])"
    }

    # Results file
    set out [open $results w]
    puts $out "Generated by scripts/code_sweep.tcl; run on [join $sources {, }]; gmc_core extracted\
        from its layout, the other blocks as schematics."
    puts $out ""
    puts $out "# Code sweep"
    puts $out ""
    puts $out "The tail DAC sets the tail of every transconductor through the one tail diode in\
        gmc_core, and the calibration's successive-approximation search assumes that gm rises with\
        each half unit of code. The bench\
        (benches/code_sweep.sp) holds bias_mirror, cal_dac and the extracted gmc_core at the\
        levels of the whole-circuit benches: 5 uA from a 10 MOhm || 1 pF source into iref, en\
        high, vcm at 0.875 V through 100 Ohm, the next-stage load on vout, and the code pins\
        driven through sky130_fd_sc_hd__buf_2 cells."
    puts $out ""
    puts $out "It steps through the 128 points in order of tail current (code + half/2) with\
        alter and no reset, so one run is one part. At each point an operating point gives the\
        tail-line current, and a 1 kHz AC analysis gives two transconductances. For the replica,\
        rep_out is held at vcm by a source, rep_p carries the AC and rep_n sits at vcm. For the\
        filter's first transconductor (ota1), n1 and vout are held at vcm and vin carries the\
        AC. Each gm is the AC current into its holding source."
    puts $out ""
    puts $out "A step is named by the point it reaches, so code 20, half 0 is the step from code\
        19, half 1. A step that does not rise is non-monotonic. The relative step is the rise\
        over gm before it. The runs have no mismatch samples, so ota1 and the replica are the\
        same cell at the same bias and read alike. Their matching is in *Matching of the\
        transconductors*."
    puts $out ""
    puts $out "| Run | Process | Supply (V) | Temperature (C) | MIM | Command |"
    puts $out "|---|---|---|---|---|---|"
    dict for {name run} $runs {
        dict with run {
            puts $out "| $name | $process | $vdd | $temp | $cap | `signoff sim $config code_sweep\
                --corner $corner --samples 0 --at temp=$temp` |"
        }
    }
    puts $out ""
    puts $out "## Replica"
    puts $out ""
    puts $out "| Run | Tail current, code 0 to 63 (uA) | gm, code 0 (uS) | gm, code 63 (uS) | Least step | Largest step | Non-monotonic steps |"
    puts $out "|---|---|---|---|---|---|---|"
    dict for {name run} $runs {
        if {![dict exists $summaries $name]} {
            puts $out "| $name | **failed** | | | | | |"
            continue
        }
        set summary [dict get $summaries $name]
        set replica [dict get $summary replica]
        puts $out "| $name | [format %.2f [expr {[dict get $summary itail0] * 1e6}]] to\
            [format %.2f [expr {[dict get $summary itail63] * 1e6}]] |\
            [microsiemens [dict get $replica code0]] | [microsiemens [dict get $replica code63]] |\
            [step_text [dict get $replica least]] | [step_text [dict get $replica largest]] |\
            [llength [dict get $replica falling]] |"
    }
    puts $out ""
    puts $out "## Filter, first transconductor"
    puts $out ""
    puts $out "| Run | gm, code 0 (uS) | gm, code 63 (uS) | Least step | Largest step | Non-monotonic steps |"
    puts $out "|---|---|---|---|---|---|"
    dict for {name run} $runs {
        if {![dict exists $summaries $name]} {
            puts $out "| $name | **failed** | | | | |"
            continue
        }
        set filter [dict get $summaries $name filter]
        puts $out "| $name | [microsiemens [dict get $filter code0]] |\
            [microsiemens [dict get $filter code63]] | [step_text [dict get $filter least]] |\
            [step_text [dict get $filter largest]] | [llength [dict get $filter falling]] |"
    }
    puts $out ""
    puts $out "## Non-monotonic steps"
    puts $out ""
    set listed {}
    dict for {name summary} $summaries {
        foreach {transconductor key} {replica replica ota1 filter} {
            foreach step [dict get $summary $key falling] {
                lappend listed [list $name $transconductor [dict get $step code] [dict get $step half] \
                    [microsiemens [dict get $step before]] [microsiemens [dict get $step after]]]
            }
        }
    }
    if {[llength $listed]} {
        puts $out "| Run | Transconductor | Code | Half | gm before (uS) | gm after (uS) |"
        puts $out "|---|---|---|---|---|---|"
        foreach step $listed {
            puts $out "| [join $step { | }] |"
        }
    } else {
        puts $out "There is none. At every run that finished, gm rises at each of the 127 steps,\
            in the replica and in ota1."
    }
    puts $out ""
    puts $out "## Failures"
    puts $out ""
    if {[llength $failures]} {
        puts $out "| Run | Failure |"
        puts $out "|---|---|"
        foreach failure $failures {
            lassign $failure name message
            puts $out "| $name | [string map {| /} $message] |"
        }
    } else {
        puts $out "Every run finished and its table was read whole."
    }
    puts $out ""
    puts $out "The replica's gm against code is plotted in [file tail $plot]. `make code-sweep`\
        writes this file again, with the runs in $work."
    close $out

    # Plot of the replica's gm against code
    if {[dict size $tables]} {
        set script {}
        lappend script "set terminal pngcairo size 640,400 font 'sans,10' noenhanced"
        lappend script "set output '$plot'"
        lappend script "set grid" "set key top left Left reverse"
        lappend script "set xlabel 'code (half units as .5)'" "set ylabel 'replica gm (uS)'"
        lappend script "set xrange \[0:64\]"
        set curves {}
        dict for {name path} $tables {
            lappend curves "'$path' using (\$2+\$3/2):(\$5*1e6) with lines linewidth 1.5 title '$name'"
        }
        lappend script "plot [join $curves {, }]"
        set pipe [open |[list gnuplot 2>@ stderr] w]
        puts $pipe [join $script \n]
        close $pipe
    }

    puts "code_sweep: [llength $listed] non-monotonic steps, [llength $failures] failed runs; results in $results"
    exit [expr {[llength $failures] ? 1 : 0}]
}
