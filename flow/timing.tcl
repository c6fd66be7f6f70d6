# Worst slack of the finished layout at each corner, with the committed SDC read afresh
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
source $::env(PROJECT_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# Every endpoint constrained
set setup_report [file join $::env(REPORTS_DIR) 6_check_setup.rpt]
check_setup -verbose > $setup_report
if {[file size $setup_report] > 0} {
    error "check_setup found unconstrained or unclocked paths, see $setup_report"
}

# Worst paths for reading
set paths [file join $::env(REPORTS_DIR) 6_paths.rpt]
file delete $paths
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        report_checks -path_delay $side -scenes $corner -format full_clock_expanded \
            -fields {slew cap input net fanout} >> $paths
    }
}

# Figures, written whole or not at all
set lines {}
foreach corner $::env(CORNERS) {
    lappend lines "corner $corner"
    foreach side {max min} {
        set slack [worst_slack -corner $corner -$side]
        if {abs($slack) > 1e6} {
            error "no constrained $side path at $corner"
        }
        lappend lines [format "worst slack %s %.4f" $side $slack]
    }
}
set report [file join $::env(REPORTS_DIR) 6_worst_slack.rpt]
set channel [open $report.partial w]
puts $channel [join $lines \n]
close $channel
file rename -force $report.partial $report
