# comparator layout, drawn from the SKY130 device generators in Magic

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir common.tcl]
file mkdir build/layout
cd build/layout

# Device sizes, w per finger
# The input sides are 16/1 in four fingers each, drawn as two parts of two fingers.
set input_part {w 4 l 1 nf 2 topc 0 botc 1}
set input_dummy {w 4 l 1 nf 1 topc 0 botc 1}
set tail {w 0.42 l 2 nf 1 topc 1 botc 0}
set latch_n {w 2 l 0.5 nf 2 topc 1 botc 0}
set small_n {w 0.42 l 0.15 nf 1 topc 1 botc 0}
set latch_p {w 2 l 0.5 nf 2 topc 0 botc 1}
set wide_p {w 1 l 0.15 nf 1 topc 0 botc 1}
set small_p {w 0.42 l 0.15 nf 1 topc 0 botc 1}

# Rows, left to right, nets as strips then gate
# The input parts go ABBA between lvt dummies. The latch, precharge, buffer and NOR halves
# mirror about the axis with outn's side on the left, and the tail sits on the axis. Spaces
# put each NMOS buffer and NOR gate under its PMOS twin, so that their gate stubs meet.
set input_row [list \
    [list dummy_1 nfet_01v8_lvt $input_dummy {vss vss vss}] \
    [list in_p_1 nfet_01v8_lvt $input_part {tail dp tail inp}] \
    [list in_n_1 nfet_01v8_lvt $input_part {tail dn tail inn}] \
    [list in_n_2 nfet_01v8_lvt $input_part {tail dn tail inn}] \
    [list in_p_2 nfet_01v8_lvt $input_part {tail dp tail inp}] \
    [list dummy_2 nfet_01v8_lvt $input_dummy {vss vss vss}] \
]
set nmos_row [list \
    [list nor_outb_n1 nfet_01v8 $small_n {vss outb set}] \
    {- 0.36} \
    [list nor_outb_n2 nfet_01v8 $small_n {outb vss out}] \
    {- 0.36} \
    [list buf_set_n nfet_01v8 $small_n {vss set outn}] \
    {- 1.94} \
    [list latch_np nfet_01v8 $latch_n {dp outn dp outp}] \
    [list tail nfet_01v8 $tail {tail vss clk}] \
    [list latch_nn nfet_01v8 $latch_n {dn outp dn outn}] \
    {- 1.94} \
    [list buf_rst_n nfet_01v8 $small_n {reset vss outp}] \
    {- 0.36} \
    [list nor_out_n2 nfet_01v8 $small_n {vss out outb}] \
    {- 0.36} \
    [list nor_out_n1 nfet_01v8 $small_n {out vss reset}] \
]
set pmos_row [list \
    [list nor_outb_p1 pfet_01v8 $wide_p {vdd nor_outb_mid set}] \
    [list nor_outb_p2 pfet_01v8 $wide_p {nor_outb_mid outb out}] \
    [list buf_set_p pfet_01v8 $small_p {vdd set outn}] \
    [list pre_dp pfet_01v8 $wide_p {vdd dp clk}] \
    [list pre_outn pfet_01v8 $wide_p {vdd outn clk}] \
    [list latch_pp pfet_01v8 $latch_p {vdd outn vdd outp}] \
    [list latch_pn pfet_01v8 $latch_p {vdd outp vdd outn}] \
    [list pre_outp pfet_01v8 $wide_p {outp vdd clk}] \
    [list pre_dn pfet_01v8 $wide_p {dn vdd clk}] \
    [list buf_rst_p pfet_01v8 $small_p {reset vdd outp}] \
    [list nor_out_p2 pfet_01v8 $wide_p {out nor_out_mid outb}] \
    [list nor_out_p1 pfet_01v8 $wide_p {nor_out_mid vdd reset}] \
]

# Channels, bottom to top
# Every channel is a palindrome of mirror nets, so that each net of a pair has the mirror
# image of its twin's neighbours. The input drains have a channel of their own, joined to
# the latch's by risers, because the ABBA pair does not mirror and its stubs would run
# beside the latch's.
set channel_nets {
    inputs {inn inp}
    pair {dp tail dn}
    drains {outb set outn dp tail dn outp reset out}
    gates {outb set outn clk outp reset out}
    pmos {nor_outb_mid outb set dp outn outp dn reset out nor_out_mid}
}

# Rows in their rings, the two NMOS rings joined down both sides
lassign [stack_rows comparator [list \
    [list $input_row down vss inputs {pair drains}] \
    [list $nmos_row up vss drains gates] \
    [list $pmos_row down vdd gates pmos] \
] $channel_nets 0.34 0.5] x1 x2 input_ring nmos_ring pmos_ring
foreach x [list $x1 $x2] {
    draw m1 [expr {$x - 0.115}] [lindex $input_ring 1] [expr {$x + 0.115}] [lindex $nmos_ring 0]
}

# Risers, each pair mirrored about the axis
foreach {net x} {tail 0 outn -1.2 outp 1.2 dp -3.4 dn 3.4 set -5.6 reset 5.6 outb -7.8 out 7.8} {
    riser $net $x
}
draw_tracks {{dp dn} {outp outn} {set reset} {out outb} {inp inn}}

# Ports in the order of the schematic
foreach net {inp inn clk out} index {1 2 3 4} channel {inputs inputs gates gates} {
    set xs [dict get $track_span "$channel $net"]
    port_label $net m3 [tcl::mathfunc::min {*}$xs] [dict get $tracks $channel $net] $index
}
port_label vdd m1 0 [lindex $pmos_ring 1] 5
port_label vss m1 0 [lindex $input_ring 0] 6

write_layout comparator
quit -noprompt
