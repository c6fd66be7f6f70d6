* Replica input, reset level and threshold selects
.subckt cal_mux vcm vstep vth_hi vth_lo step pol rep_p rep_n vrst vth vdd vss

* pol inverter
Xpol_n pol_b pol vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives about 0.3 pF of select gates
Xpol_p pol_b pol vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for a balanced edge

* rep_p select, step and pol
Xnand_p_n1 sel_p_b step nand_p_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load, speed set by the inverter after it
Xnand_p_n2 nand_p_mid pol vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
Xnand_p_p1 sel_p_b step vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
Xnand_p_p2 sel_p_b pol vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
Xinv_p_n sel_p sel_p_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 60 fF of gates
Xinv_p_p sel_p sel_p_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced edge

* rep_n select, step and not pol
Xnand_n_n1 sel_n_b step nand_n_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the rep_p select
Xnand_n_n2 nand_n_mid pol_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the rep_p select
Xnand_n_p1 sel_n_b step vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the rep_p select
Xnand_n_p2 sel_n_b pol_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the rep_p select
Xinv_n_n sel_n sel_n_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the rep_p select
Xinv_n_p sel_n sel_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the rep_p select

* replica inputs
* The vcm and vstep gates of one output overlap for about one inverter delay. We allow
* it because both levels have 100 Ohm sources and differ by only 25 mV.
Xstep_p_n rep_p sel_p vstep vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with the PMOS about 2 kOhm at vcm, 0.2 ns on 100 fF
Xstep_p_p rep_p sel_p_b vstep vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt PMOS floor is L 0.35; carries the level where the NMOS is off at ss
Xcm_p_n rep_p sel_p_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the vstep gate
Xcm_p_p rep_p sel_p vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the vstep gate
Xstep_n_n rep_n sel_n vstep vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the rep_p gates
Xstep_n_p rep_n sel_n_b vstep vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the rep_p gates
Xcm_n_n rep_n sel_n_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the rep_p gates
Xcm_n_p rep_n sel_n vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the rep_p gates

* reset level, vth_lo when pol is high
Xrst_lo_n vrst pol vth_lo vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ in series with the reset switch into 4.6 pF; wider than it because it is not charge-critical
Xrst_lo_p vrst pol_b vth_lo vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ in series with the reset switch into 4.6 pF, so sized like it
Xrst_hi_n vrst pol_b vth_hi vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ same as the vth_lo gate
Xrst_hi_p vrst pol vth_hi vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ same as the vth_lo gate

* threshold, vth_hi when pol is high
Xth_hi_n vth pol vth_hi vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ about 1 kOhm, so comparator kickback on vth settles in well under 1 ns
Xth_hi_p vth pol_b vth_hi vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ twice the NMOS, carries the upper threshold
Xth_lo_n vth pol_b vth_lo vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as the vth_hi gate
Xth_lo_p vth pol vth_lo vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ same as the vth_hi gate
.ends cal_mux
