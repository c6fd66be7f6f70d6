# Study runs side by side, one core each, for the study generators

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
