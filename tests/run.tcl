#!/usr/bin/env tclsh
# Runs every measurement test file, each in its own interpreter

set here [file dirname [file normalize [info script]]]
set failed {}
foreach path [lsort [glob -directory $here *.test]] {
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {$status} {
        lappend failed [file tail $path]
    }
}
if {[llength $failed]} {
    puts "failed: [join $failed {, }]"
    exit 1
}
