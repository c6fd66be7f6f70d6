* Tail current DAC, 16 base units, 6 binary bits and a half unit, steered into itail
.subckt cal_dac vbp code5 code4 code3 code2 code1 code0 half itail vdd vss

* code drivers
Xinv5_n tail_b5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xinv5_p tail_b5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xbuf5_n dump_b5 tail_b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xbuf5_p dump_b5 tail_b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xinv4_n tail_b4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xinv4_p tail_b4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xbuf4_n dump_b4 tail_b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xbuf4_p dump_b4 tail_b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xinv3_n tail_b3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xinv3_p tail_b3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xbuf3_n dump_b3 tail_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xbuf3_p dump_b3 tail_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xinv2_n tail_b2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xinv2_p tail_b2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xbuf2_n dump_b2 tail_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xbuf2_p dump_b2 tail_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xinv1_n tail_b1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xinv1_p tail_b1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xbuf1_n dump_b1 tail_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xbuf1_p dump_b1 tail_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xinv0_n tail_b0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xinv0_p tail_b0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xbuf0_n dump_b0 tail_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xbuf0_p dump_b0 tail_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xinvh_n tail_bh half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xinvh_p tail_bh half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
Xbufh_n dump_bh tail_bh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one switch gate of load
Xbufh_p dump_bh tail_bh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge

* Every unit stays on and is steered to itail or dumped to vss, so a code change puts no swing
* on vbp. The switch gates go to 0 V and the larger bits run saturated, so the unit drains move
* little when a bit changes side.

* steering switches
Xtail5 itail tail_b5 cell5 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 30 uA at 1.15 V source-gate at ss, 0.2 V above unit saturation
Xdump5 vss dump_b5 cell5 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches its tail switch
Xtail4 itail tail_b4 cell4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 15 uA, same drop as bit 5
Xdump4 vss dump_b4 cell4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches its tail switch
Xtail3 itail tail_b3 cell3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 7.5 uA, same drop as bit 5
Xdump3 vss dump_b3 cell3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ matches its tail switch
Xtail2 itail tail_b2 cell2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: 3.8 uA or less
Xdump2 vss dump_b2 cell2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xtail1 itail tail_b1 cell1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xdump1 vss dump_b1 cell1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xtail0 itail tail_b0 cell0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xdump0 vss dump_b0 cell0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xtailh itail tail_bh cell_half vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xdumph vss dump_bh cell_half vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xtail_base itail vss cell_base vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ always on, gives the base units the same drain level as the bits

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

* wiring
Cw_vbp vbp vss 23f $ estimated wire load
Cw_itail itail vss 8f $ estimated wire load
Cw_tail_b5 tail_b5 vss 2f $ estimated wire load
Cw_tail_b4 tail_b4 vss 2f $ estimated wire load
Cw_tail_b3 tail_b3 vss 2f $ estimated wire load
Cw_tail_b2 tail_b2 vss 2f $ estimated wire load
Cw_tail_b1 tail_b1 vss 2f $ estimated wire load
Cw_tail_b0 tail_b0 vss 2f $ estimated wire load
Cw_tail_bh tail_bh vss 2f $ estimated wire load
Cw_dump_b5 dump_b5 vss 2f $ estimated wire load
Cw_dump_b4 dump_b4 vss 2f $ estimated wire load
Cw_dump_b3 dump_b3 vss 2f $ estimated wire load
Cw_dump_b2 dump_b2 vss 2f $ estimated wire load
Cw_dump_b1 dump_b1 vss 2f $ estimated wire load
Cw_dump_b0 dump_b0 vss 2f $ estimated wire load
Cw_dump_bh dump_bh vss 2f $ estimated wire load
Cw_cell5 cell5 vss 10f $ estimated wire load
Cw_cell4 cell4 vss 6f $ estimated wire load
Cw_cell3 cell3 vss 4f $ estimated wire load
Cw_cell2 cell2 vss 3f $ estimated wire load
Cw_cell1 cell1 vss 2f $ estimated wire load
Cw_cell0 cell0 vss 2f $ estimated wire load
Cw_half_mid half_mid vss 1f $ estimated wire load
Cw_cell_half cell_half vss 2f $ estimated wire load
Cw_cell_base cell_base vss 6f $ estimated wire load
.ends cal_dac
