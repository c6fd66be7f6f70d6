package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts side_by_side.tcl]
file mkdir [file join $here .. build tests]
configure -tmpdir [file join $here .. build tests]

proc printing {text} {
    list sh -c "echo '$text'"
}
proc read_file {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return [string trim $text]
}

test logs {each run's printout and stamp land in its own files} -body {
    set folder [makeDirectory side_by_side_logs]
    run_side_by_side [dict create first [printing "fc_mhz = 1.5"] second [printing "fc_mhz = 2.5"]] \
        $folder 2 "commit abc" study
    list [read_file [file join $folder first.log]] [read_file [file join $folder second.log]] \
        [read_file [file join $folder second.source]]
} -output {*} -match glob -result {{fc_mhz = 1.5} {fc_mhz = 2.5} {commit abc}}

test one_core {one core still runs every command} -body {
    set folder [makeDirectory side_by_side_one]
    run_side_by_side [dict create a [printing a] b [printing b] c [printing c]] $folder 1 "" study
    lmap name {a b c} {read_file [file join $folder $name.log]}
} -output {*study: every run done*} -match glob -result {a b c}

test fresh_folder {an old run folder is cleared before its run} -body {
    set folder [makeDirectory side_by_side_fresh]
    file mkdir [file join $folder old]
    close [open [file join $folder old stale.txt] w]
    run_side_by_side [dict create old [printing new]] $folder 1 "" study
    file exists [file join $folder old stale.txt]
} -output {*} -match glob -result 0

test failing_command {a command that fails still leaves its printout} -body {
    set folder [makeDirectory side_by_side_failing]
    run_side_by_side [dict create bad [list sh -c "echo oops; exit 3"]] $folder 1 "" study
    read_file [file join $folder bad.log]
} -output {*} -match glob -result oops

cleanupTests
