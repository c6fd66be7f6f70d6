# Magic calls shared by the block layouts: geometry on the 5 nm grid, reading a saved cell back,
# a generator device in a cell of its own, and the closing steps (GDS, flat DRC report, LVS
# netlist). Sourced by each layout/BLOCK.tcl after the kit's magicrc.

# Geometry helpers
proc on_grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc set_box {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
}

proc draw {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    set x [on_grid $x]
    set y [on_grid $y]
    set_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

# Rectangles of a saved cell, in um, by layer (Magic drops magscale when the grid allows)
proc read_rects {cell} {
    set layers [dict create]
    set layer ""
    set unit 0.01
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set unit [expr {0.01 * $num / $den}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $unit}}]
        }
    }
    close $file
    return $layers
}

proc bounds {rects} {
    set box [lindex $rects 0]
    foreach rect $rects {
        lassign $box x1 y1 x2 y2
        lassign $rect u1 v1 u2 v2
        set box [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] \
            [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
    }
    return $box
}

proc cell_bounds {layers} {
    set all {}
    dict for {layer rects} $layers {
        if {$layer ni {checkpaint properties}} {lappend all {*}$rects}
    }
    return [bounds $all]
}

proc fresh_cell {name} {
    file delete -force $name.mag $name.ext
    load $name -force
}

proc append_to {dictionary key value} {
    upvar $dictionary store
    if {[dict exists $store $key]} {
        dict set store $key [concat [dict get $store $key] [list $value]]
    } else {
        dict set store $key [list $value]
    }
}

# A device from the kit's generator in a cell of its own, with the generator's defaults merged
# with params; returns the cell's rectangles by layer.
proc generator_cell {name device params} {
    fresh_cell $name
    set draw sky130::sky130_fd_pr__$device
    ${draw}_draw [dict merge [${draw}_defaults] $params]
    save $name
    return [read_rects $name]
}

# Save the top cell, write its GDS, check DRC on a flat copy and write the LVS netlist. The
# device cells fail the latch-up and well-tap rules on their own, so the check runs flat, where
# the block's taps and rings are in reach. Returns {width height errors} in um.
proc write_layout {name} {
    load $name
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    save $name
    gds write $name

    flatten ${name}_flat
    load ${name}_flat
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc listall count total]
    set report [open $name.drc w]
    foreach {why boxes} [drc listall why] {
        puts $report "[llength $boxes] $why"
        foreach box [lrange $boxes 0 9] {
            puts $report "    [lmap value $box {expr {$value * 0.005}}]"
        }
    }
    close $report

    load $name
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh infinite
    ext2spice -o ${name}_lvs.spice
    set width [expr {($bx2 - $bx1) * 0.005}]
    set height [expr {($by2 - $by1) * 0.005}]
    puts [format "%s: %.2f x %.2f um, %d DRC errors" $name $width $height $errors]
    return [list $width $height $errors]
}
