# Magic calls shared by the block layouts, sourced by each layout/BLOCK.tcl after the kit's magicrc

# Output folder, relative to the project root
proc build_folder {{folder build/layout}} {
    file mkdir $folder
    cd $folder
}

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

# Rows of devices
# Each row of kit devices stands in a tap ring, between channels of metal3 tracks. A pin reaches
# its net's track through a via1 and a metal2 stub, and a pin on the ring's net runs straight to
# the ring in metal1. A net's tracks in different channels are joined by metal4 risers, or by a
# metal2 spine at the left that also carries the port labels.
set tracks [dict create]
set track_span [dict create]
set stubs [dict create]
set spine_points [dict create]
set rings {}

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

# Row styles
# A block picks one with row_style before it places its rows. gap and margin are the space
# between devices and inside the ring, and strip_via the inset and half height of the via1 pad
# on a strip. With gate_via middle, a gate's via1 sits on the middle of its pad, or of the bar
# over several pads. With edge, a narrow via1 sits at the pad's edge that faces the channel.
# join says which devices get their gate pads joined by a metal1 line beside them (those with
# pads on both sides, or every one with several pads), how far the line sits from the device
# (negative on the left, on the other side when mirrored), its half width, and the room it takes.
# The middle style keeps a multi-finger gate's stub on the device's axis, which mirrored rows
# about a common axis need to stay symmetric.
set row_styles {
    middle {gap 0.34 margin 0.5 gate_via middle strip_via {0.19 0.18} join {sides 0.3 0.115 0.4}}
    edge {gap 0.4 margin 0.6 gate_via edge strip_via {0.16 0.16} join {pads -0.45 0.13 0.6}}
}

proc row_style {name} {
    global row_styles style
    set style [dict get $row_styles $name]
}
row_style edge

proc joined {cell} {
    global mos_cells style
    set info $mos_cells($cell)
    if {[lindex [dict get $style join] 0] eq "sides"} {
        return [expr {[dict exists $info gate_up] && [dict exists $info gate_down]}]
    }
    expr {[llength [dict get $info pads]] > 1}
}

# Width of a row's devices with the gaps between them, without the ring
proc row_span {items} {
    global mos_cells style
    set gap [dict get $style gap]
    set room [lindex [dict get $style join] 3]
    set span [expr {-$gap}]
    foreach item $items {
        lassign $item id cell
        if {$id eq "-"} {
            set span [expr {$span + $cell}]
            continue
        }
        lassign [dict get $mos_cells($cell) bounds] bx1 by1 bx2 by2
        set slot [expr {$bx2 - $bx1}]
        if {[dict exists [lrange $item 2 end] slot]} {set slot [dict get [lrange $item 2 end] slot]}
        set span [expr {$span + $gap + $slot + ([joined $cell] ? $room : 0)}]
    }
    return $span
}

# Sides x1 x2 of rings that centre these rows on x = 0, every ring as wide as the widest row
proc centred_rings {rows} {
    global style
    set half [expr {[tcl::mathfunc::max {*}[lmap row $rows {row_span $row}]] / 2.0 +
        [dict get $style margin]}]
    list [expr {-$half}] $half
}

# Places items {id cell ?option value ...?} left to right, centred on one line, inside a tap ring
# on net whose lower side is at y, and returns the y of the ring's upper side. The ring runs from
# x1 to x2 with the row centred in it, or from x1 to the row's end when x2 is empty. Option flip h
# mirrors the device left to right and keeps its strips' order, slot centres the device in that
# much width to line it up with the row above or below, and nets is read by wire_row. An item
# {- width} leaves a space.
proc place_row {net x1 x2 y items} {
    global mos_cells placed style rings
    set gap [dict get $style gap]
    set margin [dict get $style margin]
    lassign [dict get $style join] - offset - room

    set height 0
    foreach item $items {
        lassign $item id cell
        if {$id eq "-"} continue
        lassign [dict get $mos_cells($cell) bounds] bx1 by1 bx2 by2
        set height [expr {max($height, $by2 - $by1)}]
    }
    set middle [expr {$y + $margin + $height / 2.0}]
    if {$x2 eq ""} {
        set x [expr {$x1 + $margin}]
    } else {
        set x [on_grid [expr {($x1 + $x2 - [row_span $items]) / 2.0 - $gap}]]
    }

    # x runs along the row, one gap and any joining room ahead of each device
    set trail 0
    foreach item $items {
        lassign $item id cell
        if {$id eq "-"} {
            set x [expr {$x + $cell}]
            continue
        }
        set info $mos_cells($cell)
        lassign [dict get $info bounds] bx1 by1 bx2 by2
        set options [dict merge [list flip "" slot [expr {$bx2 - $bx1}]] [lrange $item 2 end]]
        set flip [dict get $options flip]
        set slot [dict get $options slot]
        set extra [expr {[joined $cell] ? $room : 0}]
        set right [expr {($offset > 0) != ($flip ne "")}]
        set x [expr {$x + $gap + $trail + ($right ? 0 : $extra)}]
        set trail [expr {$right ? $extra : 0}]
        set left [expr {$x + ($slot - ($bx2 - $bx1)) / 2.0}]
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
        set placed($id) [dict create cell $cell strips $strips pads $pads middle $middle \
            flip $flip bounds [list $u1 [expr {$by1 + $dy}] $u2 [expr {$by2 + $dy}]]]
        set x [expr {$x + $slot}]
    }

    if {$x2 eq ""} {set x2 [expr {$x + $trail + $margin}]}
    set box [list $x1 $y $x2 [expr {$y + 2 * $margin + $height}]]
    foreach item $items {
        set id [lindex $item 0]
        if {$id ne "-"} {set placed($id) [dict merge $placed($id) [list net $net ring $box]]}
    }
    tap_ring $net {*}$box
    lappend rings [list $net $box]
    return [lindex $box 3]
}

# Draws the metal1 that gathers a device's gate pads and returns the point for its via1 on the
# side that faces up (1) or down (0)
proc gate_pin {id up} {
    global placed style
    set info $placed($id)
    lassign [dict get $style join] - offset half
    set sides [dict create]
    foreach pad [dict get $info pads] {
        set side [expr {[lindex $pad 1] > [dict get $info middle]}]
        if {[dict exists $sides $side]} {
            set pad [bounds [list [dict get $sides $side] $pad]]
        }
        dict set sides $side $pad
    }

    set joined [joined [dict get $info cell]]
    set middle_via [expr {[dict get $style gate_via] eq "middle"}]
    if {$joined} {
        lassign [dict get $info bounds] bx1 by1 bx2 by2
        set right [expr {($offset > 0) != ([dict get $info flip] ne "")}]
        set x [expr {$right ? $bx2 + abs($offset) : $bx1 - abs($offset)}]
        set ys {}
        dict for {side bar} $sides {
            lassign $bar x1 y1 x2 y2
            draw m1 [expr {min($x1, $x - $half)}] $y1 [expr {max($x2, $x + $half)}] $y2
            lappend ys $y1 $y2
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        draw m1 [expr {$x - $half}] $low [expr {$x + $half}] $high
        if {!$middle_via} {return [list $x [expr {$up ? $high - 0.16 : $low + 0.16}]]}
    } elseif {$middle_via} {
        dict for {side bar} $sides {draw m1 {*}$bar}
    }

    lassign [dict get $sides $up] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    if {$middle_via} {return [list $x [expr {($y1 + $y2) / 2.0}]]}
    return [list $x [expr {$up ? $y1 + 0.16 : $y2 - 0.16}]]
}

# A pin to its net's track; pin is a strip's index or g
proc wire {id pin net channel} {
    global placed tracks style
    set up [expr {[dict get $tracks $channel $net] > [dict get $placed($id) middle]}]
    if {$pin eq "g"} {
        lassign [gate_pin $id $up] x y
        if {[dict get $style gate_via] eq "middle"} {via via1 $x $y} else {narrow_via1 $x $y}
    } else {
        lassign [dict get $style strip_via] inset half
        lassign [lindex [dict get $placed($id) strips] $pin] x y1 y2
        set y [expr {$up ? $y2 - $inset : $y1 + $inset}]
        narrow_via1 $x $y $half
    }
    stub $net $channel $x $y
}

# A strip or the gate straight to its row's ring in metal1, on side top or bottom
proc to_ring {id pin side} {
    global placed style
    set info $placed($id)
    set top [expr {$side eq "top"}]
    lassign [dict get $info ring] rx1 ry1 rx2 ry2
    set ring [expr {$top ? $ry2 : $ry1}]
    if {$pin eq "g"} {
        lassign [gate_pin $id $top] x
        lassign [lindex [dict get $info pads] 0] x1 y1 x2 y2
        set half [lindex [dict get $style join] 2]
    } else {
        foreach pad [dict get $info pads] {
            if {([lindex $pad 1] > [dict get $info middle]) == $top} {
                error "$id: strip $pin would cross the gate pads on its way to the ring"
            }
        }
        lassign [lindex [dict get $info strips] $pin] x y1 y2
        set half 0.115
    }
    draw m1 [expr {$x - $half}] [expr {$top ? $y1 : $y2}] [expr {$x + $half}] $ring
}

# Wires a placed row from the nets option of its items, which names each strip from left to
# right and then the gate. Strips go to one channel and gates to the other.
proc wire_row {items strip_channel gate_channel} {
    global placed tracks
    foreach item $items {
        set id [lindex $item 0]
        if {$id eq "-"} continue
        set nets [dict get [lrange $item 2 end] nets]
        set pins [lrange [lsearch -all $nets *] 0 end-1]
        lappend pins g
        foreach pin $pins net $nets {
            set channel [expr {$pin eq "g" ? $gate_channel : $strip_channel}]
            if {$net ne [dict get $placed($id) net]} {
                wire $id $pin $net $channel
                continue
            }
            set track_y [lindex [dict values [dict get $tracks $channel]] 0]
            to_ring $id $pin [expr {$track_y > [dict get $placed($id) middle] ? "top" : "bottom"}]
        }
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

# A port label at the left end of the net's track in channel
proc track_port {net channel index} {
    global tracks track_span
    set xs [dict get $track_span "$channel $net"]
    port_label $net m3 [tcl::mathfunc::min {*}$xs] [dict get $tracks $channel $net] $index
}

# Left edge of the rows beside a spine of these nets
proc spine_edge {spine} {
    expr {1.0 + 0.8 * [llength $spine] + 2.0}
}

# Tracks in metal3 and the spine in metal2, one line a net at x from 1 um in steps of 0.8 um.
# Every net on the spine joins it from each of its tracks and at the middle of the left side of
# each of its rings, and ports are labelled at the top of their lines in the order given.
proc draw_tracks_and_spine {spine ports} {
    global tracks track_span spine_points rings
    foreach ring $rings {
        lassign $ring net box
        lassign $box x1 y1 x2 y2
        set joint_y [on_grid [expr {($y1 + $y2) / 2.0}]]
        via via1 $x1 $joint_y
        via via2 $x1 $joint_y
        append_to spine_points $net [list $x1 $joint_y]
    }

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
