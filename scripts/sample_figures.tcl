# Figures of a sample's run and the spread of a list, for the mismatch studies

# "name = value" lines of a run's printout; empty for a run that left none
proc figures_of {path} {
    set figures [dict create]
    if {![file exists $path]} {
        return $figures
    }
    set in [open $path]
    foreach line [split [read $in] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $in
    return $figures
}

# Least, greatest, mean and sigma of a list of cutoffs
proc spread {values} {
    set count [llength $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($squares / ($count - 1)) : 0.0}]
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end] $mean $sigma]
}

