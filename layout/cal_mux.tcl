# cal_mux layout, drawn from the SKY130 device generators in Magic

source [file join [file dirname [file normalize [info script]]] common.tcl]
build_folder

# Device cells, at the sizes of the schematic
# A finger of the multi-finger gates is the schematic's w over nf. The NMOS gates with several
# fingers get their gate contacts on both sides, because the kit's generator alternates them
# below L 0.26.
mos_cell cal_mux_logic_n nfet_01v8 {w 1 l 0.15 nf 1 topc 0 botc 1}
mos_cell cal_mux_pol_n nfet_01v8 {w 2 l 0.15 nf 1 topc 0 botc 1}
mos_cell cal_mux_logic_p pfet_01v8 {w 1 l 0.15 nf 1 topc 1 botc 0}
mos_cell cal_mux_inv_p pfet_01v8 {w 2 l 0.15 nf 1 topc 1 botc 0}
mos_cell cal_mux_pol_p pfet_01v8 {w 4 l 0.15 nf 1 topc 1 botc 0}
mos_cell cal_mux_input_n nfet_01v8_lvt {w 4 l 0.15 nf 1 topc 0 botc 1}
mos_cell cal_mux_input_p pfet_01v8_lvt {w 8 l 0.35 nf 1 topc 1 botc 0}
mos_cell cal_mux_reset_n nfet_01v8_lvt {w 5 l 0.15 nf 8}
mos_cell cal_mux_reset_p pfet_01v8_lvt {w 5 l 0.35 nf 12 topc 0 botc 1}
mos_cell cal_mux_threshold_n nfet_01v8_lvt {w 4 l 0.15 nf 2}
mos_cell cal_mux_threshold_p pfet_01v8_lvt {w 8 l 0.35 nf 2 topc 0 botc 1}

set ports {vcm vstep vth_hi vth_lo step pol rep_p rep_n vrst vth vdd vss}
set spine {vss vth_hi vth_lo vrst vth vcm vstep rep_p rep_n step pol pol_b sel_p sel_p_b
    sel_n sel_n_b vdd}
set left [spine_edge $spine]

# Columns
# The logic and the replica-input gates stand in columns, NMOS under PMOS, with each column's
# drains and sources on the same nets, so that their stubs meet the middle channel without
# crossing. The rep_n gates mirror the rep_p gates. The reset-level and threshold gates follow,
# each vth_lo gate the mirror image of its vth_hi twin.
set columns {
    pol_n cal_mux_pol_n pol_p cal_mux_pol_p ""
    nand_p_n2 cal_mux_logic_n nand_p_p2 cal_mux_logic_p ""
    nand_p_n1 cal_mux_logic_n nand_p_p1 cal_mux_logic_p ""
    inv_p_n cal_mux_logic_n inv_p_p cal_mux_inv_p ""
    nand_n_n2 cal_mux_logic_n nand_n_p2 cal_mux_logic_p ""
    nand_n_n1 cal_mux_logic_n nand_n_p1 cal_mux_logic_p ""
    inv_n_n cal_mux_logic_n inv_n_p cal_mux_inv_p ""
    step_p_n cal_mux_input_n step_p_p cal_mux_input_p ""
    cm_p_n cal_mux_input_n cm_p_p cal_mux_input_p ""
    cm_n_n cal_mux_input_n cm_n_p cal_mux_input_p h
    step_n_n cal_mux_input_n step_n_p cal_mux_input_p h
}
set nmos {}
set pmos {}
foreach {n_id n_cell p_id p_cell flip} $columns {
    set slot 0
    foreach cell [list $n_cell $p_cell] {
        lassign [dict get $mos_cells($cell) bounds] x1 y1 x2 y2
        set slot [expr {max($slot, $x2 - $x1)}]
    }
    lappend nmos [list $n_id $n_cell flip $flip slot $slot]
    lappend pmos [list $p_id $p_cell flip $flip slot $slot]
}
lappend nmos {rst_lo_n cal_mux_reset_n} {rst_hi_n cal_mux_reset_n flip h} \
    {th_hi_n cal_mux_threshold_n} {th_lo_n cal_mux_threshold_n flip h}
lappend pmos {rst_lo_p cal_mux_reset_p} {rst_hi_p cal_mux_reset_p flip h} \
    {th_hi_p cal_mux_threshold_p} {th_lo_p cal_mux_threshold_p flip h}

# Rows and channels
# NMOS stubs reach the middle channel from below and PMOS stubs from above. Where the two
# meet at one x on different nets, the NMOS net's track must lie lower: the NAND middles under
# every select, and pol under pol_b for the first reset-level gates.
fresh_cell cal_mux
set y [channel below 0 {vth vth_hi vth_lo vrst step pol pol_b sel_p sel_p_b sel_n sel_n_b}]
set y [place_row vss $left "" $y $nmos]
set y [channel middle $y {nand_p_mid nand_n_mid pol pol_b sel_p_b sel_p sel_n_b sel_n
    rep_p vstep vcm rep_n}]
set y [place_row vdd $left "" $y $pmos]
channel above $y {sel_n_b sel_n sel_p_b sel_p pol_b pol step vrst vth_lo vth_hi vth}

# Logic: sources on the supplies go straight to the rings
foreach {id gate mid drain} {
    pol_n pol "" pol_b  nand_p_n2 pol "" nand_p_mid  nand_p_n1 step nand_p_mid sel_p_b
    inv_p_n sel_p_b "" sel_p  nand_n_n2 pol_b "" nand_n_mid  nand_n_n1 step nand_n_mid sel_n_b
    inv_n_n sel_n_b "" sel_n
} {
    if {$mid eq ""} {to_ring $id 0 top} else {wire $id 0 $mid middle}
    wire $id 1 $drain middle
    wire $id g $gate below
}
foreach {id gate drain} {
    pol_p pol pol_b  nand_p_p2 pol sel_p_b  nand_p_p1 step sel_p_b  inv_p_p sel_p_b sel_p
    nand_n_p2 pol_b sel_n_b  nand_n_p1 step sel_n_b  inv_n_p sel_n_b sel_n
} {
    to_ring $id 0 bottom
    wire $id 1 $drain middle
    wire $id g $gate above
}

# Replica inputs
foreach {name output level n_gate p_gate} {
    step_p rep_p vstep sel_p sel_p_b  cm_p rep_p vcm sel_p_b sel_p
    step_n rep_n vstep sel_n sel_n_b  cm_n rep_n vcm sel_n_b sel_n
} {
    foreach id [list ${name}_n ${name}_p] gate [list $n_gate $p_gate] channel {below above} {
        wire $id 0 $level middle
        wire $id 1 $output middle
        wire $id g $gate $channel
    }
}

# Reset level and threshold: sources on even strips, drains on odd ones
foreach {id source drain gate channel} {
    rst_lo_n vth_lo vrst pol below  rst_hi_n vth_hi vrst pol_b below
    th_hi_n vth_hi vth pol below  th_lo_n vth_lo vth pol_b below
    rst_lo_p vth_lo vrst pol_b above  rst_hi_p vth_hi vrst pol above
    th_hi_p vth_hi vth pol_b above  th_lo_p vth_lo vth pol above
} {
    set strips [llength [dict get $placed($id) strips]]
    for {set index 0} {$index < $strips} {incr index} {
        wire $id $index [expr {$index % 2 ? $drain : $source}] $channel
    }
    wire $id g $gate middle
}

draw_tracks_and_spine $spine $ports
write_layout cal_mux
quit -noprompt
