#!/usr/bin/env tclsh
# gmc_cal through the stock OpenROAD flow on sky130hd, with its slack and violation figures

set flow_corners {slow fast}

proc read_report {path what} {
    if {![file isfile $path]} {
        error "no $what report ($path)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Worst setup and hold slack in ns over the corners of 6_worst_slack.rpt. The flow's own final
# report gives setup alone and only the worst over both corners, so timing.tcl reads the committed
# SDC afresh on 6_final.odb with the flow's extracted SPEF and writes each corner's worst slack.
proc worst_slacks {path corners} {
    set corner ""
    set found {}
    foreach line [split [read_report $path slack] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^corner (\S+)$} $line -> corner]} {
            if {[dict exists $found $corner]} {
                error "corner $corner twice in $path"
            }
            dict set found $corner {}
            continue
        }
        if {$corner ne ""
                && [regexp {^worst slack (max|min) (-?[0-9]+\.[0-9]+)$} $line -> side value]
                && ![dict exists $found $corner $side]} {
            dict set found $corner $side $value
            continue
        }
        error "unparsed line in $path: $line"
    }

    set setup {}
    set hold {}
    foreach corner $corners {
        foreach side {max min} {
            if {![dict exists $found $corner $side]} {
                error "no $side slack for corner $corner in $path"
            }
        }
        lappend setup [dict get $found $corner max]
        lappend hold [dict get $found $corner min]
    }
    return [list [tcl::mathfunc::min {*}$setup] [tcl::mathfunc::min {*}$hold]]
}

# ORFS metrics of one step, the last value of each key. The step's JSON holds one key a line,
# and a key can repeat (check_antennas runs twice in detailed routing).
proc read_metrics {path} {
    set metrics {}
    foreach line [split [read_report $path metrics] \n] {
        set line [string trim $line]
        if {$line in {"" "{" "}"}} continue
        if {![regexp {^"([^"]+)": *(.*?),?$} $line -> key value]} {
            error "unparsed line in $path: $line"
        }
        dict set metrics $key $value
    }
    return $metrics
}

# Routing DRC errors after the last iteration plus nets that break the antenna rule, from the
# metrics of detailed routing. Its DRC report and antenna log are empty when clean, which a report
# cut short would also be.
proc route_violations {path} {
    set metrics [read_metrics $path]
    set total 0
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        if {![dict exists $metrics $key]} {
            error "no $key in $path"
        }
        set count [dict get $metrics $key]
        if {![string is digit -strict $count]} {
            error "$key is not a count in $path: $count"
        }
        incr total $count
    }
    return $total
}

proc run_flow {root corners} {
    global env
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || ![file isdirectory $env($name)]} {
            error "$name is not set to a folder"
        }
    }
    set config [file join $root flow config.mk]
    set work [file join $root build flow]
    set design sky130hd/gmc_cal/base
    set reports [file join $work reports $design]
    set logs [file join $work logs $design]
    set log [file join $work flow.log]

    # A fresh run, so that no report of an earlier one is read
    foreach kind {logs objects reports results} {
        file delete -force [file join $work $kind $design]
    }
    file mkdir $work
    cd $work

    set make [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config]
    puts stderr "flow: ORFS from synthesis to the finished layout, log in $log"
    if {[catch {exec {*}$make finish >& $log}]} {
        error "the flow stopped, see $log"
    }
    puts stderr "flow: slack of the final layout"
    if {[catch {exec {*}$make run RUN_SCRIPT=[file join $root flow timing.tcl] \
            RUN_LOG_NAME_STEM=6_timing >>& $log}]} {
        error "the timing session stopped, see $log"
    }

    lassign [worst_slacks [file join $reports 6_worst_slack.rpt] $corners] setup hold
    set violations [route_violations [file join $logs 5_2_route.json]]
    return [list $setup $hold $violations]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {run_flow $root $flow_corners} result]} {
        puts stderr "flow: $result"
        exit 1
    }
    lassign $result setup hold violations
    puts [format "setup_slack_ns = %.4f" $setup]
    puts [format "hold_slack_ns = %.4f" $hold]
    puts "violations = $violations"
}
