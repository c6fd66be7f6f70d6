# Commit that a study's runs are made on, for its results file

proc git_line {args} {
    if {[catch {exec git {*}$args} output]} {
        return ""
    }
    return [string trim $output]
}

# "commit HASH", marked when the design files differ from it
proc run_source {} {
    set source "commit [git_line rev-parse --short HEAD]"
    if {[git_line status --porcelain -- cells benches rtl tb signoff scripts layout Makefile] ne ""} {
        append source " with uncommitted changes"
    }
    return $source
}
