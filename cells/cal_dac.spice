* Tail current DAC, 16 base units, 6 binary bits and a half unit, steered into itail, and the
* replica's tail line
.subckt cal_dac vbp code5 code4 code3 code2 code1 code0 half done itail rep_tail vdd vss

* code drivers
Xinv5_n tail_b5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xinv5_p tail_b5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xnand5_n1 dump_b5 tail_b5 nand_mid5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, so twice the inverter's NMOS
Xnand5_n2 nand_mid5 done_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnand5_p1 dump_b5 tail_b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter's PMOS
Xnand5_p2 dump_b5 done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinv4_n tail_b4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xinv4_p tail_b4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xnand4_n1 dump_b4 tail_b4 nand_mid4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, so twice the inverter's NMOS
Xnand4_n2 nand_mid4 done_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnand4_p1 dump_b4 tail_b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter's PMOS
Xnand4_p2 dump_b4 done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinv3_n tail_b3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xinv3_p tail_b3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xnand3_n1 dump_b3 tail_b3 nand_mid3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, so twice the inverter's NMOS
Xnand3_n2 nand_mid3 done_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnand3_p1 dump_b3 tail_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter's PMOS
Xnand3_p2 dump_b3 done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinv2_n tail_b2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xinv2_p tail_b2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xnand2_n1 dump_b2 tail_b2 nand_mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, so twice the inverter's NMOS
Xnand2_n2 nand_mid2 done_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnand2_p1 dump_b2 tail_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter's PMOS
Xnand2_p2 dump_b2 done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinv1_n tail_b1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xinv1_p tail_b1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xnand1_n1 dump_b1 tail_b1 nand_mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, so twice the inverter's NMOS
Xnand1_n2 nand_mid1 done_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnand1_p1 dump_b1 tail_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter's PMOS
Xnand1_p2 dump_b1 done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinv0_n tail_b0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xinv0_p tail_b0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xnand0_n1 dump_b0 tail_b0 nand_mid0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, so twice the inverter's NMOS
Xnand0_n2 nand_mid0 done_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnand0_p1 dump_b0 tail_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter's PMOS
Xnand0_p2 dump_b0 done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinvh_n tail_bh half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xinvh_p tail_bh half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xnandh_n1 dump_bh tail_bh nand_midh vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, so twice the inverter's NMOS
Xnandh_n2 nand_midh done_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnandh_p1 dump_bh tail_bh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter's PMOS
Xnandh_p2 dump_bh done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* done inverter
Xdone_n done_b done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: seven NAND gates and one switch gate
Xdone_p done_b done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge

* replica tail line
* The replica's and the dummies' tails hang on rep_tail, which follows itail through this gate
* during calibration and is pulled to vss once done is high. No current flows in the gate, so
* the replica's tail sees the filter's tail voltage exactly.
Xrep_tail_n rep_tail done_b itail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: passes itail near 0.7 V at ss, 1.62 V
Xrep_tail_p rep_tail done itail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt PMOS floor is L 0.35; carries itail where the NMOS is weak at ss
Xrep_tail_off rep_tail done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: only discharges the tail gates

* During calibration every unit stays on and is steered to itail or dumped to vss, so a code
* change puts no swing on vbp. The switch gates go to 0 V and the larger bits run saturated, so
* the unit drains move little when a bit changes side. Once done is high the code no longer
* moves and the dump switches open, so the unused units stop drawing current.

* steering switches
* L 0.25 rather than the minimum, because once done is high an unused unit floats up to vdd
* behind its off tail switch, and at L 0.15 the switches leaked about 94 nA into itail at ff,
* 85 C, which moved the cutoff by +0.34%.
Xtail5 itail tail_b5 cell5 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 21 uA at 1.15 V source-gate at ss, 0.2 V above unit saturation
Xdump5 vss dump_b5 cell5 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches its tail switch
Xtail4 itail tail_b4 cell4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 10 uA, same drop as bit 5
Xdump4 vss dump_b4 cell4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches its tail switch
Xtail3 itail tail_b3 cell3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 5 uA, same drop as bit 5
Xdump3 vss dump_b3 cell3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ matches its tail switch
Xtail2 itail tail_b2 cell2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: 2.6 uA or less
Xdump2 vss dump_b2 cell2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xtail1 itail tail_b1 cell1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xdump1 vss dump_b1 cell1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xtail0 itail tail_b0 cell0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xdump0 vss dump_b0 cell0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xtailh itail tail_bh cell_half vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xdumph vss dump_bh cell_half vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xtail_base itail vss cell_base vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ always on, gives the base units the same drain level as the bits

* bit 5, 32 units
Xb5_01 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit: L 6 gives about 2.1% sigma at 0.65 uA, 0.17 LSB at the bit 5 edge
Xb5_02 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_03 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_04 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_05 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_06 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_07 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_08 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_09 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_10 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_11 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_12 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_13 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_14 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_15 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_16 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_17 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_18 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_19 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_20 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_21 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_22 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_23 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_24 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_25 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_26 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_27 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_28 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_29 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_30 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_31 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb5_32 cell5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit

* bit 4, 16 units
Xb4_01 cell4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb4_02 cell4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb4_03 cell4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb4_04 cell4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb4_05 cell4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb4_06 cell4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb4_07 cell4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb4_08 cell4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb4_09 cell4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb4_10 cell4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb4_11 cell4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb4_12 cell4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb4_13 cell4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb4_14 cell4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb4_15 cell4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb4_16 cell4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit

* bit 3, 8 units
Xb3_01 cell3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb3_02 cell3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb3_03 cell3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb3_04 cell3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb3_05 cell3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb3_06 cell3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb3_07 cell3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb3_08 cell3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit

* bit 2, 4 units
Xb2_01 cell2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb2_02 cell2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb2_03 cell2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb2_04 cell2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit

* bits 1 and 0
Xb1_01 cell1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb1_02 cell1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xb0_01 cell0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit

* Two units in series give the half unit with the unit's own width and matching.
Xhalf_top half_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xhalf_bot cell_half vbp half_mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit

* base, 16 units
* The range-end searches with offsets at 1.15 times three sigma need 14.5 to 51.5 units of
* 3 iref/16. On units of 3 iref/23 a base of 16 puts them on codes 4 to 57, and a whole code
* moves fc by about 2% at tt.
Xbase_01 cell_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xbase_02 cell_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xbase_03 cell_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xbase_04 cell_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xbase_05 cell_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xbase_06 cell_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xbase_07 cell_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xbase_08 cell_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xbase_09 cell_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xbase_10 cell_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xbase_11 cell_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xbase_12 cell_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xbase_13 cell_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xbase_14 cell_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xbase_15 cell_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xbase_16 cell_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit

.ends cal_dac
