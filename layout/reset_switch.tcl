# reset_switch layout, drawn from the SKY130 device generators in Magic

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir common.tcl]
file mkdir build/layout
cd build/layout

# Device sizes, w per finger
# Pass devices and dummies keep the schematic's 5 um fingers, and each driver has one.
set pass_n {w 5 l 0.15 nf 6 topc 1 botc 0}
set dummy_n {w 5 l 0.15 nf 4 topc 1 botc 0}
set driver_n {w 1 l 0.15 nf 1 topc 1 botc 0}
set pass_p {w 5 l 0.35 nf 12 topc 0 botc 1}
set dummy_p {w 5 l 0.35 nf 8 topc 0 botc 1}
set driver_p {w 2 l 0.15 nf 1 topc 0 botc 1}

# Rows, left to right, nets as strips then gate
# Each pass device has b on its outer strips and its dummy beside it on a.
set nmos_row [list \
    [list inv_n nfet_01v8 $driver_n {vss rst_b rst}] \
    [list late_n nfet_01v8 $driver_n {rst_late vss rst_b}] \
    [list pass_n nfet_01v8_lvt $pass_n {b a b a b a b rst}] \
    [list dummy_n nfet_01v8_lvt $dummy_n {a a a a a rst_b}] \
]
set pmos_row [list \
    [list inv_p pfet_01v8 $driver_p {vdd rst_b rst}] \
    [list late_p pfet_01v8 $driver_p {rst_late vdd rst_b}] \
    [list pass_p pfet_01v8_lvt $pass_p {b a b a b a b a b a b a b rst_b}] \
    [list dummy_p pfet_01v8_lvt $dummy_p {a a a a a a a a a rst_late}] \
]

# Channels, bottom to top
set channel_nets {
    nmos {a b rst_late rst_b}
    gates {rst rst_b rst_late}
    pmos {rst_b rst_late b a}
}

lassign [stack_rows reset_switch [list \
    [list $nmos_row up vss nmos gates] \
    [list $pmos_row down vdd gates pmos] \
] $channel_nets 0.34 0.5] x1 x2 nmos_ring pmos_ring

foreach {net x} {a 6.0 b 4.0 rst_b -4.0 rst_late -5.0} {
    riser $net $x
}
draw_tracks {}

# Ports in the order of the schematic
foreach net {a b rst} index {1 2 3} channel {nmos nmos gates} {
    set xs [dict get $track_span "$channel $net"]
    port_label $net m3 [tcl::mathfunc::min {*}$xs] [dict get $tracks $channel $net] $index
}
port_label vdd m1 0 [lindex $pmos_ring 1] 4
port_label vss m1 0 [lindex $nmos_ring 0] 5

write_layout reset_switch
quit -noprompt
