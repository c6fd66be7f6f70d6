#!/usr/bin/env tclsh
# Corner crossings that the specification's ranges allow, each block's shortest bench at each
# usage: tclsh scripts/crossings.tcl ?-j CORES? ?-crossings NAMES? ?-benches NAMES? ?-tabulate? ?RESULTS?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts run_source.tcl]
source [file join $root scripts side_by_side.tcl]
cd $root

set config signoff/gmc_lpf.toml
set work build/crossings
set scratch_config $work/crossings.toml

# Crossings, with the cap and res of the locked corner whose process they share
set crossings {
    ss_1v98_m40c         {label "slow, cold, 1.98 V"          process ss vdd 1.98 temp -40 res high cap high}
    ff_1v62_85c          {label "fast, hot, 1.62 V"           process ff vdd 1.62 temp 85  res low  cap low}
    ss_1v62_85c          {label "slow, hot, 1.62 V"           process ss vdd 1.62 temp 85  res high cap high}
    ff_1v98_m40c         {label "fast, cold, 1.98 V"          process ff vdd 1.98 temp -40 res low  cap low}
    ff_1v98_m40c_mim_high {label "fast, cold, 1.98 V, MIM high" process ff vdd 1.98 temp -40 res low  cap high}
    ss_1v62_85c_mim_low  {label "slow, hot, 1.62 V, MIM low"  process ss vdd 1.62 temp 85  res high cap low}
}

# Shortest bench of each block, and the figures each must print
set benches {
    ota_gain   {gain_db}
    ota_loop   {pm_deg fp_mhz}
    comparator {t_dec_ns}
    switches   {ron_c_max_ns}
    startup    {t_settle_us}
    dac_sweep  {dac_nonmonotonic}
    tracking   {tracking_pct cutoff_tracking_pct replica_vos_mv}
    whole      {fc_mhz q code_cal code_up code_down cal_error idd_ua t_done_us}
    noise      {vn_uv}
    thd        {thd_pct}
}

# Noise only where it is hot; THD where the devices are slow, and at fast, cold, 1.98 V, where
# the calibrated tail current is least
proc bench_applies {bench crossing} {
    switch $bench {
        noise {return [expr {[dict get $crossing temp] == 85}]}
        thd {
            dict with crossing {
                return [expr {$process eq "ss" || ($process eq "ff" && $temp == -40 && $vdd == 1.98)}]
            }
        }
        default {return 1}
    }
}

# Bounds of this table besides the rows: the logic's error flag, and the range-end rows'
# search margin applied to the offset-free search
set own_bounds {
    whole.cal_error     {name "calibration error flag" max 0}
    whole.search_margin {name "the range-end rows' bound, here without offsets" min 2}
}

# Scratch configuration with every crossing as a corner. It is written whole and renamed into
# place, so that runs of single crossings side by side never read a partial file.
proc write_scratch_config {} {
    global work scratch_config config all_crossings
    file mkdir $work
    set partial $scratch_config.[pid]
    set out [open $partial w]
    puts $out "# Written by scripts/crossings.tcl"
    puts $out "include = \"$config\""
    dict for {name crossing} $all_crossings {
        puts $out ""
        puts $out {[[corner]]}
        puts $out "name = \"$name\""
        puts $out "process = \"[dict get $crossing process]\""
        puts $out "vdd = [dict get $crossing vdd]"
        puts $out "temp = [dict get $crossing temp]"
        puts $out "res = \"[dict get $crossing res]\""
        puts $out "cap = \"[dict get $crossing cap]\""
    }
    close $out
    file rename -force $partial $scratch_config
    if {[catch {exec signoff validate $scratch_config 2>@1} message]} {
        puts stderr "crossings: $scratch_config is not valid: $message"
        exit 1
    }
}

# The crossings and their scratch configuration serve other studies too, which source this file
set all_crossings $crossings
if {![info exists argv0] || [file tail $argv0] ne "crossings.tcl"} {
    return
}

# Options
lassign [study_options crossings doc/crossings.md {-crossings {} -benches {}} $argv] \
    cores tabulate_only results only_crossings only_benches
set crossings [study_selection crossings crossing $crossings $only_crossings]
set benches [study_selection crossings bench $benches $only_benches]

# TOML reading, enough for the project's configuration: top-level keys and [[table]] blocks
proc toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return $inner
    }
    if {[string index $text 0] in {[ \{}} {
        return $text
    }
    return $text
}

proc read_toml {path} {
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set tables {}
    set current ""
    set block {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([a-z_]+)\]\]$} $line -> table]} {
            if {$current ne ""} {
                lappend tables [list $current $block]
            }
            set current $table
            set block {}
            continue
        }
        if {[regexp {^\[([a-z_.]+)\]$} $line -> table]} {
            if {$current ne ""} {
                lappend tables [list $current $block]
            }
            set current $table
            set block {}
            continue
        }
        if {[regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            if {$current eq "" && $key eq "include"} {
                lappend tables {*}[read_toml [toml_value $value]]
            } elseif {$current ne ""} {
                dict set block $key [toml_value $value]
            }
        }
    }
    if {$current ne ""} {
        lappend tables [list $current $block]
    }
    return $tables
}

proc quoted_items {text} {
    return [regexp -all -inline {"[^"]*"|-?[0-9.]+} $text]
}

# Temperatures or supplies in a row's at key, empty when it has none
proc at_values {at key} {
    if {[regexp "$key\\s*=\\s*(\\\[\[^\]\]*\\\]|\[-0-9.\]+)" $at -> values]} {
        return [regexp -all -inline {\-?[0-9.]+} $values]
    }
    return {}
}

set tables [read_toml $config]
set rows {}
set drawn_blocks {}
set schematic_blocks {}
foreach table $tables {
    lassign $table kind block
    if {$kind eq "spec"} {
        lappend rows $block
    }
    if {$kind eq "cell"} {
        if {[dict exists $block layout]} {
            lappend drawn_blocks [dict get $block name]
        } else {
            lappend schematic_blocks [dict get $block name]
        }
    }
}

# Rows that judge a figure at a crossing: one run each, so no sampled rows, and none kept to
# named corners
proc rows_for {figure crossing} {
    set found {}
    foreach row $::rows {
        if {[dict get $row figure] ne $figure} continue
        if {[dict exists $row samples] || [dict exists $row corners]} continue
        if {[dict exists $row at]} {
            set temps [at_values [dict get $row at] temp]
            set supplies [at_values [dict get $row at] vdd]
            if {[llength $temps] && [dict get $crossing temp] ni $temps} continue
            if {[llength $supplies] && [dict get $crossing vdd] ni $supplies} continue
        }
        if {![dict exists $row min] && ![dict exists $row max]} continue
        lappend found $row
    }
    if {[dict exists $::own_bounds $figure]} {
        lappend found [dict get $::own_bounds $figure]
    }
    return $found
}

proc limit_text {row} {
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]"
    }
    if {[dict exists $row min]} {
        return "at least [dict get $row min]"
    }
    return "at most [dict get $row max]"
}

proc misses {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 1
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 1
    }
    return 0
}

proc log_path {name bench} {
    return [file join $::work $name $bench.log]
}

# One bench at one crossing, in its own out folder; its printout is kept beside that folder
proc run_bench {name bench} {
    global scratch_config cores crossings
    set out [file join $::work $name $bench]
    set log [log_path $name $bench]
    file mkdir [file dirname $log]
    set started [clock seconds]
    puts -nonewline "$name $bench ... "
    flush stdout
    # signoff exits non-zero for a missed row as well as for a failed run, so its status
    # decides nothing here; the printout does. The temperature is pinned, because signoff sim
    # would also run every temperature that a row's at key names for the bench.
    set temp [dict get $crossings $name temp]
    catch {exec signoff sim $scratch_config $bench --corner $name --samples 0 -j $cores \
        --at temp=$temp --out $out >& $log}
    puts "[expr {[clock seconds] - $started}] s"
}

# Figures of a run from signoff's line 'BENCH CORNER [SETTINGS]: name=value, ...', or a failure
# message; a row's at key adds its settings, as temp=85 on the noise bench
proc read_run {name bench} {
    set log [log_path $name $bench]
    if {![file exists $log]} {
        return [list failure "not run (no $log)"]
    }
    set in [open $log]
    set text [read $in]
    close $in
    foreach line [split $text \n] {
        if {![regexp "^${bench} ${name}(?: \[^:\]*)?: (.*)\$" $line -> body]} continue
        set figures [dict create]
        set parsed 1
        foreach part [split $body ,] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*$} $part -> figure value]} {
                dict set figures $figure $value
            } else {
                set parsed 0
                break
            }
        }
        if {$parsed} {
            return [list figures $figures]
        }
        return [list failure [string trim $body]]
    }
    set last [lindex [split [string trim $text] \n] end]
    return [list failure "no figures printed ($last)"]
}

# Run
if {!$tabulate_only} {
    write_scratch_config
    set source [run_source]
    dict for {name crossing} $crossings {
        file mkdir [file join $work $name]
        set out [open [file join $work $name source] w]
        puts $out $source
        close $out
        foreach bench [dict keys $benches] {
            if {[bench_applies $bench $crossing]} {
                run_bench $name $bench
            }
        }
    }
}

# Collect figures, misses and failures
set figure_order [dict create]
set cells [dict create]
set failures {}
set failed_runs [dict create]
set missed {}
dict for {bench expected} $benches {
    dict set figure_order $bench $expected
}
dict for {name crossing} $crossings {
    dict for {bench expected} $benches {
        if {![bench_applies $bench $crossing]} continue
        lassign [read_run $name $bench] outcome detail
        if {$outcome eq "failure"} {
            lappend failures [list $name $bench $detail]
            dict set failed_runs $name $bench 1
            continue
        }
        set names $expected
        foreach figure [dict keys $detail] {
            if {$figure ni $names} {
                lappend names $figure
            }
            if {$figure ni [dict get $figure_order $bench]} {
                dict lappend figure_order $bench $figure
            }
        }
        foreach figure $names {
            if {![dict exists $detail $figure]} {
                lappend failures [list $name $bench "$figure not printed"]
                dict set cells $name $bench.$figure "**not printed**"
                continue
            }
            set value [dict get $detail $figure]
            if {![string is double -strict $value]} {
                lappend failures [list $name $bench "$figure printed as $value"]
                dict set cells $name $bench.$figure "**failed ($value)**"
                continue
            }
            set text $value
            foreach row [rows_for $bench.$figure $crossing] {
                if {[misses $row $value]} {
                    set text "**$value missed**"
                    lappend missed [list $name $bench.$figure $value [dict get $row name] [limit_text $row]]
                }
            }
            dict set cells $name $bench.$figure $text
        }
    }
}

# Results file, stamped with the commit that each crossing ran on
set sources {}
dict for {name crossing} $crossings {
    set path [file join $work $name source]
    if {[file exists $path]} {
        set in [open $path]
        lappend sources [string trim [read $in]]
        close $in
    } else {
        lappend sources "an unknown commit"
    }
}
set sources [lsort -unique $sources]
if {![llength $schematic_blocks]} {
    set source "every block extracted from its layout"
} elseif {![llength $drawn_blocks]} {
    set source "every block as a schematic"
} else {
    set source "[join $drawn_blocks {, }] extracted from their layouts and [join $schematic_blocks {, }]\
        as schematics"
}
set stamp "Generated by scripts/crossings.tcl; run on [join $sources {, }]; figures with $source."

set out [open $results w]
puts $out $stamp
puts $out ""
puts $out "# Corner crossings"
puts $out ""
puts $out "The locked corners pair slow devices with cold, 1.62 V and a high MIM capacitance, and fast\
    devices with hot, 1.98 V and a low MIM capacitance. The crossings below are the other ends\
    that the specification's ranges allow. Each block is run with its shortest bench and no\
    mismatch samples, noise only at 85 C, and THD with slow devices and at fast, cold, 1.98 V, where\
    the calibrated tail current is least."
puts $out ""
puts $out "The MIM crossings take the two range-end crossings (slow, hot, 1.62 V and fast, cold,\
    1.98 V) with the MIM capacitance flipped, so that together with the locked corners every\
    pairing of a transistor extreme with a MIM extreme is run. There the process and the MIM ask\
    the calibration to move in opposite directions, and the devices' own capacitance, which does\
    not follow the MIM, forms its largest (MIM low) or smallest (MIM high) share of each node.\
    No resistor of the kit is used, so res follows the process."
puts $out ""
puts $out "Each bench runs as \`signoff sim build/crossings/crossings.toml BENCH --corner CROSSING\
    --samples 0 --at temp=T\`, with T the crossing's temperature, where the scratch configuration\
    includes signoff/gmc_lpf.toml and adds the crossings as corners. \`make crossings\` writes this\
    file again."
puts $out ""
puts $out "| Crossing | Process | Temperature (C) | Supply (V) | MIM | res |"
puts $out "|---|---|---|---|---|---|"
dict for {name crossing} $crossings {
    dict with crossing {
        puts $out "| $name ($label) | $process | $temp | $vdd | $cap | $res |"
    }
}
puts $out ""
puts $out "A figure in bold misses the row named in the Limit column. A bench that failed, or a\
    figure that it did not print, is shown in bold and listed under Failures. The run of each\
    bench is in build/crossings/CROSSING/BENCH, with the printout of signoff sim beside it."
puts $out ""

set header "| Figure | Limit |"
set rule "|---|---|"
dict for {name crossing} $crossings {
    append header " $name |"
    append rule "---|"
}
puts $out $header
puts $out $rule
foreach figure [concat {*}[lmap {bench names} $figure_order {lmap name $names {string cat $bench . $name}}]] {
    set limits {}
    foreach row $rows {
        if {[dict get $row figure] eq $figure && ([dict exists $row min] || [dict exists $row max])} {
            set text "[limit_text $row] ([dict get $row name]"
            if {[dict exists $row samples]} {
                append text ", [dict get $row samples] samples, not judged here"
            } elseif {[dict exists $row corners]} {
                append text ", [join [quoted_items [dict get $row corners]] {, }] only"
            }
            if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
                append text ", stretch"
            }
            append text ")"
            lappend limits [string map {\" ""} $text]
        }
    }
    if {[dict exists $own_bounds $figure]} {
        set bound [dict get $own_bounds $figure]
        lappend limits "[limit_text $bound] ([dict get $bound name])"
    }
    set line "| $figure | [join $limits {; }] |"
    dict for {name crossing} $crossings {
        set bench [lindex [split $figure .] 0]
        if {![bench_applies $bench $crossing]} {
            append line " not run |"
        } elseif {[dict exists $failed_runs $name $bench]} {
            append line " **failed** |"
        } elseif {[dict exists $cells $name $figure]} {
            append line " [dict get $cells $name $figure] |"
        } else {
            lappend failures [list $name $bench "[lindex [split $figure .] 1] not printed"]
            append line " **not printed** |"
        }
    }
    puts $out $line
}

puts $out ""
puts $out "## Missed rows"
puts $out ""
if {[llength $missed]} {
    puts $out "| Crossing | Figure | Value | Row | Limit |"
    puts $out "|---|---|---|---|---|"
    foreach miss $missed {
        puts $out "| [join $miss { | }] |"
    }
} else {
    puts $out "Every figure holds its rows at every crossing."
}
puts $out ""
puts $out "## Failures"
puts $out ""
if {[llength $failures]} {
    puts $out "| Crossing | Bench | Failure |"
    puts $out "|---|---|---|"
    foreach failure $failures {
        lassign $failure name bench detail
        puts $out "| $name | $bench | [string map {| /} $detail] |"
    }
} else {
    puts $out "Every bench ran and printed its figures."
}
close $out

puts "crossings: [llength $missed] missed, [llength $failures] failed; results in $results"
exit [expr {[llength $failures] ? 1 : 0}]
