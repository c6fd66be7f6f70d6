#!/usr/bin/env tclsh
# The co-simulated logic from a copy of the project in a folder whose path has capitals
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set base [file join $temporary gmc_lpf_case_[pid]]
set copy [file join $base CaseTest gmc_lpf]
set run [file join $base run]

# Project copy without its build, built as a new checkout is
file delete -force $base
file mkdir $copy $run
foreach entry [glob -directory $project -tails *] {
    if {$entry ne "build"} {
        file copy [file join $project $entry] $copy
    }
}

# Start-up file of the sign-off's runs
set init [open [file join $run .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $init
set env(SPICE_USERINIT_DIR) $run

# ngspice is stopped at a missing logic file, because d_cosim can wait forever once Icarus has
# failed to start.
proc run_case {deck} {
    set channel [open |[list ngspice -b $deck < /dev/null 2>@1] r]
    set log ""
    while {[gets $channel line] >= 0} {
        append log $line \n
        if {[string match "*Unable to open input file*" $line]} {
            catch {exec kill {*}[pid $channel]}
            break
        }
    }
    catch {close $channel}
    return $log
}

test build {the copy builds its logic and kit cells} -body {
    exec make -C $copy --no-print-directory rtl kit 2>@1
    file exists [file join $copy build rtl gmc_cal_cosim.vvp]
} -result 1

source [file join $copy benches held_code.tcl]

test logic_runs {the logic holds and then releases the replica reset} -body {
    set deck [file join $run logic.sp]
    compose [file join $copy tests cases case_path logic.sp] $deck \
        [list ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"] {}
    cd $run
    set log [run_case $deck]
    cd $here
    set missing [lsearch -inline -glob [split $log \n] "*Unable to open input file*"]
    if {$missing ne ""} {
        error "the logic did not start: [string trim $missing]"
    }
    set failure [failure_of $log]
    if {$failure ne ""} {
        error "the run failed: $failure"
    }
    set figures [figures_of $log]
    foreach name {rep_rst_wait_v rep_rst_trial_v step_trial_v} {
        if {![dict exists $figures $name]} {
            error "the run printed no $name"
        }
    }
    list [expr {[dict get $figures rep_rst_wait_v] > 0.9}] \
        [expr {[dict get $figures rep_rst_trial_v] < 0.9}] \
        [expr {[dict get $figures step_trial_v] > 0.9}]
} -result {1 1 1}

set failed $tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    puts "copy and run kept in $base"
} else {
    file delete -force $base
}
exit [expr {$failed > 0}]
