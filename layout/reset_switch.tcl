# reset_switch layout, drawn from the SKY130 device generators in Magic

source [file join [file dirname [file normalize [info script]]] common.tcl]
build_folder
row_style middle

# Device cells, w per finger
# Pass devices and dummies keep the schematic's 5 um fingers, and each driver has one.
set pass_n [mos_cell "" nfet_01v8_lvt {w 5 l 0.15 nf 6 topc 1 botc 0}]
set dummy_n [mos_cell "" nfet_01v8_lvt {w 5 l 0.15 nf 4 topc 1 botc 0}]
set driver_n [mos_cell "" nfet_01v8 {w 1 l 0.15 nf 1 topc 1 botc 0}]
set pass_p [mos_cell "" pfet_01v8_lvt {w 5 l 0.35 nf 12 topc 0 botc 1}]
set dummy_p [mos_cell "" pfet_01v8_lvt {w 5 l 0.35 nf 8 topc 0 botc 1}]
set driver_p [mos_cell "" pfet_01v8 {w 2 l 0.15 nf 1 topc 0 botc 1}]

# Rows, left to right, nets as strips then gate
# Each pass device has b on its outer strips and its dummy beside it on a.
set nmos_row [list \
    [list inv_n $driver_n nets {vss rst_b rst}] \
    [list late_n $driver_n nets {rst_late vss rst_b}] \
    [list pass_n $pass_n nets {b a b a b a b rst}] \
    [list dummy_n $dummy_n nets {a a a a a rst_b}] \
]
set pmos_row [list \
    [list inv_p $driver_p nets {vdd rst_b rst}] \
    [list late_p $driver_p nets {rst_late vdd rst_b}] \
    [list pass_p $pass_p nets {b a b a b a b a b a b a b rst_b}] \
    [list dummy_p $dummy_p nets {a a a a a a a a a rst_late}] \
]

# Rows and channels, bottom to top
lassign [centred_rings [list $nmos_row $pmos_row]] x1 x2
fresh_cell reset_switch
set vss_y [channel nmos 0 {a b rst_late rst_b}]
set y [place_row vss $x1 $x2 $vss_y $nmos_row]
set y [channel gates $y {rst rst_b rst_late}]
set vdd_y [place_row vdd $x1 $x2 $y $pmos_row]
channel pmos $vdd_y {rst_b rst_late b a}
wire_row $nmos_row nmos gates
wire_row $pmos_row pmos gates

foreach {net x} {a 6.0 b 4.0 rst_b -4.0 rst_late -5.0} {
    riser $net $x
}
draw_tracks {}

# Ports in the order of the schematic
foreach net {a b rst} index {1 2 3} channel {nmos nmos gates} {
    track_port $net $channel $index
}
port_label vdd m1 0 $vdd_y 4
port_label vss m1 0 $vss_y 5

write_layout reset_switch
quit -noprompt
