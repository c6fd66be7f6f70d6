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

# Rows and channels
# The smaller blocks place kit devices in rows, each row inside a tap ring. Every pin reaches a
# metal3 track in the channel above or below its row through a metal2 stub, and a metal2 spine
# at the left joins a net's tracks in different channels and carries the port labels.
set row_track_pitch 0.8
set row_ring_margin 0.6
set row_device_gap 0.4
set pin_tracks [dict create]
set spine_points [dict create]

# A device from the kit's generator without a guard ring, with the metal1 of its pins in cell
# um: strips {x y1 y2} from left to right and gate pads {x1 y1 x2 y2}.
proc mos_cell {name device params} {
    global mos_cells
    set layers [generator_cell $name $device [dict merge $params {guard 0}]]
    set gate_rects {}
    foreach layer {nmos pmos nmoslvt pmoslvt} {
        if {[dict exists $layers $layer]} {lappend gate_rects {*}[dict get $layers $layer]}
    }
    lassign [bounds $gate_rects] cx1 cy1 cx2 cy2
    set strips {}
    set pads {}
    foreach rect [dict get $layers viali] {
        lassign $rect x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        if {$y > $cy1 && $y < $cy2} {
            lappend strips [list [expr {($x1 + $x2) / 2.0}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
        } else {
            lappend pads [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] \
                [expr {$y2 + 0.03}]]
        }
    }
    set mos_cells($name) [dict create bounds [cell_bounds $layers] \
        strips [lsort -real -index 0 $strips] pads [lsort -real -index 0 $pads]]
    return $name
}

# Places {id cell} items left to right from x, centred on one line, inside a tap ring on net
# whose lower side is at y, and returns the y of the ring's upper side. A cell given as
# {cell h} is mirrored left to right and keeps its strips' order, and {cell flip slot} centres
# the device in a slot that wide, to line it up with the row above or below. A device with
# several gate pads joins them beside its diffusion, on the left or on the mirrored side, so it
# gets 0.6 um more room there.
proc place_row {net x y items} {
    global mos_cells placed row_ring_margin row_device_gap ring_of
    set height 0
    foreach {id spec} $items {
        lassign [dict get $mos_cells([lindex $spec 0]) bounds] bx1 by1 bx2 by2
        set height [expr {max($height, $by2 - $by1)}]
    }
    set middle [expr {$y + $row_ring_margin + $height / 2.0}]
    set x1 $x
    set x [expr {$x + $row_ring_margin}]
    set trail 0
    foreach {id spec} $items {
        lassign $spec cell flip slot
        set info $mos_cells($cell)
        lassign [dict get $info bounds] bx1 by1 bx2 by2
        if {$slot eq ""} {set slot [expr {$bx2 - $bx1}]}
        set joined [expr {[llength [dict get $info pads]] > 1}]
        set x [expr {$x + $row_device_gap + $trail + ($joined && $flip eq "" ? 0.6 : 0)}]
        set left [expr {$x + ($slot - ($bx2 - $bx1)) / 2.0}]
        set trail [expr {$joined && $flip ne "" ? 0.6 : 0}]
        set dy [on_grid [expr {$middle - ($by1 + $by2) / 2.0}]]
        box values 0 0 0 0
        if {$flip eq ""} {
            set dx [on_grid [expr {$left - $bx1}]]
            getcell $cell child 0 0 parent ${dx}um ${dy}um
            set sign 1
        } else {
            set dx [on_grid [expr {$left + $bx2}]]
            getcell $cell h child 0 0 parent ${dx}um ${dy}um
            set sign -1
        }
        identify $id
        set strips [lmap s [dict get $info strips] {
            lassign $s sx sy1 sy2
            list [expr {$dx + $sign * $sx}] [expr {$sy1 + $dy}] [expr {$sy2 + $dy}]
        }]
        set pads [lmap p [dict get $info pads] {
            lassign $p px1 py1 px2 py2
            lassign [lsort -real [list [expr {$dx + $sign * $px1}] [expr {$dx + $sign * $px2}]]] u1 u2
            list $u1 [expr {$py1 + $dy}] $u2 [expr {$py2 + $dy}]
        }]
        lassign [lsort -real [list [expr {$dx + $sign * $bx1}] [expr {$dx + $sign * $bx2}]]] u1 u2
        set placed($id) [dict create strips $strips pads $pads middle $middle flip $flip \
            bounds [list $u1 [expr {$by1 + $dy}] $u2 [expr {$by2 + $dy}]]]
        set x [expr {$x + $slot}]
    }
    set box [list $x1 $y [expr {$x + $trail + $row_ring_margin}] \
        [expr {$y + 2 * $row_ring_margin + $height}]]
    foreach {id spec} $items {set ring_of($id) $box}
    tap_ring $net {*}$box
    return [lindex $box 3]
}

# Tap ring strapped in metal1; an nwell ring for vdd, a substrate ring otherwise. The middle of
# its left side joins the spine.
proc tap_ring {net x1 y1 x2 y2} {
    global spine_points
    set_box $x1 $y1 $x2 $y2
    if {$net eq "vdd"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    foreach {u1 v1 u2 v2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        draw m1 [expr {$u1 - 0.115}] [expr {$v1 - 0.115}] [expr {$u2 + 0.115}] [expr {$v2 + 0.115}]
    }
    foreach {u1 v1 u2 v2} [list [expr {$x1 + 0.4}] $y1 [expr {$x2 - 0.4}] $y1 \
            [expr {$x1 + 0.4}] $y2 [expr {$x2 - 0.4}] $y2 \
            $x1 [expr {$y1 + 0.4}] $x1 [expr {$y2 - 0.4}] $x2 [expr {$y1 + 0.4}] $x2 [expr {$y2 - 0.4}]] {
        draw mcon [expr {$u1 - 0.085}] [expr {$v1 - 0.085}] [expr {$u2 + 0.085}] [expr {$v2 + 0.085}]
    }
    set y [on_grid [expr {($y1 + $y2) / 2.0}]]
    via via1 $x1 $y
    via via2 $x1 $y
    append_to spine_points $net [list $x1 $y]
}

# Tracks of a channel from the lower ring at y, listed bottom up; returns the upper ring's y
proc channel {name y nets} {
    global row_track_pitch tracks
    foreach net $nets {
        set y [expr {$y + $row_track_pitch}]
        dict set tracks $name $net [on_grid $y]
    }
    return [expr {$y + $row_track_pitch}]
}

# Via1 whose metal1 and metal2 stay 0.26 um wide, so that it fits a strip between fingers
proc narrow_via1 {x y} {
    draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    draw m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc stub {net channel x y} {
    global tracks pin_tracks
    set ty [dict get $tracks $channel $net]
    narrow_via1 $x $y
    draw m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
    via via2 $x $ty
    append_to pin_tracks "$channel $net" $x
}

# A pin to its net's track. pin is a strip's index or g; the via sits at the end of the strip
# or the edge of the pad that faces the channel.
proc wire {id pin net channel} {
    global placed tracks
    set up [expr {[dict get $tracks $channel $net] > [dict get $placed($id) middle]}]
    if {$pin ne "g"} {
        lassign [lindex [dict get $placed($id) strips] $pin] x y1 y2
        stub $net $channel $x [expr {$up ? $y2 - 0.16 : $y1 + 0.16}]
        return
    }
    set pads [dict get $placed($id) pads]
    if {[llength $pads] == 1} {
        lassign [lindex $pads 0] x1 y1 x2 y2
        stub $net $channel [expr {($x1 + $x2) / 2.0}] [expr {$up ? $y1 + 0.16 : $y2 - 0.16}]
        return
    }

    # several pads: a bar over each side's pads, joined beside the device
    lassign [dict get $placed($id) bounds] bx1 by1 bx2 by2
    set x [expr {[dict get $placed($id) flip] eq "" ? $bx1 - 0.45 : $bx2 + 0.45}]
    set bars [dict create]
    foreach pad $pads {
        lassign $pad x1 y1 x2 y2
        set side [expr {$y1 > [dict get $placed($id) middle]}]
        if {![dict exists $bars $side]} {
            dict set bars $side [list $y1 $y2 [expr {$x - 0.13}] [expr {$x + 0.13}]]
        }
        lassign [dict get $bars $side] y1 y2 u1 u2
        dict set bars $side [list $y1 $y2 [expr {min($u1, $x1)}] [expr {max($u2, $x2)}]]
    }
    set ys {}
    dict for {side bar} $bars {
        lassign $bar y1 y2 x1 x2
        draw m1 $x1 $y1 $x2 $y2
        lappend ys $y1 $y2
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    draw m1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    stub $net $channel $x [expr {$up ? $high - 0.16 : $low + 0.16}]
}

# A strip or gate pad straight to its row's ring in metal1
proc to_ring {id pin side} {
    global placed ring_of
    lassign $ring_of($id) rx1 ry1 rx2 ry2
    set ring [expr {$side eq "top" ? $ry2 : $ry1}]
    if {$pin eq "g"} {
        lassign [lindex [dict get $placed($id) pads] 0] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        draw m1 [expr {$x - 0.13}] [expr {$side eq "top" ? $y1 : $y2}] [expr {$x + 0.13}] $ring
    } else {
        lassign [lindex [dict get $placed($id) strips] $pin] x y1 y2
        draw m1 [expr {$x - 0.115}] [expr {$side eq "top" ? $y1 : $y2}] [expr {$x + 0.115}] $ring
    }
}

# Tracks in metal3 and the spine in metal2, one line a net at x from 1 um in steps of 0.8 um.
# Every net on the spine joins it from each of its tracks, and ports are labelled at the top of
# their lines in the order given.
proc draw_tracks_and_spine {spine ports} {
    global tracks pin_tracks spine_points
    set spine_x [dict create]
    foreach net $spine {
        set sx [expr {1.0 + 0.8 * [dict size $spine_x]}]
        dict set spine_x $net $sx
        dict for {channel nets} $tracks {
            if {[dict exists $nets $net]} {
                set ty [dict get $nets $net]
                via via2 $sx $ty
                append_to pin_tracks "$channel $net" $sx
                append_to spine_points $net [list $sx $ty]
            }
        }
    }
    dict for {key xs} $pin_tracks {
        lassign $key channel net
        set ty [dict get $tracks $channel $net]
        draw m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.15}]
    }
    dict for {net sx} $spine_x {
        set ys {}
        foreach point [dict get $spine_points $net] {
            lassign $point px py
            lappend ys $py
            if {$px != $sx} {
                draw m3 $sx [expr {$py - 0.15}] $px [expr {$py + 0.15}]
                via via2 $sx $py
            }
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.2, $y1 + 1.0)}]
        draw m2 [expr {$sx - 0.14}] $y1 [expr {$sx + 0.14}] $y2
        if {$net in $ports} {
            set_box [expr {$sx - 0.14}] [expr {$y2 - 0.4}] [expr {$sx + 0.14}] $y2
            label $net c m2
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }
}
