* StrongARM comparator with SR output latch
.subckt comparator inp inn clk out vdd vss

* input pair and tail
* Each side is drawn as two parts of two fingers, interleaved ABBA between dummies.
* The tail is long and narrow, so the pair integrates in weak inversion at a few uA. We do this
* to keep kickback small: a strong tail put about 9 mV onto the 4.6 pF replica node and a larger
* dip onto the resistive threshold side, which gave an offset that moved with common mode.
* Offset: the kit gives each nfet_01v8_lvt a Vth sigma of 5.456 mV/sqrt(W*L) (um). At W*L = 16
* per side the pair is 5.456*sqrt(2)/4 = 1.93 mV, leaving room for the latch within 3 mV.
Xin_p dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ W*L 16: pair sigma 1.93 mV
Xin_n dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ W*L 16: pair sigma 1.93 mV
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak on purpose, see above

* regenerative latch
Xlatch_np outn outp dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ W*L 2: latch offset small after the pair gain
Xlatch_nn outp outn dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ W*L 2: latch offset small after the pair gain
Xlatch_pp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ W*L 2: turns on late, so its offset is divided further
Xlatch_pn outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ W*L 2: turns on late, so its offset is divided further

* precharge while clk is low
Xpre_outp outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min L for a fast reset
Xpre_outn outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min L for a fast reset
Xpre_dp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair drains between strobes
Xpre_dn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair drains between strobes

* buffers, so the latch state never loads outp and outn unequally
Xbuf_set_n set outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size, equal loads on outp and outn
Xbuf_set_p set outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size, equal loads on outp and outn
Xbuf_rst_n reset outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size, equal loads on outp and outn
Xbuf_rst_p reset outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size, equal loads on outp and outn

* NOR latch, out high after set
Xnor_out_n1 out reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size
Xnor_out_n2 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size
Xnor_out_p1 nor_out_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series PMOS, doubled
Xnor_out_p2 out outb nor_out_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series PMOS, doubled
Xnor_outb_n1 outb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of the out gate
Xnor_outb_n2 outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of the out gate
Xnor_outb_p1 nor_outb_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the out gate
Xnor_outb_p2 outb out nor_outb_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the out gate
.ends comparator
