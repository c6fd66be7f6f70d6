# bias_mirror layout, drawn from the SKY130 device generators in Magic

source [file join [file dirname [file normalize [info script]]] common.tcl]
build_folder

# Device cells, at the sizes of the schematic
# The reference and its copies share one cell, and so do the 23 units of the PMOS diode, which
# are the tail DAC's unit (W 1.5, L 6). The dummies reuse both cells.
mos_cell bias_mirror_switch nfet_01v8 {w 0.42 l 0.15 nf 1 topc 1 botc 0}
mos_cell bias_mirror_switch_lvt nfet_01v8_lvt {w 0.42 l 0.15 nf 1 topc 1 botc 0}
mos_cell bias_mirror_ref nfet_01v8 {w 4 l 4 nf 1 topc 1 botc 0}
mos_cell bias_mirror_en_p pfet_01v8 {w 0.84 l 0.15 nf 1 topc 1 botc 0}
mos_cell bias_mirror_pull_up pfet_01v8 {w 0.42 l 0.15 nf 1 topc 1 botc 0}
mos_cell bias_mirror_unit pfet_01v8 {w 1.5 l 6 nf 1 topc 0 botc 1}

set ports {iref en vbp vdd vss}
set spine {vss iref en_b ref_gate en vbp vdd}
set left [spine_edge $spine]

# NMOS row
# The reference sits between the copies, two on its left and one on its right, with a dummy at
# each end. The switches and the enable inverter's NMOS share the row's ring at the left.
fresh_cell bias_mirror
set y [channel below 0 {en_b ref_gate iref}]
set items {{en_n bias_mirror_switch} {ref_close bias_mirror_switch_lvt}
    {ref_open bias_mirror_switch} {ref_shunt bias_mirror_switch}}
foreach id {dummy_n1 copy_1 copy_2 ref copy_3 dummy_n2} {lappend items [list $id bias_mirror_ref]}
set y [place_row vss $left "" $y $items]

# PMOS row: the diode's 23 units between two dummies, the pull-up and inverter at the left
# PMOS stubs reach down only to en_b and vbp, so those two tracks lie highest in the channel
# below, above every track that an NMOS stub climbs to.
set y [channel between $y {en ref_gate en_b vbp}]
set items {{en_p bias_mirror_en_p} {pull_up bias_mirror_pull_up} {dummy_p1 bias_mirror_unit}}
for {set unit 1} {$unit <= 23} {incr unit} {lappend items [list diode_$unit bias_mirror_unit]}
lappend items {dummy_p2 bias_mirror_unit}
set y [place_row vdd $left "" $y $items]
channel above $y {en}

# Enable inverter and switches
to_ring en_n 0 bottom
wire en_n 1 en_b below
wire en_n g en between
wire ref_close 0 ref_gate below
wire ref_close 1 iref below
wire ref_close g en between
foreach id {ref_open ref_shunt} net {ref_gate iref} {
    to_ring $id 0 bottom
    wire $id 1 $net below
    wire $id g en_b between
}
to_ring en_p 0 bottom
wire en_p 1 en_b between
wire en_p g en above
to_ring pull_up 0 bottom
wire pull_up 1 vbp between
wire pull_up g en above

# Reference, copies and dummies
foreach id {copy_1 copy_2 ref copy_3} {
    to_ring $id 0 bottom
    wire $id g ref_gate between
}
foreach id {copy_1 copy_2 copy_3} {wire $id 1 vbp between}
wire ref 1 iref below
foreach id {dummy_n1 dummy_n2} {
    to_ring $id 0 bottom
    to_ring $id 1 bottom
    to_ring $id g top
}

# PMOS diode: each unit's drain joins its gate pad at the lower right corner
for {set unit 1} {$unit <= 23} {incr unit} {
    set id diode_$unit
    to_ring $id 0 top
    lassign [lindex [dict get $placed($id) pads] 0] x1 y1 x2 y2
    lassign [lindex [dict get $placed($id) strips] 1] x sy1 sy2
    draw m1 [expr {$x2 - 0.1}] $y1 [expr {$x + 0.115}] $sy1
    narrow_via1 $x [expr {$y1 + 0.16}]
    stub vbp between $x [expr {$y1 + 0.16}]
}
foreach id {dummy_p1 dummy_p2} {
    to_ring $id 0 top
    to_ring $id 1 top
    to_ring $id g bottom
}

draw_tracks_and_spine $spine $ports
write_layout bias_mirror
quit -noprompt
