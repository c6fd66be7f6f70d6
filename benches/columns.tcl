# Numeric columns as ngspice's wrdata writes them

# Rows of exactly `columns` numbers each; a missing file or any other line fails
proc read_columns {path columns what} {
    if {![file readable $path]} {
        error "no $what file $path"
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set in [open $path]
    set text [read $in]
    close $in
    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "unparsed line in $path: $line"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "unparsed line in $path: $line"
            }
        }
        lappend rows $fields
    }
    return $rows
}
