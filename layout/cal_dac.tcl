# cal_dac layout, drawn from the SKY130 device generators in Magic

source [file join [file dirname [file normalize [info script]]] common.tcl]
build_folder

set ports {vbp code5 code4 code3 code2 code1 code0 half done itail rep_tail vdd vss}

# Pitches (um)
set device_gap 0.5
set column_gap 1.0
set unit_pitch 7.2
set track_pitch 0.8
set riser_pitch 1.0
set supply_x {vss 0.6 vdd 1.6}
set left_edge 3.0

# Devices
# Sizes are the schematic's. Every device is one finger except rep_tail_p, whose w 8 is drawn
# as four fingers of 2. The steering switches stay at one finger, because below L 0.26 the
# generator puts every other gate contact at the bottom.
set items {}
proc add {band column id type size nets} {
    global items
    lappend items [dict create band $band column $column id $id type $type size $size nets $nets]
}

# Code drivers and steering switches, one column a bit, the PMOS in one row with the switches
set switch_w {5 6 4 3 3 1.26 2 0.42 1 0.42 0 0.42 h 0.42}
foreach {bit pin} {5 code5 4 code4 3 code3 2 code2 1 code1 0 code0 h half} {
    set cell [expr {$bit eq "h" ? "cell_half" : "cell$bit"}]
    add n_row $bit inv${bit}_n nfet_01v8 {w 0.42 l 0.15} [list d tail_b$bit g $pin s vss]
    add n_row $bit nand${bit}_n1 nfet_01v8 {w 0.84 l 0.15} \
        [list d dump_b$bit g tail_b$bit s nand_mid$bit]
    add n_row $bit nand${bit}_n2 nfet_01v8 {w 0.84 l 0.15} [list d nand_mid$bit g done_b s vss]
    add p_row $bit inv${bit}_p pfet_01v8 {w 0.84 l 0.15} [list d tail_b$bit g $pin s vdd]
    add p_row $bit nand${bit}_p1 pfet_01v8 {w 0.84 l 0.15} [list d dump_b$bit g tail_b$bit s vdd]
    add p_row $bit nand${bit}_p2 pfet_01v8 {w 0.84 l 0.15} [list d dump_b$bit g done_b s vdd]
    set size [list w [dict get $switch_w $bit] l 0.25]
    add p_row $bit tail$bit pfet_01v8 $size [list d itail g tail_b$bit s $cell]
    add p_row $bit dump$bit pfet_01v8 $size [list d vss g dump_b$bit s $cell]
}
add p_row base tail_base pfet_01v8 {w 3 l 0.25} {d itail g vss s cell_base}

# Done inverter and replica tail line
add n_row done done_n nfet_01v8 {w 0.42 l 0.15} {d done_b g done s vss}
add p_row done done_p pfet_01v8 {w 0.84 l 0.15} {d done_b g done s vdd}
add n_row rep rep_tail_n nfet_01v8_lvt {w 4 l 0.15} {d rep_tail g done_b s itail}
add n_row rep rep_tail_off nfet_01v8 {w 0.42 l 0.15} {d rep_tail g done s vss}
add p_row rep rep_tail_p pfet_01v8_lvt {w 2 l 0.35 nf 4} {d rep_tail g done s itail}

# Unit array
# The 81 units fill a 9 x 9 array inside a ring of dummies. Bit 0 takes the centre and every
# other group takes pairs of places mirrored through it, so each group's centroid is the
# centre. The pairs go out from the centre and each is given to the group furthest behind its
# share, so that every group spreads over all radii. The half cell's two units sit on one pair.
set groups {half 1 bit1 1 bit2 2 bit3 4 bit4 8 base 8 bit5 16}
set pairs {}
for {set j 0} {$j <= 4} {incr j} {
    for {set i -4} {$i <= 4} {incr i} {
        if {$j > 0 || $i > 0} {
            lappend pairs [list $i $j [expr {$i * $i + $j * $j}] [expr {atan2($j, $i)}]]
        }
    }
}
set pairs [lsort -integer -index 2 [lsort -real -index 3 $pairs]]
set place [dict create {0 0} bit0]
foreach {group count} $groups {dict set given $group 0}
set handed 0
foreach pair $pairs {
    incr handed
    set best ""
    foreach {group count} $groups {
        set behind [expr {$count * $handed / 40.0 - [dict get $given $group]}]
        if {[dict get $given $group] < $count && ($best eq "" || $behind > $best_behind + 1e-9)} {
            set best $group
            set best_behind $behind
        }
    }
    dict incr given $best
    lassign $pair i j
    dict set place [list $i $j] $best
    dict set place [list [expr {-$i}] [expr {-$j}]] $best
}

set unit_nets {
    bit5 {d cell5 g vbp s vdd} bit4 {d cell4 g vbp s vdd} bit3 {d cell3 g vbp s vdd}
    bit2 {d cell2 g vbp s vdd} bit1 {d cell1 g vbp s vdd} bit0 {d cell0 g vbp s vdd}
    base {d cell_base g vbp s vdd}
}
set unit_names {bit5 b5 bit4 b4 bit3 b3 bit2 b2 bit1 b1 bit0 b0 base base}
for {set row 0} {$row <= 10} {incr row} {
    for {set column 0} {$column <= 10} {incr column} {
        set spot [list [expr {$column - 5}] [expr {$row - 5}]]
        if {![dict exists $place $spot]} {
            add array_$row $column dummy_[incr dummies] pfet_01v8 {w 1.5 l 6} {d vdd g vdd s vdd}
            continue
        }
        set group [dict get $place $spot]
        if {$group eq "half"} {
            if {[incr halves] == 1} {
                set id half_top
                set nets {d half_mid g vbp s vdd}
            } else {
                set id half_bot
                set nets {d cell_half g vbp s half_mid}
            }
        } else {
            set id [format %s_%02d [dict get $unit_names $group] [incr unit_count($group)]]
            set nets [dict get $unit_nets $group]
        }
        add array_$row $column $id pfet_01v8 {w 1.5 l 6} $nets
    }
}

set bands {n_row p_row}
for {set row 0} {$row <= 10} {incr row} {lappend bands array_$row}

# Device cells
# One cell for each size, gate contacts on top. An mcon within the channel's height sits on a
# source or drain strip, any other on a gate.
proc device_cell {type size} {
    global cells
    set name [string map {. p} dac_${type}_[join [dict values $size] _]]
    if {[info exists cells($name)]} {return $name}
    set layers [generator_cell $name $type [dict merge {nf 1} $size {guard 0 topc 1 botc 0}]]
    set channel {}
    foreach layer {nmos pmos nmoslvt pmoslvt} {
        if {[dict exists $layers $layer]} {lappend channel {*}[dict get $layers $layer]}
    }
    lassign [bounds $channel] - cy1 - cy2
    set strips {}
    set gates {}
    foreach rect [dict get $layers viali] {
        lassign $rect x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        if {$y > $cy1 && $y < $cy2} {lappend strips $rect} else {lappend gates $rect}
    }
    set body {}
    dict for {layer rects} $layers {
        if {$layer ni {checkpaint properties nwell}} {lappend body {*}$rects}
    }
    set cells($name) [dict create box [bounds $body] strips [lsort -real -index 0 $strips] \
        gates $gates]
    return $name
}

proc box_of {item} {
    global cells
    return [dict get $cells([dict get $item cell]) box]
}

set index 0
foreach item $items {
    dict set item cell [device_cell [dict get $item type] [dict get $item size]]
    lset items $index $item
    incr index
}

# Placement
# Each bit's NMOS drivers sit under its PMOS drivers and switches. x0 is a cell's origin.
set column_x [dict create]
set x $left_edge
foreach column {5 4 3 2 1 0 h base done rep} {
    set width 0
    foreach band {n_row p_row} {
        set span 0
        foreach item $items {
            if {[dict get $item band] ne $band || [dict get $item column] ne $column} continue
            lassign [box_of $item] bx1 - bx2
            set span [expr {$span + $bx2 - $bx1 + $device_gap}]
        }
        set width [expr {max($width, $span)}]
        dict set column_x $band $column $x
    }
    set x [expr {$x + $width + $column_gap}]
}
set index 0
foreach item $items {
    lassign [box_of $item] bx1 - bx2
    set band [dict get $item band]
    set column [dict get $item column]
    if {[string match array_* $band]} {
        set centre [expr {$left_edge + ($column + 0.5) * $unit_pitch}]
        dict set item x0 [on_grid [expr {$centre - ($bx1 + $bx2) / 2.0}]]
    } else {
        set left [dict get $column_x $band $column]
        dict set item x0 [on_grid [expr {$left - $bx1}]]
        dict set column_x $band $column [expr {$left + $bx2 - $bx1 + $device_gap}]
    }
    lset items $index $item
    incr index
}

# Pins
# Sources and drains reach the tracks below their row, gates those above it. A source or drain
# on the band's own supply drops straight to the tap strip in metal1 instead, and a dummy's
# gate is bridged to its source.
proc supply_of {band} {
    expr {$band eq "n_row" ? "vss" : "vdd"}
}

set pins {}
set links {}
set bridges {}
foreach item $items {
    set band [dict get $item band]
    set supply [supply_of $band]
    set x0 [dict get $item x0]
    set y0 [expr {-[lindex [box_of $item] 1]}]
    set nets [dict get $item nets]
    set strips [dict get $cells([dict get $item cell]) strips]
    set role d
    foreach strip $strips {
        lassign $strip sx1 sy1 sx2 sy2
        set role [expr {$role eq "d" ? "s" : "d"}]
        set net [dict get $nets $role]
        set x [expr {$x0 + ($sx1 + $sx2) / 2.0}]
        if {$net eq $supply} {
            lappend links [list $band [expr {$x0 + $sx1 - 0.03}] [expr {$x0 + $sx2 + 0.03}] \
                [expr {$y0 + $sy1 - 0.06}]]
        } else {
            lappend pins [list $band lower $net $x [expr {$y0 + $sy1 + 0.13}] strip]
        }
    }
    foreach gate [dict get $cells([dict get $item cell]) gates] {
        lassign $gate gx1 gy1 gx2 gy2
        set net [dict get $nets g]
        if {$net eq $supply} {
            lassign [lindex $strips 0] sx1 sy1 sx2 sy2
            lappend bridges [list $band [expr {$x0 + $sx1 - 0.03}] [expr {$y0 + $sy2 - 0.1}] \
                [expr {$x0 + $gx1 + 0.1}] [expr {$y0 + $gy1 + 0.1}]]
        } else {
            lappend pins [list $band upper $net [expr {$x0 + ($gx1 + $gx2) / 2.0}] \
                [expr {$y0 + ($gy1 + $gy2) / 2.0}] gate]
        }
    }
}

# Risers
# A net in more than one channel, and every port, gets a metal4 riser. It starts at the median
# of its pins and moves aside until it is clear of every riser that shares its height.
proc channel_index {band side} {
    global bands
    expr {2 * [lsearch $bands $band] + ($side eq "upper")}
}

set pin_x [dict create]
set spans [dict create]
foreach pin $pins {
    lassign $pin band side net x
    append_to pin_x $net $x
    set index [channel_index $band $side]
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] lo hi
        dict set spans $net [list [expr {min($lo, $index)}] [expr {max($hi, $index)}]]
    } else {
        dict set spans $net [list $index $index]
    }
}

set riser_x [dict create]
set top_index [expr {2 * [llength $bands]}]
foreach net {vss vdd} {
    dict set riser_x $net [dict get $supply_x $net]
    dict set spans $net [list 0 $top_index]
}
set candidates [dict keys $spans]
set candidates [lsort -command {apply {{a b} {
    global spans
    lassign [dict get $spans $a] a1 a2
    lassign [dict get $spans $b] b1 b2
    expr {($b2 - $b1) - ($a2 - $a1)}
}}} [lsort $candidates]]
foreach net $candidates {
    if {[dict exists $riser_x $net]} continue
    lassign [dict get $spans $net] lo hi
    if {$lo == $hi && $net ni $ports} continue
    set xs [lsort -real [dict get $pin_x $net]]
    set start [lindex $xs [expr {[llength $xs] / 2}]]
    for {set step 0} {1} {incr step} {
        set x [on_grid [expr {$start + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]]
        if {$x < $left_edge} continue
        set clear 1
        dict for {other ox} $riser_x {
            lassign [dict get $spans $other] olo ohi
            if {$olo <= $hi + 1 && $ohi >= $lo - 1 && abs($ox - $x) < $riser_pitch} {
                set clear 0
                break
            }
        }
        if {$clear} break
    }
    dict set riser_x $net $x
}

# Tracks
# Each channel packs its nets onto tracks from the left, so nets that do not overlap share one.
set slot_of [dict create]
set slot_count [dict create]
foreach band $bands {
    foreach side {lower upper} {
        set spans_here {}
        set here [dict create]
        foreach pin $pins {
            lassign $pin pin_band pin_side net x
            if {$pin_band ne $band || $pin_side ne $side} continue
            append_to here $net $x
        }
        dict for {net xs} $here {
            if {[dict exists $riser_x $net]} {lappend xs [dict get $riser_x $net]}
            lappend spans_here [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        set ends {}
        foreach span [lsort -real -index 1 $spans_here] {
            lassign $span net x1 x2
            set slot 0
            while {$slot < [llength $ends] && [lindex $ends $slot] > $x1 - 1.0} {incr slot}
            if {$slot == [llength $ends]} {lappend ends $x2} else {lset ends $slot $x2}
            dict set slot_of "$band $side $net" [list $slot $x1 $x2]
        }
        dict set slot_count $band $side [llength $ends]
    }
}

# Bands from the bottom: tap strip, lower tracks, devices on one line, upper tracks
set y 0.0
set right_edge 0.0
foreach item $items {
    lassign [box_of $item] bx1 - bx2
    set right_edge [expr {max($right_edge, [dict get $item x0] + $bx2 + 0.5)}]
}
foreach band $bands {
    set height 0
    foreach item $items {
        if {[dict get $item band] ne $band} continue
        lassign [box_of $item] - by1 - by2
        set height [expr {max($height, $by2 - $by1)}]
    }
    set lower [dict get $slot_count $band lower]
    set upper [dict get $slot_count $band upper]
    set band_y($band) $y
    set tap_y($band) [expr {$y + 0.55}]
    set lower_y($band) [expr {$y + 1.3}]
    set device_y($band) [expr {$y + 1.3 + ($lower ? ($lower - 1) * $track_pitch + 0.6 : 0)}]
    set upper_y($band) [expr {$device_y($band) + $height + 0.5}]
    set y [expr {$upper_y($band) + ($upper ? ($upper - 1) * $track_pitch + 0.6 : 0)}]
}
set top_y $y

proc track_y {band side net} {
    global slot_of lower_y upper_y track_pitch
    set slot [lindex [dict get $slot_of "$band $side $net"] 0]
    on_grid [expr {($side eq "lower" ? $lower_y($band) : $upper_y($band)) + $slot * $track_pitch}]
}

# Drawing
fresh_cell cal_dac
foreach item $items {
    lassign [box_of $item] - by1
    set band [dict get $item band]
    box values 0 0 0 0
    getcell [dict get $item cell] child 0 0 parent [dict get $item x0]um \
        [on_grid [expr {$device_y($band) - $by1}]]um
    identify [dict get $item id]
}

# Tap strips, and the well over every PMOS band
set riser_ys [dict create]
foreach band $bands {
    set supply [supply_of $band]
    set x1 [expr {[dict get $supply_x $supply] - 0.2}]
    set ty $tap_y($band)
    if {$supply eq "vdd"} {
        draw nsd $x1 [expr {$ty - 0.25}] $right_edge [expr {$ty + 0.25}]
        draw nsc [expr {$x1 + 0.1}] [expr {$ty - 0.085}] [expr {$right_edge - 0.1}] [expr {$ty + 0.085}]
        set next [lindex $bands [expr {[lsearch $bands $band] + 1}]]
        set y2 [expr {$next eq "" ? $top_y + 0.3 : $band_y($next)}]
        draw nwell [expr {$x1 - 0.4}] [expr {$band_y($band) - 0.3}] [expr {$right_edge + 0.4}] $y2
    } else {
        draw psd $x1 [expr {$ty - 0.25}] $right_edge [expr {$ty + 0.25}]
        draw psc [expr {$x1 + 0.1}] [expr {$ty - 0.085}] [expr {$right_edge - 0.1}] [expr {$ty + 0.085}]
    }
    draw li [expr {$x1 + 0.05}] [expr {$ty - 0.2}] [expr {$right_edge - 0.05}] [expr {$ty + 0.2}]
    draw mcon [expr {$x1 + 0.1}] [expr {$ty - 0.085}] [expr {$right_edge - 0.1}] [expr {$ty + 0.085}]
    draw m1 $x1 [expr {$ty - 0.2}] $right_edge [expr {$ty + 0.2}]
    set sx [dict get $supply_x $supply]
    via via1 $sx $ty
    via via2 $sx $ty
    via via3 $sx $ty
    draw m3 [expr {$sx - 0.35}] [expr {$ty - 0.2}] [expr {$sx + 0.35}] [expr {$ty + 0.2}]
    append_to riser_ys $supply $ty
}

# Substrate ring around the block, strapped in metal1 and tied to the NMOS row's tap strip
set rx1 [expr {[dict get $supply_x vss] - 1.2}]
set ry1 -0.7
set rx2 [expr {$right_edge + 1.2}]
set ry2 [expr {$top_y + 1.2}]
set_box $rx1 $ry1 $rx2 $ry2
sky130::subconn_guard_draw
foreach {x1 y1 x2 y2} [list $rx1 $ry1 $rx2 $ry1  $rx1 $ry2 $rx2 $ry2  $rx1 $ry1 $rx1 $ry2 \
        $rx2 $ry1 $rx2 $ry2] {
    draw m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
    if {$y1 == $y2} {
        draw mcon [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y2 + 0.085}]
    } else {
        draw mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x2 + 0.085}] [expr {$y2 - 0.4}]
    }
}
draw m1 $rx1 [expr {$tap_y(n_row) - 0.2}] [expr {$rx1 + 1.2}] [expr {$tap_y(n_row) + 0.2}]

foreach link $links {
    lassign $link band x1 x2 y
    draw m1 $x1 [expr {$tap_y($band) + 0.1}] $x2 [expr {$device_y($band) + $y + 0.01}]
}
foreach bridge $bridges {
    lassign $bridge band x1 y1 x2 y2
    draw m1 $x1 [expr {$device_y($band) + $y1}] $x2 [expr {$device_y($band) + $y2}]
}

# Stubs: via1 on the pin, metal2 to the track, via2 onto it. A strip's via1 keeps its metal1
# within the strip's width, or it would come too close to the next source link.
foreach pin $pins {
    lassign $pin band side net x y kind
    set y [expr {$device_y($band) + $y}]
    set ty [track_y $band $side $net]
    if {$kind eq "strip"} {
        set_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        paint via1
        box grow n 0.05um
        box grow s 0.05um
        paint m1
        paint m2
    } else {
        via via1 $x $y
    }
    draw m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
    via via2 $x $ty
}

# Tracks on metal3, risers on metal4 with a via3 on each of their tracks
dict for {key slot} $slot_of {
    lassign $key band side net
    lassign $slot - x1 x2
    set ty [track_y $band $side $net]
    draw m3 [expr {$x1 - 0.3}] [expr {$ty - 0.2}] [expr {$x2 + 0.3}] [expr {$ty + 0.2}]
    if {[dict exists $riser_x $net]} {
        via via3 [dict get $riser_x $net] $ty
        append_to riser_ys $net $ty
    }
}
dict for {net x} $riser_x {
    set ys [dict get $riser_ys $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.3, $y1 + 1.0)}]
    draw m4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    if {$net in $ports} {
        set_box [expr {$x - 0.2}] [expr {$y2 - 0.4}] [expr {$x + 0.2}] $y2
        label $net c m4
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

write_layout cal_dac
quit -noprompt
