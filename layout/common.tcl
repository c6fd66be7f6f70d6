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

# Rows of devices wired through channels
# Each row of kit devices stands in a tap ring, between channels of metal3 tracks. A pin reaches
# its net's track through a via1 and a metal2 stub. stack_rows centres its rows and wires every
# pin from a net list, joining a net's tracks in different channels with metal4 risers.
# ring_row packs a row from a given x, its pins are wired one by one, and a metal2 spine at the
# left joins a net's tracks and carries the port labels.
set tracks [dict create]
set track_span [dict create]
set stubs [dict create]
set spine_points [dict create]

# A MOS device from the kit's generator without a guard ring, in a cell made once per name (by
# default one from the device and params). Its contacts are kept as metal1 in cell um: strips
# {x y1 y2} from left to right, gate pads {x1 y1 x2 y2} by x, and each side's pads as a whole.
proc mos_cell {name device params} {
    global mos_cells
    if {$name eq ""} {
        set name $device
        foreach {key value} $params {append name _$key[string map {. p} $value]}
    }
    if {[info exists mos_cells($name)]} {return $name}
    set layers [generator_cell $name $device [dict merge $params {guard 0}]]

    # an mcon within the channel's height sits on a strip, any other on a gate
    set gate_rects {}
    foreach layer {nmos pmos nmoslvt pmoslvt} {
        if {[dict exists $layers $layer]} {lappend gate_rects {*}[dict get $layers $layer]}
    }
    lassign [bounds $gate_rects] cx1 cy1 cx2 cy2
    set strips {}
    set pads {}
    set sides [dict create up {} down {}]
    foreach rect [dict get $layers viali] {
        lassign $rect x1 y1 x2 y2
        if {$y1 > $cy1 && $y2 < $cy2} {
            lappend strips [list [expr {($x1 + $x2) / 2.0}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
        } else {
            set pad [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]
            lappend pads $pad
            dict lappend sides [expr {$y1 > $cy2 ? "up" : "down"}] $pad
        }
    }
    set info [dict create bounds [cell_bounds $layers] \
        strips [lsort -real -index 0 $strips] pads [lsort -real -index 0 $pads]]
    dict for {side rects} $sides {
        if {[llength $rects]} {dict set info gate_$side [bounds $rects]}
    }
    set mos_cells($name) $info
    return $name
}

# Tap ring on the edges of the box, strapped in metal1, in an n-well on vdd
proc tap_ring {net x1 y1 x2 y2} {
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
}

# Tracks of a channel from y, listed bottom up; returns the channel's top
proc channel {name y nets {pitch 0.8}} {
    global tracks
    foreach net $nets {
        set y [expr {$y + $pitch}]
        dict set tracks $name $net [on_grid $y]
    }
    return [expr {$y + $pitch}]
}

# Via1 whose metal1 and metal2 stay 0.26 um wide, so that it fits a strip between fingers
proc narrow_via1 {x y {half_height 0.16}} {
    draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    draw m1 [expr {$x - 0.13}] [expr {$y - $half_height}] [expr {$x + 0.13}] [expr {$y + $half_height}]
    draw m2 [expr {$x - 0.13}] [expr {$y - $half_height}] [expr {$x + 0.13}] [expr {$y + $half_height}]
}

# Metal2 from a pin's via1 at y to its net's track
proc stub {net channel x y} {
    global tracks track_span stubs
    set ty [dict get $tracks $channel $net]
    draw m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
    via via2 $x $ty
    append_to track_span "$channel $net" $x

    # no other net's stub beside this one
    if {![dict exists $stubs $channel]} {dict set stubs $channel {}}
    foreach other [dict get $stubs $channel] {
        lassign $other other_net ox oy1 oy2
        if {$other_net ne $net && abs($ox - $x) < 0.42 &&
                min($oy2, max($y, $ty)) > max($oy1, min($y, $ty)) - 0.52} {
            error "stubs of $net and $other_net cross in $channel near x $x"
        }
    }
    dict lappend stubs $channel [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
}

# Tracks in metal3 over the span of their stubs, both nets of each pair in pairs over one span
proc draw_tracks {pairs {width 0.4}} {
    global tracks track_span
    dict for {key xs} $track_span {
        lassign $key channel net
        set ty [dict get $tracks $channel $net]
        foreach pair $pairs {
            if {$net ni $pair} continue
            foreach other $pair {
                if {[dict exists $track_span "$channel $other"]} {
                    lappend xs {*}[dict get $track_span "$channel $other"]
                }
            }
        }
        draw m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - $width / 2.0}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + $width / 2.0}]
    }
}

# A port label on a small box of metal
proc port_label {net layer x y index {width 0.2} {height 0.2}} {
    set_box [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    label $net c $layer
    port make $index
}

# A cell placed with its origin at x y, mirrored left to right when flip is h
proc place_cell {id cell x y {flip ""}} {
    box values 0 0 0 0
    getcell $cell {*}$flip child 0 0 parent ${x}um ${y}um
    identify $id
}

# Centred rows
# A row item is {id device params nets}, where nets names each source and drain strip from
# left to right and then the gate, and {- width} leaves a space. Gates face one channel and
# strips the other. A pin on the row's ring net runs straight to the ring in metal1.

# Short multi-finger devices get gate contacts on both sides from the generator. Both are
# joined in metal1 just beyond the device's right end, which needs this much more room.
proc loop_room {cell} {
    global mos_cells
    expr {[dict exists $mos_cells($cell) gate_up] && [dict exists $mos_cells($cell) gate_down]
        ? 0.4 : 0.0}
}

# Width and height range of a row with gap between its devices
proc row_extent {items gap} {
    global mos_cells
    set width [expr {-$gap}]
    set low 0
    set high 0
    foreach item $items {
        lassign $item id device params
        if {$id eq "-"} {
            set width [expr {$width + $device}]
            continue
        }
        set cell [mos_cell "" $device $params]
        lassign [dict get $mos_cells($cell) bounds] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + $gap + [loop_room $cell]}]
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }
    return [list $width $low $high]
}

# Places a row centred on x at height y and returns its pins {net x y side kind}, where side
# is up or down and kind is strip or gate
proc place_row {items x y gap gate_side ring_net} {
    global mos_cells
    set strip_side [expr {$gate_side eq "up" ? "down" : "up"}]
    set x [expr {$x - [lindex [row_extent $items $gap] 0] / 2.0}]
    set pins {}
    foreach item $items {
        lassign $item id device params nets
        if {$id eq "-"} {
            set x [expr {$x + $device}]
            continue
        }
        set cell [mos_cell "" $device $params]
        set info $mos_cells($cell)
        lassign [dict get $info bounds] bx1 by1 bx2 by2
        set x0 [on_grid [expr {$x - $bx1}]]
        place_cell $id $cell $x0 [on_grid $y]
        set x [expr {$x0 + $bx2 + $gap + [loop_room $cell]}]

        foreach strip [dict get $info strips] net [lrange $nets 0 end-1] {
            lassign $strip sx sy1 sy2
            set sy [expr {$strip_side eq "up" ? $sy2 - 0.19 : $sy1 + 0.19}]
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
            set bar_x2 [expr {$loop ? $loop_x + 0.115 : $x0 + $gx2}]
            draw m1 [expr {$x0 + $gx1}] [expr {$y + $gy1}] $bar_x2 [expr {$y + $gy2}]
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
# ring_net below above}. Returns the rings' x1 x2 and then each ring's y1 y2.
proc stack_rows {cell rows channel_nets gap margin} {
    set half_width 0
    foreach row $rows {
        set half_width [expr {max($half_width, [lindex [row_extent [lindex $row 0] $gap] 0] / 2.0)}]
    }
    set x1 [expr {-$half_width - $margin}]
    set x2 [expr {$half_width + $margin}]

    # Vertical plan. Every device cell is made here, before the top cell is opened, because
    # making one loads it in place of the top cell.
    set first [lindex $rows 0 3]
    set y [channel $first 0 [dict get $channel_nets $first]]
    set rings {}
    set centres {}
    foreach row $rows {
        lassign $row items gate_side ring_net below above
        lassign [row_extent $items $gap] width low high
        lappend centres [expr {$y + $margin - $low}]
        lappend rings [list $y [expr {$y + $high - $low + 2 * $margin}]]
        set y [lindex $rings end 1]
        foreach channel $above {
            set y [channel $channel $y [dict get $channel_nets $channel]]
        }
    }

    fresh_cell $cell
    foreach row $rows ring $rings centre $centres {
        lassign $row items gate_side ring_net below above
        tap_ring $ring_net $x1 [lindex $ring 0] $x2 [lindex $ring 1]
        wire_pins [place_row $items 0 $centre $gap $gate_side $ring_net] [list $below [lindex $above 0]] \
            $ring_net $ring
    }
    return [list $x1 $x2 {*}$rings]
}

# Pins of a row to their channels, the ring net to the ring at ring_y {down up}
proc wire_pins {pins channels ring_net ring_y} {
    foreach pin $pins {
        lassign $pin net x y side kind
        set index [expr {$side eq "up"}]
        if {$net eq $ring_net} {
            draw m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [lindex $ring_y $index]
            continue
        }

        # upright pads on strips, so that strips 0.44 um apart can both take one at one height
        if {$kind eq "gate"} {via via1 $x $y} else {narrow_via1 $x $y 0.18}
        stub $net [lindex $channels $index] $x $y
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

# Rows packed from the left
set row_ring_margin 0.6
set row_device_gap 0.4

# Places {id cell} items left to right from x, centred on one line, inside a tap ring on net
# whose lower side is at y, and returns the y of the ring's upper side. A cell given as
# {cell h} is mirrored left to right and keeps its strips' order, and {cell flip slot} centres
# the device in a slot that wide, to line it up with the row above or below. A device with
# several gate pads joins them beside its diffusion, on the left or on the mirrored side, so it
# gets 0.6 um more room there.
proc ring_row {net x y items} {
    global mos_cells placed row_ring_margin row_device_gap ring_of spine_points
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
        if {$flip eq ""} {
            set dx [on_grid [expr {$left - $bx1}]]
            set sign 1
        } else {
            set dx [on_grid [expr {$left + $bx2}]]
            set sign -1
        }
        place_cell $id $cell $dx $dy $flip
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

    # spine joint at the middle of the left side
    set joint_y [on_grid [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]]
    via via1 $x1 $joint_y
    via via2 $x1 $joint_y
    append_to spine_points $net [list $x1 $joint_y]
    return [lindex $box 3]
}

# A pin to its net's track. pin is a strip's index or g; the via sits at the end of the strip
# or the edge of the pad that faces the channel.
proc wire {id pin net channel} {
    global placed tracks
    set up [expr {[dict get $tracks $channel $net] > [dict get $placed($id) middle]}]
    set pads [dict get $placed($id) pads]
    if {$pin ne "g"} {
        lassign [lindex [dict get $placed($id) strips] $pin] x y1 y2
        set y [expr {$up ? $y2 - 0.16 : $y1 + 0.16}]
    } elseif {[llength $pads] == 1} {
        lassign [lindex $pads 0] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {$up ? $y1 + 0.16 : $y2 - 0.16}]
    } else {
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
        set y [expr {$up ? $high - 0.16 : $low + 0.16}]
    }
    narrow_via1 $x $y
    stub $net $channel $x $y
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
    global tracks track_span spine_points
    set spine_x [dict create]
    foreach net $spine {
        set sx [expr {1.0 + 0.8 * [dict size $spine_x]}]
        dict set spine_x $net $sx
        dict for {channel nets} $tracks {
            if {[dict exists $nets $net]} {
                set ty [dict get $nets $net]
                via via2 $sx $ty
                append_to track_span "$channel $net" $sx
                append_to spine_points $net [list $sx $ty]
            }
        }
    }
    draw_tracks {} 0.3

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
            port_label $net m2 $sx [expr {$y2 - 0.2}] [expr {[lsearch $ports $net] + 1}] 0.28 0.4
        }
    }
}
