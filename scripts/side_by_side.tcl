# Study runs side by side, one core each, and the command line that the study generators share

# Command line ?-j CORES? ?-tabulate? ?RESULTS? with the study's own options, a dict of option and
# default, each taking one value. Returns the core count, the tabulate flag, the results file and
# then each own option's value in the order of the dict. A bad command line exits with status 2.
proc study_options {script results extras arguments} {
    set cores 2
    set tabulate 0
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        if {$argument eq "-j"} {
            set cores [lindex $arguments [incr index]]
        } elseif {$argument eq "-tabulate"} {
            set tabulate 1
        } elseif {[dict exists $extras $argument]} {
            if {$index + 1 >= [llength $arguments]} {
                puts stderr "$script: $argument takes a value"
                exit 2
            }
            dict set extras $argument [lindex $arguments [incr index]]
        } elseif {[string match -* $argument]} {
            puts stderr "$script: unknown option $argument"
            exit 2
        } else {
            set results $argument
        }
    }
    if {![string is integer -strict $cores] || $cores < 1} {
        puts stderr "$script: -j takes a core count"
        exit 2
    }
    return [list $cores $tabulate $results {*}[dict values $extras]]
}

# Entries of known that the command line names, or all of them when it names none. An unknown
# name exits with status 2.
proc study_selection {script kind known names} {
    foreach name $names {
        if {![dict exists $known $name]} {
            puts stderr "$script: no $kind $name (known: [dict keys $known])"
            exit 2
        }
    }
    if {![llength $names]} {
        return $known
    }
    return [dict filter $known script {name value} {expr {$name in $names}}]
}

# Runs each command of a name-to-command dict, at most cores at a time, into folder. Each run
# gets a fresh folder/NAME, its printout in folder/NAME.log and the design's source stamp in
# folder/NAME.source. signoff's exit status decides nothing, since a missed stretch row alone
# makes it exit non-zero; the printout does.
proc run_side_by_side {commands folder cores source label} {
    file mkdir $folder
    set ::side_by_side_running [dict create]
    set waiting [dict keys $commands]
    set started [clock seconds]
    while {[llength $waiting] || [dict size $::side_by_side_running]} {
        while {[llength $waiting] && [dict size $::side_by_side_running] < $cores} {
            set name [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            file delete -force [file join $folder $name]
            set out [open [file join $folder $name.source] w]
            puts $out $source
            close $out
            set log [open [file join $folder $name.log] w]
            set channel [open |[concat [dict get $commands $name] {2>@1}] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list side_by_side_finish $name $channel $log]
            dict set ::side_by_side_running $name [clock seconds]
            puts "$name started"
        }
        vwait ::side_by_side_finished
    }
    puts "$label: every run done in [expr {[clock seconds] - $started}] s"
}

proc side_by_side_finish {name channel log} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    catch {close $channel}
    close $log
    puts "$name done in [expr {[clock seconds] - [dict get $::side_by_side_running $name]}] s"
    dict unset ::side_by_side_running $name
    set ::side_by_side_finished 1
}

# Commits stamped on the named runs in folder, sorted and without repeats
proc side_by_side_sources {folder names} {
    set sources {}
    foreach name $names {
        set path [file join $folder $name.source]
        if {[file readable $path]} {
            set in [open $path]
            lappend sources [string trim [read $in]]
            close $in
        } else {
            lappend sources "an unknown commit"
        }
    }
    return [lsort -unique $sources]
}
