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

# Rows of generator devices wired through channels
# A row item is {id device params nets}, where nets names each source and drain strip from
# left to right and then the gate, and {- width} leaves a space. Gates face one channel and
# strips the other. A pin on the row's ring net runs straight to the ring in metal1. Every
# other pin drops a metal2 stub to its net's metal3 track, and a net in several channels is
# joined by a metal4 riser.
set tracks [dict create]
set track_span [dict create]
set stubs [dict create]

proc device_cell {device params} {
    global device_info
    set name $device
    foreach {key value} $params {append name _$key[string map {. p} $value]}
    if {[info exists device_info($name)]} {return $name}
    set layers [generator_cell $name $device [dict merge {guard 0} $params]]

    # an mcon within the channel's height sits on a strip, any other on a gate
    set gate_rects {}
    foreach layer {nmos pmos nmoslvt pmoslvt} {
        if {[dict exists $layers $layer]} {lappend gate_rects {*}[dict get $layers $layer]}
    }
    lassign [bounds $gate_rects] cx1 cy1 cx2 cy2
    set strips {}
    set gates [dict create up {} down {}]
    foreach rect [dict get $layers viali] {
        lassign $rect x1 y1 x2 y2
        if {$y1 > $cy1 && $y2 < $cy2} {
            lappend strips [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
        } else {
            dict lappend gates [expr {$y1 > $cy2 ? "up" : "down"}] $rect
        }
    }
    set info [dict create bounds [cell_bounds $layers] strips [lsort -real -index 0 $strips]]
    dict for {side rects} $gates {
        if {[llength $rects]} {dict set info gate_$side [bounds $rects]}
    }
    set device_info($name) $info
    return $name
}

# Short multi-finger devices get gate contacts on both sides from the generator. Both are
# joined in metal1 just beyond the device's right end, which needs this much more room.
proc loop_room {cell} {
    global device_info
    expr {[dict exists $device_info($cell) gate_up] && [dict exists $device_info($cell) gate_down]
        ? 0.4 : 0.0}
}

# Width and height range of a row with gap between its devices
proc row_extent {items gap} {
    global device_info
    set width [expr {-$gap}]
    set low 0
    set high 0
    foreach item $items {
        lassign $item id device params
        if {$id eq "-"} {
            set width [expr {$width + $device}]
            continue
        }
        set cell [device_cell $device $params]
        lassign [dict get $device_info($cell) bounds] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + $gap + [loop_room $cell]}]
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }
    return [list $width $low $high]
}

# Places a row centred on x at height y and returns its pins {net x y side kind}, where side
# is up or down and kind is strip or gate
proc place_row {items x y gap gate_side ring_net} {
    global device_info
    set strip_side [expr {$gate_side eq "up" ? "down" : "up"}]
    set x [expr {$x - [lindex [row_extent $items $gap] 0] / 2.0}]
    set pins {}
    foreach item $items {
        lassign $item id device params nets
        if {$id eq "-"} {
            set x [expr {$x + $device}]
            continue
        }
        set cell [device_cell $device $params]
        set info $device_info($cell)
        lassign [dict get $info bounds] bx1 by1 bx2 by2
        set x0 [on_grid [expr {$x - $bx1}]]
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${x0}um [on_grid $y]um
        identify $id
        set x [expr {$x0 + $bx2 + $gap + [loop_room $cell]}]

        foreach strip [dict get $info strips] net [lrange $nets 0 end-1] {
            lassign $strip sx sy1 sy2
            set sy [expr {$strip_side eq "up" ? $sy2 - 0.13 : $sy1 + 0.13}]
            lappend pins [list $net [expr {$x0 + $sx}] [expr {$y + $sy}] $strip_side strip]
        }

        # one metal1 bar across the finger gates on each side that has them
        set loop [expr {[loop_room $cell] > 0}]
        set loop_x [expr {$x0 + $bx2 + 0.3}]
        set bars {}
        foreach side {down up} {
            if {![dict exists $info gate_$side]} continue
            if {$loop && $side ne $gate_side && $ring_net in [lrange $nets 0 end-1]} {
                error "$id: a strip on $ring_net would cross the gate bar on the strip side"
            }
            lassign [dict get $info gate_$side] gx1 gy1 gx2 gy2
            set bar_x2 [expr {$loop ? $loop_x + 0.115 : $x0 + $gx2 + 0.06}]
            draw m1 [expr {$x0 + $gx1 - 0.06}] [expr {$y + $gy1 - 0.03}] $bar_x2 [expr {$y + $gy2 + 0.03}]
            lappend bars [expr {$y + ($gy1 + $gy2) / 2.0}]
            if {$side eq $gate_side} {
                lappend pins [list [lindex $nets end] [expr {$x0 + ($gx1 + $gx2) / 2.0}] \
                    [expr {$y + ($gy1 + $gy2) / 2.0}] $gate_side gate]
            }
        }
        if {$loop} {
            draw m1 [expr {$loop_x - 0.115}] [lindex $bars 0] [expr {$loop_x + 0.115}] [lindex $bars 1]
        }
    }
    return $pins
}

# A new cell with the rows stacked from the bottom, each row in a ring of its own width
# {x1 x2} and with a channel below it and one or more above. A row is {items gate_side
# ring_net type below above}. Returns the rings' x1 x2 and then each ring's y1 y2.
proc stack_rows {cell rows channel_nets gap margin pitch} {
    set half_width 0
    foreach row $rows {
        set half_width [expr {max($half_width, [lindex [row_extent [lindex $row 0] $gap] 0] / 2.0)}]
    }
    set x1 [expr {-$half_width - $margin}]
    set x2 [expr {$half_width + $margin}]

    # Vertical plan. Every device cell is made here, before the top cell is opened, because
    # making one loads it in place of the top cell.
    set first [lindex $rows 0 4]
    set y [channel $first [dict get $channel_nets $first] 0 $pitch]
    set rings {}
    set centres {}
    foreach row $rows {
        lassign $row items gate_side ring_net type below above
        lassign [row_extent $items $gap] width low high
        lappend centres [expr {$y + $margin - $low}]
        lappend rings [list $y [expr {$y + $high - $low + 2 * $margin}]]
        set y [lindex $rings end 1]
        foreach channel $above {
            set y [channel $channel [dict get $channel_nets $channel] $y $pitch]
        }
    }

    fresh_cell $cell
    foreach row $rows ring $rings centre $centres {
        lassign $row items gate_side ring_net type below above
        ring $x1 [lindex $ring 0] $x2 [lindex $ring 1] $type
        wire_pins [place_row $items 0 $centre $gap $gate_side $ring_net] [list $below [lindex $above 0]] \
            $ring_net $ring
    }
    return [list $x1 $x2 {*}$rings]
}

# Tap ring on the edges of the box, from the kit's tap and well procedures, strapped in
# metal1. Type pfet puts the box in an n-well.
proc ring {x1 y1 x2 y2 type} {
    set_box $x1 $y1 $x2 $y2
    if {$type eq "pfet"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    foreach {u1 v1 u2 v2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        draw m1 [expr {$u1 - 0.115}] [expr {$v1 - 0.115}] [expr {$u2 + 0.115}] [expr {$v2 + 0.115}]
    }
    foreach {u1 v1 u2 v2} [list [expr {$x1 + 0.4}] $y1 [expr {$x2 - 0.4}] $y1 \
            [expr {$x1 + 0.4}] $y2 [expr {$x2 - 0.4}] $y2 \
            $x1 [expr {$y1 + 0.4}] $x1 [expr {$y2 - 0.4}] \
            $x2 [expr {$y1 + 0.4}] $x2 [expr {$y2 - 0.4}]] {
        draw mcon [expr {$u1 - 0.085}] [expr {$v1 - 0.085}] [expr {$u2 + 0.085}] [expr {$v2 + 0.085}]
    }
}

# Tracks of a channel, bottom to top from y at the given pitch, and the channel's top
proc channel {name nets y pitch} {
    global tracks
    foreach net $nets {
        set y [expr {$y + $pitch}]
        dict set tracks $name $net [on_grid $y]
    }
    return [expr {$y + $pitch}]
}

# Pins of a row to their channels, the ring net to the ring at ring_y {down up}
proc wire_pins {pins channels ring_net ring_y} {
    global tracks track_span stubs
    foreach pin $pins {
        lassign $pin net x y side kind
        set index [expr {$side eq "up"}]
        if {$net eq $ring_net} {
            draw m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [lindex $ring_y $index]
            continue
        }
        set channel [lindex $channels $index]
        set ty [dict get $tracks $channel $net]
        if {$kind eq "gate"} {
            via via1 $x $y
        } else {
            # upright pads, so that strips 0.44 um apart can both take one at the same height
            draw m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
            paint m2
            draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        draw m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
        via via2 $x $ty
        append_to track_span "$channel $net" $x

        # no other net's stub beside this one
        if {![dict exists $stubs $channel]} {dict set stubs $channel {}}
        foreach stub [dict get $stubs $channel] {
            lassign $stub other ox oy1 oy2
            if {$other ne $net && abs($ox - $x) < 0.42 &&
                    min($oy2, max($y, $ty)) > max($oy1, min($y, $ty)) - 0.52} {
                error "stubs of $net and $other cross in $channel near x $x"
            }
        }
        dict lappend stubs $channel [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
    }
}

# A metal4 riser at x through every track of net
proc riser {net x} {
    global tracks track_span
    set ys {}
    dict for {channel nets} $tracks {
        if {![dict exists $nets $net]} continue
        set ty [dict get $nets $net]
        via via3 $x $ty
        lappend ys $ty
        append_to track_span "$channel $net" $x
    }
    draw m4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# Tracks on metal3, with both nets of each pair in pairs over the same span
proc draw_tracks {pairs} {
    global tracks track_span
    dict for {channel nets} $tracks {
        dict for {net ty} $nets {
            set xs [dict get $track_span "$channel $net"]
            foreach pair $pairs {
                if {$net ni $pair} continue
                foreach other $pair {
                    if {[dict exists $track_span "$channel $other"]} {
                        lappend xs {*}[dict get $track_span "$channel $other"]
                    }
                }
            }
            draw m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.2}]
        }
    }
}

# A port label on a small box of metal
proc port_label {net layer x y index} {
    set_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    port make $index
}
