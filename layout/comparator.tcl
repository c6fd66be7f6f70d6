# comparator layout, drawn from the SKY130 device generators in Magic

source [file join [file dirname [file normalize [info script]]] common.tcl]
build_folder
row_style middle

# Device cells, w per finger
# The input sides are 16/1 in four fingers each, drawn as two parts of two fingers.
set input_part [mos_cell "" nfet_01v8_lvt {w 4 l 1 nf 2 topc 0 botc 1}]
set input_dummy [mos_cell "" nfet_01v8_lvt {w 4 l 1 nf 1 topc 0 botc 1}]
set tail [mos_cell "" nfet_01v8 {w 0.42 l 2 nf 1 topc 1 botc 0}]
set latch_n [mos_cell "" nfet_01v8 {w 2 l 0.5 nf 2 topc 1 botc 0}]
set small_n [mos_cell "" nfet_01v8 {w 0.42 l 0.15 nf 1 topc 1 botc 0}]
set latch_p [mos_cell "" pfet_01v8 {w 2 l 0.5 nf 2 topc 0 botc 1}]
set wide_p [mos_cell "" pfet_01v8 {w 1 l 0.15 nf 1 topc 0 botc 1}]
set small_p [mos_cell "" pfet_01v8 {w 0.42 l 0.15 nf 1 topc 0 botc 1}]

# Rows, left to right, nets as strips then gate
# The input parts go ABBA between lvt dummies. The latch, precharge, buffer and NOR halves
# mirror about the axis with outn's side on the left, and the tail sits on the axis. Spaces
# put each NMOS buffer and NOR gate under its PMOS twin, so that their gate stubs meet.
set input_row [list \
    [list dummy_1 $input_dummy nets {vss vss vss}] \
    [list in_p_1 $input_part nets {tail dp tail inp}] \
    [list in_n_1 $input_part nets {tail dn tail inn}] \
    [list in_n_2 $input_part nets {tail dn tail inn}] \
    [list in_p_2 $input_part nets {tail dp tail inp}] \
    [list dummy_2 $input_dummy nets {vss vss vss}] \
]
set nmos_row [list \
    [list nor_outb_n1 $small_n nets {vss outb set}] \
    {- 0.36} \
    [list nor_outb_n2 $small_n nets {outb vss out}] \
    {- 0.36} \
    [list buf_set_n $small_n nets {vss set outn}] \
    {- 1.94} \
    [list latch_np $latch_n nets {dp outn dp outp}] \
    [list tail $tail nets {tail vss clk}] \
    [list latch_nn $latch_n nets {dn outp dn outn}] \
    {- 1.94} \
    [list buf_rst_n $small_n nets {reset vss outp}] \
    {- 0.36} \
    [list nor_out_n2 $small_n nets {vss out outb}] \
    {- 0.36} \
    [list nor_out_n1 $small_n nets {out vss reset}] \
]
set pmos_row [list \
    [list nor_outb_p1 $wide_p nets {vdd nor_outb_mid set}] \
    [list nor_outb_p2 $wide_p nets {nor_outb_mid outb out}] \
    [list buf_set_p $small_p nets {vdd set outn}] \
    [list pre_dp $wide_p nets {vdd dp clk}] \
    [list pre_outn $wide_p nets {vdd outn clk}] \
    [list latch_pp $latch_p nets {vdd outn vdd outp}] \
    [list latch_pn $latch_p nets {vdd outp vdd outn}] \
    [list pre_outp $wide_p nets {outp vdd clk}] \
    [list pre_dn $wide_p nets {dn vdd clk}] \
    [list buf_rst_p $small_p nets {reset vdd outp}] \
    [list nor_out_p2 $wide_p nets {out nor_out_mid outb}] \
    [list nor_out_p1 $wide_p nets {nor_out_mid vdd reset}] \
]

# Rows and channels, bottom to top
# Every channel is a palindrome of mirror nets, so that each net of a pair has the mirror
# image of its twin's neighbours. The input drains have a channel of their own, joined to
# the latch's by risers, because the ABBA pair does not mirror and its stubs would run
# beside the latch's. The two NMOS rings are joined down both sides.
lassign [centred_rings [list $input_row $nmos_row $pmos_row]] x1 x2
fresh_cell comparator
set vss_y [channel inputs 0 {inn inp}]
set input_top [place_row vss $x1 $x2 $vss_y $input_row]
set y [channel pair $input_top {dp tail dn}]
set nmos_bottom [channel drains $y {outb set outn dp tail dn outp reset out}]
set y [place_row vss $x1 $x2 $nmos_bottom $nmos_row]
set y [channel gates $y {outb set outn clk outp reset out}]
set vdd_y [place_row vdd $x1 $x2 $y $pmos_row]
channel pmos $vdd_y {nor_outb_mid outb set dp outn outp dn reset out nor_out_mid}
wire_row $input_row pair inputs
wire_row $nmos_row drains gates
wire_row $pmos_row pmos gates
foreach x [list $x1 $x2] {
    draw m1 [expr {$x - 0.115}] $input_top [expr {$x + 0.115}] $nmos_bottom
}

# Risers, each pair mirrored about the axis
foreach {net x} {tail 0 outn -1.2 outp 1.2 dp -3.4 dn 3.4 set -5.6 reset 5.6 outb -7.8 out 7.8} {
    riser $net $x
}
draw_tracks {{dp dn} {outp outn} {set reset} {out outb} {inp inn}}

# Ports in the order of the schematic
foreach net {inp inn clk out} index {1 2 3 4} channel {inputs inputs gates gates} {
    track_port $net $channel $index
}
port_label vdd m1 0 $vdd_y 5
port_label vss m1 0 $vss_y 6

write_layout comparator
quit -noprompt
