package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases flow]
source [file join $here .. flow run.tcl]

test slack_known {worst over both corners of a finished layout} -body {
    worst_slacks [file join $cases slack_known.rpt] {slow fast}
} -result {3.4131 0.2317}

test slack_setup_slow {setup worst at slow, hold worst at fast} -body {
    worst_slacks [file join $cases slack_setup_slow.rpt] {slow fast}
} -result {-0.1250 0.0400}

test slack_setup_fast {setup worst at fast, hold worst at slow, fast listed first} -body {
    worst_slacks [file join $cases slack_setup_fast.rpt] {slow fast}
} -result {-0.1250 0.0400}

test slack_missing {a missing report fails} -body {
    worst_slacks [file join $cases absent.rpt] {slow fast}
} -returnCodes error -match glob -result {no slack report*}

test slack_one_corner {a report without the fast corner fails} -body {
    worst_slacks [file join $cases slack_one_corner.rpt] {slow fast}
} -returnCodes error -match glob -result {no max slack for corner fast*}

test slack_no_hold {a corner without its hold slack fails} -body {
    worst_slacks [file join $cases slack_no_hold.rpt] {slow fast}
} -returnCodes error -match glob -result {no min slack for corner fast*}

test slack_garbled {an infinite slack fails} -body {
    worst_slacks [file join $cases slack_garbled.rpt] {slow fast}
} -returnCodes error -match glob -result {unparsed line*INF}

test route_clean {a clean route counts nothing} -body {
    route_violations [file join $cases route_clean.json]
} -result 0

test route_counted {DRC errors and antenna nets of the last check add up} -body {
    route_violations [file join $cases route_violations.json]
} -result 5

test route_no_antenna {metrics without the antenna check fail} -body {
    route_violations [file join $cases route_no_antenna.json]
} -returnCodes error -match glob -result {no detailedroute__antenna__violating__nets*}

test route_garbled {a garbled metrics line fails} -body {
    route_violations [file join $cases route_garbled.json]
} -returnCodes error -match glob -result {unparsed line*}

test route_missing {missing metrics fail} -body {
    route_violations [file join $cases absent.json]
} -returnCodes error -match glob -result {no metrics report*}

# The script as signoff runs it, on a machine without the flow
test command_without_flow {no flow, no figure} -body {
    set saved [array get env FLOW_HOME]
    set env(FLOW_HOME) [file join $cases absent]
    catch {exec tclsh [file join $here .. flow run.tcl] 2>@1} output options
    list [dict get $options -code] [regexp {=} $output]
} -cleanup {
    unset env(FLOW_HOME)
    array set env $saved
} -result {1 0}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
