# gmc_core layout, drawn from the SKY130 device generators in Magic

# Sizes and output folder, relative to the project root
set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir common.tcl]
if {[info exists ::env(GMC_CORE_SIZES)]} {
    source $::env(GMC_CORE_SIZES)
} else {
    source [file join $layout_dir gmc_core_sizes.tcl]
}
if {[info exists ::env(GMC_CORE_OUT)]} {build_folder $::env(GMC_CORE_OUT)} else {build_folder}

# Placement and routing pitches (um)
set device_gap 0.34
set ring_margin 0.5
set track_pitch 1.0
set wide_pitch 2.0
set track_width 0.4
set stub_width 0.28
set riser_width 0.4
set riser_space 0.6
set wide_space 3.0
set channel_edge 0.8
set spine_pitch 0.8
set row_indent 3.0
set unit_gap 1.5
set cap_strap_width 1.0

set ports {vin vout vcm rep_p rep_n rep_out itail rep_tail vdd vss}
set supplies {vdd vss}

# A transconductor with flip 1 has its PMOS and NMOS rows below the input row, upside down.
# The replica's tail line is switched off once the code is frozen, so its tails and bias sink
# take their gate from rep_tail.
set otas {
    ota1 {kind unit inp vin   inn vout  out n1      vtail itail    flip 1}
    ota2 {kind unit inp n1    inn vcm   out vout    vtail itail    flip 0}
    rep  {kind unit inp rep_p inn rep_n out rep_out vtail rep_tail flip 0}
    ota3 {kind damp inp vcm   inn vout  out vout    vtail itail    flip 0}
}
set row_order {tail_1 tail_2 tail_3 n_ota1 p_ota1 input p_ota2 n_ota2 p_rep n_rep p_ota3 n_ota3}

# The mirror nodes get wide track and riser spacing, and the tracks nearest their row in this
# order: the replica first, because its risers are the longest of the unit transconductors,
# and dn ahead of dp, because the dn side's signal also passes the NMOS mirror. Filter and
# replica signals keep the wide spacing from each other as well.
set critical {}
foreach ota {rep ota1 ota2 ota3} {lappend critical $ota.dn $ota.dp $ota.mirror}
set signals [concat $critical {vin vout n1 vcm rep_p rep_n rep_out}]

# Rows
# pads lists the dummy slots that close each tier of a row on both sides.
set rows [dict create]
foreach row {tail_1 tail_2 tail_3} {
    dict set rows $row {type nfet ring vss flip 0 dummy tail pads {1}}
}
dict set rows input {type nfet ring vss flip 0 dummy input pads {0 1}}
dict for {ota info} $otas {
    set flip [dict get $info flip]
    dict set rows p_$ota [dict create type pfet ring vdd flip $flip dummy load pads {0 1 0}]
    dict set rows n_$ota [dict create type nfet ring vss flip $flip dummy mirror pads {0 1 0}]
}


# Device cells
# A part of w total width is drawn as nf fingers of w/nf, rounded to the 10 nm grid that the
# generator needs for a centred finger.
proc part_size {group kind} {
    global sizes
    set size [dict get $sizes $group]
    set w [dict get $size w]
    set nf [dict get $size nf]
    if {$kind eq "damp" && [dict exists $size damp_w]} {
        set w [dict get $size damp_w]
        set nf [dict get $size damp_nf]
    }
    set finger [format %.2f [expr {$w / $nf}]]
    return [dict create w $finger l [dict get $size l] nf $nf]
}

proc part_count {group kind} {
    global sizes
    set size [dict get $sizes $group]
    if {$kind eq "damp" && [dict exists $size damp_parts]} {return [dict get $size damp_parts]}
    return [dict get $size parts]
}

# Parts of a group in each tail row
proc row_split {group kind} {
    global sizes
    set size [dict get $sizes $group]
    set split [dict get $size rows]
    if {$kind eq "damp" && [dict exists $size damp_rows]} {set split [dict get $size damp_rows]}
    if {[tcl::mathop::+ {*}$split] != [part_count $group $kind] ||
            [lindex $split 0] != [lindex $split end]} {
        error "$group: rows $split must hold [part_count $group $kind] parts, equal at both ends"
    }
    return $split
}

proc device_cell {group kind gate_side} {
    global devices sizes mos_cells
    set size [dict get $sizes $group]
    set name gmc_${group}
    if {$kind eq "damp" && [dict exists $size damp_w]} {append name _damp}
    append name _$gate_side
    if {[info exists devices($name)]} {return $name}

    # contacts back to their mcon: strips {x y1 y2}, gates {x y x1 x2}
    set top [expr {$gate_side eq "top"}]
    mos_cell $name [dict get $size device] [dict merge [part_size $group $kind] \
        [dict create topc $top botc [expr {!$top}]]]
    set info $mos_cells($name)
    set strips [lmap strip [dict get $info strips] {
        lassign $strip x y1 y2
        list $x [expr {$y1 + 0.06}] [expr {$y2 - 0.06}]
    }]
    set gates [lmap pad [dict get $info pads] {
        lassign $pad x1 y1 x2 y2
        list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {$x1 + 0.06}] [expr {$x2 - 0.06}]
    }]
    set devices($name) [dict create bounds [dict get $info bounds] gate_side $gate_side \
        gates $gates strips $strips]
    return $name
}

proc capacitor_cell {name} {
    global capacitors capacitor_units devices
    set size [dict get $capacitors $name]
    set w [format %.2f [expr {[dict get $size w] / $capacitor_units}]]
    set cell gmc_${name}_unit
    fresh_cell $cell
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $w l [dict get $size l]]]
    save $cell
    set layers [read_rects $cell]
    set devices($cell) [dict create bounds [cell_bounds $layers] \
        plate [bounds [dict get $layers mimcapcontact]]]
    return $cell
}

proc cell_width {cell} {
    global devices
    lassign [dict get $devices($cell) bounds] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# Groups
# Each group is a set of equal parts with one set of nets. The roles in up reach the channel
# above the row and the others the one below; a flipped row swaps them. A role on the row's
# ring net goes straight to the ring in metal1 instead.
proc add_group {row name group kind count nets up tier} {
    global rows row_groups
    if {$count == 0} return
    if {[dict get $rows $row flip]} {
        set up [lmap role {d g s} {expr {$role in $up ? [continue] : $role}}]
    }
    set gate_side [expr {"g" in $up ? "top" : "bottom"}]
    lappend row_groups($row) [dict create name $name count $count nets $nets up $up \
        tier $tier cell [device_cell $group $kind $gate_side]]
}

# Input row: the unit transconductors in the inner tier, ota3 and the dummy pairs outside.
# Drains go towards the transconductor's own PMOS row, gates and sources the other way, so
# that no stub runs beside a drain stub.
dict for {ota info} $otas {
    set kind [dict get $info kind]
    set tier [expr {$kind eq "unit" ? 0 : 1}]
    set up [expr {[dict get $info flip] ? {g s} : {d}}]
    foreach side {p n} input {inp inn} node {dp dn} {
        add_group input $ota.in_$side input $kind [part_count input $kind] \
            [list d $ota.$node g [dict get $info $input] s $ota.tail] $up $tier
    }
}
foreach dummy {dummy1 dummy2} {
    add_group input $dummy dummy_input unit [expr {2 * [part_count dummy_input unit]}] \
        [list d vdd g rep_out s $dummy] {} 1
}

# Tail rows: every tail, both dummy tails and the tail diode, split over three rows
foreach row {tail_1 tail_2 tail_3} index {0 1 2} {
    dict for {ota info} $otas {
        set kind [dict get $info kind]
        add_group $row $ota.tail tail $kind [lindex [row_split tail $kind] $index] \
            [list d $ota.tail g [dict get $info vtail] s vss] {d} 0
    }
    foreach dummy {dummy1 dummy2} {
        add_group $row $dummy.tail dummy_tail unit [lindex [row_split dummy_tail unit] $index] \
            [list d $dummy g rep_tail s vss] {d} 0
    }
    add_group $row diode diode unit [lindex [row_split diode unit] $index] \
        {d itail g itail s vss} {} 0
}

# PMOS and NMOS rows of each transconductor, drawn for the PMOS row below the NMOS row. The
# cascodes sit in the middle, output and turn-around twins side by side, with the mirror
# around them and the bias devices outside. A cascode's short gate leaves its drain and
# source on the far side, or the metal2 stubs would come closer than 0.14 um.
dict for {ota info} $otas {
    set kind [dict get $info kind]
    set out [dict get $info out]
    set p p_$ota
    set n n_$ota

    add_group $p $ota.cas_p cascode_p $kind 1 [list d $out g $ota.pbias s $ota.casp] {d s} 0
    add_group $p $ota.cas_turn_p cascode_p $kind 1 \
        [list d $ota.mirror g $ota.pbias s $ota.turn_drain_p] {d s} 0
    add_group $p $ota.load_p load $kind [part_count load $kind] \
        [list d $ota.dp g $ota.dp s vdd] {} 1
    add_group $p $ota.load_n load $kind [part_count load $kind] \
        [list d $ota.dn g $ota.dn s vdd] {} 1
    add_group $p $ota.out_p copy $kind [part_count copy $kind] \
        [list d $ota.casp g $ota.dp s vdd] {d} 1
    add_group $p $ota.turn_p copy $kind [part_count copy $kind] \
        [list d $ota.turn_drain_p g $ota.dn s vdd] {d} 1
    add_group $p $ota.bias_p bias_p unit 1 [list d $ota.pbias g $ota.pbias s vdd] {d g} 2
    add_group $p $ota.bias_src bias_src unit 1 [list d $ota.nbias g $ota.pbias s vdd] {d g} 2

    add_group $n $ota.cas_n cascode_n $kind 1 [list d $out g $ota.nbias s $ota.casn] {g} 0
    add_group $n $ota.cas_turn_n cascode_n $kind 1 \
        [list d $ota.mirror g $ota.nbias s $ota.turn_drain_n] {g} 0
    add_group $n $ota.turn_n mirror $kind [part_count mirror $kind] \
        [list d $ota.turn_drain_n g $ota.mirror s vss] {} 1
    add_group $n $ota.out_n mirror $kind [part_count mirror $kind] \
        [list d $ota.casn g $ota.mirror s vss] {} 1
    add_group $n $ota.bias_sink bias_sink unit 1 \
        [list d $ota.pbias g [dict get $info vtail] s vss] {g} 2
    add_group $n $ota.bias_n bias_n unit 1 [list d $ota.nbias g $ota.nbias s vss] {d g} 2
}

# Common-centroid order
# Slots sit on a lattice of one pitch, counted from the row's centre. Even groups take mirror
# pairs of slots. Two odd groups share three slot distances a, b and a + b, one taking
# -(a + b), a, b and the other the mirror image, so their odd parts cancel too. That only
# holds with a slot at the centre, which gets a dummy if no group takes it. Single parts of
# the innermost tier (the cascodes) share that centre slot side by side, widened to an odd
# number of pitches. Single parts of an outer tier (the bias devices) go in pairs beyond the
# lattice, so only the pair is centred. Inner tiers get the smaller distances, and a free
# slot gets a dummy.
proc triple_sets {count limit used {start 1}} {
    if {$count == 0} {return [list {}]}
    set found {}
    for {set a $start} {$a <= $limit} {incr a} {
        if {[dict exists $used $a]} continue
        for {set b [expr {$a + 1}]} {$a + $b <= $limit} {incr b} {
            set c [expr {$a + $b}]
            if {[dict exists $used $b] || [dict exists $used $c]} continue
            set taken [dict merge $used [dict create $a 1 $b 1 $c 1]]
            foreach rest [triple_sets [expr {$count - 1}] $limit $taken [expr {$a + 1}]] {
                lappend found [linsert $rest 0 [list $a $b $c]]
            }
        }
    }
    return $found
}

# The tightest set of triples; among those, the one whose innermost tier gets the most equal
# spans, so that its groups see the same wiring.
proc best_triples {count inner used} {
    for {set limit 3} {1} {incr limit} {
        set sets [triple_sets $count $limit $used]
        if {[llength $sets]} break
    }
    set best ""
    foreach set $sets {
        set set [lsort -integer -index 2 $set]
        set spans [lmap triple $set {lindex $triple 2}]
        set key [list [expr {[lindex $spans $inner-1] - [lindex $spans 0]}] \
            [tcl::mathop::+ {*}$spans]]
        if {$best eq "" || [lindex $key 0] < [lindex $best_key 0] ||
                ([lindex $key 0] == [lindex $best_key 0] && [lindex $key 1] < [lindex $best_key 1])} {
            set best $set
            set best_key $key
        }
    }
    return $best
}

# Returns the slots {distance name}, negative on the left, and the distances of the outer
# pairs. block is the reach of the centre block in pitches, or -1 without one.
proc centroid_slots {tiers pads counts block} {
    set slots [dict create]
    set used [dict create]
    set outer {}
    set pairs [dict create]
    set total 0
    set odd_groups 0
    dict for {name count} $counts {
        dict set pairs $name [expr {$count / 2}]
        incr total $count
        if {$count > 1 && $count % 2} {incr odd_groups}
    }
    for {set m 1} {$m <= $block} {incr m} {dict set used $m 1}
    set centre [expr {$block < 0 && ($total % 2 || $odd_groups)}]
    set centre_free $centre

    # the centre, triple partners and split pairs, tier by tier
    set triple_pairs {}
    set split_pairs {}
    set index 0
    foreach tier $tiers {
        set singles {}
        set odd {}
        foreach name $tier {
            set count [dict get $counts $name]
            if {$count == 1} {lappend singles $name} elseif {$count % 2} {lappend odd $name}
        }
        foreach list {singles odd} {
            if {$centre_free && [llength [set $list]] % 2} {
                dict set slots 0 [lindex [set $list] end]
                set $list [lrange [set $list] 0 end-1]
                set centre_free 0
            }
            if {[llength [set $list]] % 2} {lappend $list ""}
        }
        foreach {first second} $singles {lappend split_pairs [list $index $first $second]}
        foreach {first second} $odd {
            lappend triple_pairs [list $index $first $second]
            if {$first ne ""} {dict incr pairs $first -1}
            if {$second ne ""} {dict incr pairs $second -1}
        }
        incr index
    }
    if {$centre && ![dict exists $slots 0]} {dict set slots 0 ""}

    set place {{m first second} {
        upvar slots slots used used
        dict set slots [expr {-$m}] $first
        dict set slots $m $second
        dict set used $m 1
    }}
    set lowest_free {{} {
        upvar used used
        for {set m 1} {[dict exists $used $m]} {incr m} {}
        return $m
    }}
    set beyond {{} {
        upvar used used
        return [expr {[dict size $used] ? [tcl::mathfunc::max {*}[dict keys $used]] + 1 : 1}]
    }}

    if {[llength $triple_pairs]} {
        set inner [llength [lsearch -all -index 0 $triple_pairs [lindex $triple_pairs 0 0]]]
        set triples [best_triples [llength $triple_pairs] $inner $used]
        foreach item $triple_pairs triple $triples {
            lassign $item tier first second
            lassign $triple a b c
            foreach offset [list [expr {-$c}] $a $b] {dict set slots $offset $first}
            foreach offset [list $c [expr {-$a}] [expr {-$b}]] {dict set slots $offset $second}
            foreach m $triple {dict set used $m 1}
        }
    }

    set index 0
    set reach 0
    foreach tier $tiers pad $pads {
        foreach item $split_pairs {
            lassign $item tier_of first second
            if {$tier_of != $index} continue
            set m [expr {$index ? [apply $beyond] : [apply $lowest_free]}]
            apply $place $m $first $second
            if {$index} {lappend outer $m}
        }
        set more 1
        while {$more} {
            set more 0
            foreach name $tier {
                if {[dict get $pairs $name] > 0} {
                    apply $place [apply $lowest_free] $name $name
                    dict incr pairs $name -1
                    set more 1
                }
            }
        }
        for {set count 0} {$count < $pad} {incr count} {
            apply $place [apply $beyond] "" ""
        }
        foreach m [dict keys $used] {
            if {$m ni $outer} {set reach [expr {max($reach, $m)}]}
        }
        incr index
    }

    for {set m [expr {max(1, $block + 1)}]} {$m <= $reach} {incr m} {
        if {![dict exists $used $m]} {apply $place $m "" ""}
    }
    return [dict create slots $slots outer $outer]
}

# Lay out a row around x = 0, its devices aligned on y = 0 (or on the band's top when the row
# is flipped). Returns the devices with their origins, the pins {net x y side}, the metal1
# links to the ring {x y side}, the drain-to-gate bridges and the ring.
proc plan_row {row} {
    global rows row_groups devices device_gap ring_margin part_index
    set info [dict get $rows $row]
    set ring_net [dict get $info ring]
    set flip [dict get $info flip]
    set dummy_cell [device_cell [dict get $info dummy] unit [expr {$flip ? "top" : "bottom"}]]

    set tiers {}
    set counts [dict create]
    set groups [dict create]
    set block {}
    foreach group $row_groups($row) {
        set name [dict get $group name]
        set tier [dict get $group tier]
        dict set groups $name $group
        if {$tier == 0 && [dict get $group count] == 1} {
            lappend block $name
            continue
        }
        while {[llength $tiers] <= $tier} {lappend tiers {}}
        lset tiers $tier [concat [lindex $tiers $tier] [list $name]]
        dict set counts $name [dict get $group count]
    }
    set pads [dict get $info pads]
    while {[llength $pads] < [llength $tiers]} {lappend pads 0}

    # lattice pitch from every part that sits on it; the outer tier's singles sit beyond
    set pitch [expr {[cell_width $dummy_cell] + $device_gap}]
    dict for {name group} $groups {
        if {[dict get $group count] > 1} {
            set pitch [expr {max($pitch, [cell_width [dict get $group cell]] + $device_gap)}]
        }
    }
    set block_width 0.0
    foreach name $block {
        set block_width [expr {$block_width + [cell_width [dict get $groups $name cell]] + $device_gap}]
    }
    set reach -1
    if {[llength $block]} {
        set reach [expr {max(0, int(ceil(($block_width / $pitch - 1) / 2.0 - 1e-9)))}]
    }

    set arrangement [centroid_slots $tiers $pads $counts $reach]
    set slots [dict get $arrangement slots]
    set outer [dict get $arrangement outer]
    set integer [expr {$reach >= 0 || [dict exists $slots 0]}]

    # centre block, lattice, then the outer pairs with their own widths
    set items {}
    set x [expr {-$block_width / 2.0}]
    foreach name $block {
        set width [expr {[cell_width [dict get $groups $name cell]] + $device_gap}]
        lappend items [list $name [dict get $groups $name cell] [expr {$x + $width / 2.0}]]
        set x [expr {$x + $width}]
    }
    set edge [expr {max($block_width / 2.0, ($reach + 0.5) * $pitch)}]
    dict for {offset name} $slots {
        set m [expr {abs($offset)}]
        if {$m in $outer} continue
        set cell [expr {$name eq "" ? $dummy_cell : [dict get $groups $name cell]}]
        set centre [expr {($integer ? $m : $m - 0.5) * $pitch * ($offset < 0 ? -1 : 1)}]
        lappend items [list $name $cell $centre]
        set edge [expr {max($edge, ($integer ? $m + 0.5 : $m) * $pitch)}]
    }
    foreach m [lsort -integer $outer] {
        set left [dict get $groups [dict get $slots -$m] cell]
        set right [dict get $groups [dict get $slots $m] cell]
        set width [expr {max([cell_width $left], [cell_width $right]) + $device_gap}]
        lappend items [list [dict get $slots -$m] $left [expr {-$edge - $width / 2.0}]]
        lappend items [list [dict get $slots $m] $right [expr {$edge + $width / 2.0}]]
        set edge [expr {$edge + $width}]
    }
    set items [lsort -real -index 2 $items]
    set order [lmap item $items {expr {[lindex $item 0] eq "" ? "-" : [lindex $item 0]}}]

    set height 0
    foreach item $items {
        lassign [dict get $devices([lindex $item 1]) bounds] bx1 by1 bx2 by2
        set height [expr {max($height, $by2 - $by1)}]
    }

    set placed {}
    set pins {}
    set links {}
    set bridges {}
    set boxes {}
    set count 0
    foreach item $items {
        lassign $item name cell centre
        if {$name eq ""} {
            set nets [list d $ring_net g $ring_net s $ring_net]
            set up {}
            set id ${row}_dummy_[incr count]
        } else {
            set group [dict get $groups $name]
            set nets [dict get $group nets]
            set up [dict get $group up]
            set id [string map {. _} $name]_[incr part_index($name)]
        }
        lassign [dict get $devices($cell) bounds] bx1 by1 bx2 by2
        set x0 [on_grid [expr {$centre - ($bx1 + $bx2) / 2.0}]]
        set y0 [on_grid [expr {$flip ? $height - $by2 : -$by1}]]
        lappend placed [list $id $cell $x0 $y0]
        lappend boxes [list [expr {$x0 + $bx1}] [expr {$y0 + $by1}] [expr {$x0 + $bx2}] [expr {$y0 + $by2}]]

        set gate_up [expr {[dict get $devices($cell) gate_side] eq "top"}]
        set gates [dict get $devices($cell) gates]
        set strips [dict get $devices($cell) strips]

        # A one-finger diode gets a metal1 bridge from its drain to its gate contact, so
        # that one stub serves both.
        set bridged [expr {[llength $strips] == 2 && [dict get $nets d] eq [dict get $nets g] &&
            [dict get $nets d] ne $ring_net && ("d" in $up) == $gate_up}]
        if {$bridged} {
            lassign [lindex $gates 0] gx gy gx1 gx2
            lassign [lindex $strips 1] sx sy1 sy2
            set x1 [expr {$x0 + min($gx2 - 0.1, $sx - 0.115)}]
            set x2 [expr {$x0 + max($gx1 + 0.1, $sx + 0.115)}]
            set y1 [expr {$y0 + $gy + ($gate_up ? 0.115 : -0.115)}]
            set y2 [expr {$y0 + ($gate_up ? $sy2 - 0.1 : $sy1 + 0.1)}]
            lappend bridges [list $x1 $y1 $x2 $y2]
        }

        foreach gate $gates {
            lassign $gate gx gy
            set net [dict get $nets g]
            set x [expr {$x0 + $gx}]
            set y [expr {$y0 + $gy}]
            if {$net eq $ring_net} {
                lappend links [list $x $y $gate_up]
            } else {
                lappend pins [list $net $x $y $gate_up]
            }
        }
        # sources on the even strips, so a two-finger part has its drain in the middle
        set index -1
        foreach strip $strips {
            lassign $strip sx sy1 sy2
            set role [expr {[incr index] % 2 ? "d" : "s"}]
            if {$bridged && $role eq "d"} continue
            set net [dict get $nets $role]
            set x [expr {$x0 + $sx}]
            if {$net eq $ring_net} {
                set side [expr {!$gate_up}]
                lappend links [list $x [expr {$y0 + ($side ? $sy2 : $sy1)}] $side]
            } else {
                set side [expr {$role in $up}]
                lappend pins [list $net $x [expr {$y0 + ($side ? $sy2 - 0.15 : $sy1 + 0.15)}] $side]
            }
        }
    }

    lassign [bounds $boxes] x1 y1 x2 y2
    set ring [list [expr {$x1 - $ring_margin}] [expr {$y1 - $ring_margin}] \
        [expr {$x2 + $ring_margin}] [expr {$y2 + $ring_margin}]]
    return [dict create devices $placed pins $pins links $links bridges $bridges ring $ring \
        order $order]
}

set listing [open gmc_core.rows w]
foreach row $row_order {
    set plan($row) [plan_row $row]
    puts $listing "$row: [dict get $plan($row) order]"
}
close $listing

# Channels
# Every row has a channel below and one above it, and a pin only ever reaches the channel on
# its own side, so stubs from the two rows around a gap never cross. A net found in more than
# one channel is joined by a metal4 riser. Ports also run out to the spine at the left, and
# the supplies reach it from every ring.
set nets_of [dict create]
foreach row $row_order {
    foreach pin [dict get $plan($row) pins] {
        lassign $pin net x y up
        set channel [expr {$up ? "$row.above" : "$row.below"}]
        set count [expr {[dict exists $nets_of $channel $net] ? [dict get $nets_of $channel $net] : 0}]
        dict set nets_of $channel $net [incr count]
    }
}
foreach net {n1 vout rep_out} {dict set nets_of caps $net 1}

proc interleave {nets} {
    global signals
    set loud {}
    set quiet {}
    foreach net $nets {
        if {$net in $signals} {lappend loud $net} else {lappend quiet $net}
    }
    set order {}
    while {[llength $loud] || [llength $quiet]} {
        set loud [lassign $loud net]
        if {$net ne ""} {lappend order $net}
        set quiet [lassign $quiet net]
        if {$net ne ""} {lappend order $net}
    }
    return $order
}

proc pitch_between {first second} {
    global critical signals track_pitch wide_pitch
    if {$first in $critical || $second in $critical ||
            ($first in $signals && $second in $signals)} {
        return $wide_pitch
    }
    return $track_pitch
}

# Tracks from the row outwards: the mirror nodes first, then the others by pin count, with
# signals and quiet nets alternating.
set tracks [dict create]
proc place_channel {channel y row_side} {
    global nets_of tracks channel_edge critical
    set order {}
    if {[dict exists $nets_of $channel]} {
        set nets [dict get $nets_of $channel]
        set inner [lmap net $critical {expr {[dict exists $nets $net] ? $net : [continue]}}]
        set outer [lmap net [dict keys $nets] {expr {$net in $critical ? [continue] : $net}}]
        set outer [lsort -command [list apply {{nets a b} {
            expr {[dict get $nets $b] - [dict get $nets $a]}
        }} $nets] [lsort $outer]]
        set order [concat $inner [interleave $outer]]
        if {$row_side eq "above"} {set order [lreverse $order]}
    }
    set y [expr {$y + $channel_edge}]
    set previous ""
    foreach net $order {
        if {$previous ne ""} {set y [expr {$y + [pitch_between $previous $net]}]}
        dict set tracks $channel $net [on_grid $y]
        set previous $net
    }
    return [expr {$y + $channel_edge}]
}

# Vertical plan, from the bottom
set y 0.0
foreach row $row_order {
    set y [place_channel $row.below $y above]
    lassign [dict get $plan($row) ring] rx1 ry1 rx2 ry2
    set row_y($row) [on_grid [expr {$y - $ry1 + 0.3}]]
    set y [expr {$row_y($row) + $ry2 + 0.3}]
    set y [place_channel $row.above $y below]
}
# The MIM units keep 1.34 um from unrelated metal3 (capm.11), so the caps channel stays clear.
set y [place_channel caps $y above]
set caps_bottom [expr {$y + 1.5}]

# Horizontal plan: the spine at the left, then every row centred on one axis
set spine_nets [interleave $ports]
set spine_x [dict create]
foreach net $spine_nets {
    dict set spine_x $net [expr {1.0 + [dict size $spine_x] * $spine_pitch}]
}
set row_x0 [expr {1.0 + [dict size $spine_x] * $spine_pitch + $row_indent}]

foreach name {c1 c2 c_rep} {set unit_cell($name) [capacitor_cell $name]}
set unit_pitch 0
set unit_height 0
foreach name {c1 c2 c_rep} {
    lassign [dict get $devices($unit_cell($name)) bounds] bx1 by1 bx2 by2
    set unit_pitch [expr {max($unit_pitch, $bx2 - $bx1 + $unit_gap)}]
    set unit_height [expr {max($unit_height, $by2 - $by1)}]
}
set cap_order [dict get [centroid_slots {c_rep {c2 c1}} {0 0} [dict create \
    c_rep $capacitor_units c2 $capacitor_units c1 $capacitor_units] -1] slots]
set cap_reach [tcl::mathfunc::max {*}[dict keys $cap_order]]
set cap_odd [dict exists $cap_order 0]
set half_width [expr {($cap_reach + ($cap_odd ? 0.5 : 0)) * $unit_pitch}]
foreach row $row_order {
    lassign [dict get $plan($row) ring] rx1 ry1 rx2 ry2
    set half_width [expr {max($half_width, -$rx1, $rx2)}]
}
set axis [on_grid [expr {$row_x0 + $half_width}]]

# Transistor rows
fresh_cell gmc_core
set pins {}
set ring_taps {}
foreach row $row_order {
    set ry $row_y($row)
    foreach item [dict get $plan($row) devices] {
        lassign $item id cell x0 y0
        box values 0 0 0 0
        getcell $cell child 0 0 parent [on_grid [expr {$axis + $x0}]]um [on_grid [expr {$ry + $y0}]]um
        identify $id
    }

    lassign [dict get $plan($row) ring] rx1 ry1 rx2 ry2
    set rx1 [expr {$rx1 + $axis}]
    set rx2 [expr {$rx2 + $axis}]
    set ry1 [expr {$ry1 + $ry}]
    set ry2 [expr {$ry2 + $ry}]
    tap_ring [dict get $rows $row ring] $rx1 $ry1 $rx2 $ry2
    lappend ring_taps [list [dict get $rows $row ring] $rx1 [expr {($ry1 + $ry2) / 2.0}]]

    # sources and dummies on the ring net, straight down or up in metal1
    foreach link [dict get $plan($row) links] {
        lassign $link x y up
        set x [expr {$x + $axis}]
        set y [expr {$y + $ry}]
        draw m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$up ? $ry2 : $ry1}]
    }

    foreach bridge [dict get $plan($row) bridges] {
        lassign $bridge x1 y1 x2 y2
        draw m1 [expr {$x1 + $axis}] [expr {$y1 + $ry}] [expr {$x2 + $axis}] [expr {$y2 + $ry}]
    }

    foreach pin [dict get $plan($row) pins] {
        lassign $pin net x y up
        lappend pins [list $net [expr {$x + $axis}] [expr {$y + $ry}] \
            [expr {$up ? "$row.above" : "$row.below"}] m2]
    }
}

# Capacitor row
# The units sit in one row above the caps channel with c_rep in the middle. Their bottom
# plates share one metal3 sheet on vss, and each top plate drops a metal4 strap to its net's
# track, on the side of the unit nearest the axis.
load gmc_core
set plate_net [dict create c1 n1 c2 vout c_rep rep_out]
set cap_y [on_grid [expr {$caps_bottom + $unit_height / 2.0}]]
set boxes {}
foreach offset [lsort -integer [dict keys $cap_order]] {
    set name [dict get $cap_order $offset]
    set cell $unit_cell($name)
    lassign [dict get $devices($cell) bounds] bx1 by1 bx2 by2
    set position [expr {$cap_odd ? $offset : $offset - ($offset > 0 ? 0.5 : -0.5)}]
    set origin [on_grid [expr {$axis + $position * $unit_pitch - ($bx1 + $bx2) / 2.0}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${origin}um ${cap_y}um
    identify ${name}_[incr units($name)]
    lappend boxes [list [expr {$origin + $bx1}] [expr {$cap_y + $by1}] \
        [expr {$origin + $bx2}] [expr {$cap_y + $by2}]]

    lassign [dict get $devices($cell) plate] px1 py1 px2 py2
    set px1 [expr {$origin + $px1 + 1.0}]
    set px2 [expr {$origin + $px2 - 1.0}]
    set strap_x [expr {$offset < 0 ? $px2 : ($offset > 0 ? $px1 : ($px1 + $px2) / 2.0)}]
    lappend pins [list [dict get $plate_net $name] $strap_x [expr {$cap_y + $py1 + 0.5}] caps m4]
}
lassign [bounds $boxes] sx1 sy1 sx2 sy2
set sheet_y [expr {($sy1 + $sy2) / 2.0}]
draw m3 $sx1 $sy1 $sx2 $sy2
draw m3 [expr {[dict get $spine_x vss] - 0.2}] [expr {$sheet_y - 1.0}] $sx1 [expr {$sheet_y + 1.0}]
set spine_span [dict create]
via via2 [dict get $spine_x vss] $sheet_y
append_to spine_span vss $sheet_y

# Rings to the spine, on metal3 at the middle of each ring's left side
foreach tap $ring_taps {
    lassign $tap net x y
    set sx [dict get $spine_x $net]
    via via1 $x $y
    via via2 $x $y
    draw m3 [expr {$sx - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $sx $y
    append_to spine_span $net $y
}

# Stubs from every pin to its track
set track_span [dict create]
set obstacles {}
foreach pin $pins {
    lassign $pin net x y channel layer
    set ty [dict get $tracks $channel $net]
    if {$layer eq "m2"} {
        via via1 $x $y
        set half [expr {$stub_width / 2.0}]
        draw m2 [expr {$x - $half}] $y [expr {$x + $half}] $ty
        via via2 $x $ty
    } else {
        set half [expr {$cap_strap_width / 2.0}]
        draw m4 [expr {$x - $half}] $y [expr {$x + $half}] $ty
        via via3 $x $ty
        lappend obstacles [list $net $x $ty $y $cap_strap_width]
    }
    append_to track_span "$channel $net" $x
}

# Risers
# A riser goes where its tracks need the least extension, then moves aside to keep clear of
# every riser and strap it runs beside.
set channels_of [dict create]
dict for {channel nets} $tracks {
    dict for {net ty} $nets {append_to channels_of $net $channel}
}

proc riser_cost {net x} {
    global channels_of track_span
    set cost 0.0
    foreach channel [dict get $channels_of $net] {
        set xs [dict get $track_span "$channel $net"]
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        set cost [expr {$cost + max(0.0, $lo - $x, $x - $hi)}]
    }
    return $cost
}

proc clear_of {net x y1 y2} {
    global obstacles riser_width riser_space wide_space signals
    foreach obstacle $obstacles {
        lassign $obstacle other ox oy1 oy2 width
        if {$oy2 < $y1 - 1.0 || $oy1 > $y2 + 1.0} continue
        set space [expr {$net in $signals && $other in $signals ? $wide_space : $riser_space}]
        if {abs($ox - $x) < ($width + $riser_width) / 2.0 + $space} {return 0}
    }
    return 1
}

set risers {}
foreach net [lsort [dict keys $channels_of]] {
    if {$net in $supplies || [llength [dict get $channels_of $net]] < 2} continue
    set ys [lmap channel [dict get $channels_of $net] {dict get $tracks $channel $net}]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set xs {}
    foreach channel [dict get $channels_of $net] {
        lappend xs {*}[dict get $track_span "$channel $net"]
    }
    set xs [lsort -real $xs]
    set median [lindex $xs [expr {[llength $xs] / 2}]]
    set start $median
    set best_cost [riser_cost $net $median]
    foreach x $xs {
        set cost [riser_cost $net $x]
        if {$cost < $best_cost - 1e-6 ||
                (abs($cost - $best_cost) < 1e-6 && abs($x - $median) < abs($start - $median))} {
            set start $x
            set best_cost $cost
        }
    }
    for {set step 0} {1} {incr step} {
        set x [on_grid [expr {$start + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]]
        if {$x > $row_x0 && [clear_of $net $x $y1 $y2]} break
    }
    lappend obstacles [list $net $x $y1 $y2 $riser_width]
    lappend risers [list $net $x $y1 $y2]
    foreach channel [dict get $channels_of $net] {append_to track_span "$channel $net" $x}
}

# Ports other than the supplies reach the spine from one track each. A port with a choice
# takes the channel with the fewest other ports already running out, then its leftmost track,
# so that no two signals run side by side to the spine.
set port_channels [dict create]
foreach net [lsort -command {apply {{a b} {
    global channels_of
    expr {[llength [dict get $channels_of $a]] - [llength [dict get $channels_of $b]]}
}}} [lmap net $ports {expr {$net in $supplies ? [continue] : $net}}]] {
    set best ""
    foreach channel [dict get $channels_of $net] {
        set lo [tcl::mathfunc::min {*}[dict get $track_span "$channel $net"]]
        set crowd [expr {[dict exists $port_channels $channel] ? [dict get $port_channels $channel] : 0}]
        if {$best eq "" || $crowd < $best_crowd || ($crowd == $best_crowd && $lo < $best_lo)} {
            set best $channel
            set best_lo $lo
            set best_crowd $crowd
        }
    }
    dict set port_channels $best [expr {$best_crowd + 1}]
    set ty [dict get $tracks $best $net]
    set sx [dict get $spine_x $net]
    via via2 $sx $ty
    append_to track_span "$best $net" $sx
    append_to spine_span $net $ty
}
foreach channel [dict keys $tracks] {
    dict for {net ty} [dict get $tracks $channel] {
        if {$net ni $supplies} continue
        set sx [dict get $spine_x $net]
        via via2 $sx $ty
        append_to track_span "$channel $net" $sx
        append_to spine_span $net $ty
    }
}

# Tracks on metal3, risers on metal4
dict for {channel nets} $tracks {
    dict for {net ty} $nets {
        set xs [dict get $track_span "$channel $net"]
        set half [expr {$track_width / 2.0}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $x1 + 0.7)}]
        draw m3 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
    }
}
foreach riser $risers {
    lassign $riser net x y1 y2
    set half [expr {$riser_width / 2.0}]
    draw m4 [expr {$x - $half}] [expr {$y1 - 0.2}] [expr {$x + $half}] [expr {$y2 + 0.2}]
    foreach channel [dict get $channels_of $net] {
        via via3 $x [dict get $tracks $channel $net]
    }
}

# Spine, with the ports labelled at the top of their wires
set half [expr {$stub_width / 2.0}]
foreach net $spine_nets {
    if {![dict exists $spine_span $net]} continue
    set sx [dict get $spine_x $net]
    set y1 [expr {[tcl::mathfunc::min {*}[dict get $spine_span $net]] - 0.2}]
    set y2 [expr {max([tcl::mathfunc::max {*}[dict get $spine_span $net]] + 0.2, $y1 + 1.0)}]
    draw m2 [expr {$sx - $half}] $y1 [expr {$sx + $half}] $y2
    set_box [expr {$sx - $half}] [expr {$y2 - 0.4}] [expr {$sx + $half}] $y2
    label $net c m2
    port make [expr {[lsearch $ports $net] + 1}]
}

# Save, write GDS, check DRC and extract for LVS
write_layout gmc_core
quit -noprompt
