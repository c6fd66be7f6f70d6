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

# A refusal exits, so the command line is read in a child tclsh: its exit status, and what it
# printed on stderr, or on stdout when it went through
proc in_child {name body args} {
    set script [makeFile [join [list [list source [file join $::here .. scripts side_by_side.tcl]] \
        $body] \n] $name.tcl]
    set errors [makeFile {} $name.err]
    if {[catch {exec tclsh $script {*}$args 2> $errors} output options]} {
        set in [open $errors]
        set output [string trim [read $in]]
        close $in
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    list 0 $output
}
proc child_options {args} {
    in_child study {puts [study_options study doc/study.md {-cases {}} $argv]} {*}$args
}

test options_defaults {no arguments give two cores, the default results file and empty own options} -body {
    study_options study doc/study.md {-cases {}} {}
} -result {2 0 doc/study.md {}}

test options_known {a whole command line is read} -body {
    study_options study doc/study.md {-cases {}} {-j 4 -tabulate /tmp/study.md}
} -result {4 1 /tmp/study.md {}}

test options_own {each own option takes its value, in the order of the dict} -body {
    study_options study doc/study.md {-crossings {} -benches whole} \
        {-benches {ota_gain noise} -crossings ss_1v62_85c -j 1}
} -result {1 0 doc/study.md ss_1v62_85c {ota_gain noise}}

test options_unknown {an unknown option exits with status 2} -body {
    child_options -j 2 -bogus out.md
} -result {2 {study: unknown option -bogus}}

test options_foreign {another study's own option is unknown} -body {
    child_options -benches whole
} -result {2 {study: unknown option -benches}}

test options_cores {-j refuses a word, zero and a missing count} -body {
    list [child_options -j two] [child_options -j 0] [child_options -tabulate -j]
} -result {{2 {study: -j takes a core count}} {2 {study: -j takes a core count}} {2 {study: -j takes a core count}}}

test options_missing_value {an own option at the end of the line, with no value, exits with status 2} -body {
    child_options -j 2 -cases
} -result {2 {study: -cases takes a value}}

test options_accepted {a good command line in the child exits with status 0} -body {
    child_options -cases tt -j 2 out.md
} -result {0 {2 0 out.md tt}}

test selection {named entries are kept in the order of the dict, and no name keeps them all} -body {
    set known {tt {} ss_1v62_m40c {} ff_1v98_85c {}}
    list [dict keys [study_selection study case $known {ff_1v98_85c tt}]] \
        [dict keys [study_selection study case $known {}]]
} -result {{tt ff_1v98_85c} {tt ss_1v62_m40c ff_1v98_85c}}

test selection_unknown {an unknown name exits with status 2} -body {
    in_child selection {study_selection study case {tt {}} {tt ff}}
} -result {2 {study: no case ff (known: tt)}}

test sources {stamps are read sorted and once, a missing one as an unknown commit} -body {
    set folder [makeDirectory side_by_side_sources]
    foreach {name text} {a "commit 2b" b "commit 1a" c "commit 2b"} {
        set out [open [file join $folder $name.source] w]
        puts $out $text
        close $out
    }
    side_by_side_sources $folder {a b c d}
} -result {{an unknown commit} {commit 1a} {commit 2b}}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
