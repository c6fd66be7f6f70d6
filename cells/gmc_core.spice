* gm-C biquad core with its replica integrator

.subckt gmc_core vin vout vcm rep_p rep_n rep_out itail vdd vss

* tail diode, same parts as every tail
Xdiode_1 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16 $ three parts against six in a unit tail, which therefore draws twice I(itail)
Xdiode_2 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdiode_3 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16

* filter
* C2 gives up the 0.29 pF that the doubled input pairs add to vout (ota1, ota3 and the next stage
* as a follower), so every node keeps its total and the calibrated code does not move.
Xota1 vin vout n1 itail vdd vss ota
Xota2 n1 vcm vout itail vdd vss ota
Xota3 vcm vout vout itail vdd vss ota_damp
Xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=45.46 l=45.46 $ 4.16 pF: n1 stays at 4.35 pF
Xc2 vout vss sky130_fd_pr__cap_mim_m3_1 w=42.94 l=42.94 $ 3.71 pF, the heaviest node

* replica integrator
Xrep rep_p rep_n rep_out itail vdd vss ota
Xcrep rep_out vss sky130_fd_pr__cap_mim_m3_1 w=44.67 l=44.67 $ 4.02 pF: rep_out stays at 4.37 pF

* dummy input pairs on rep_out
Xdummy1_p_1 vdd rep_out dummy1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ unit input part, six a side as in the filter
Xdummy1_p_2 vdd rep_out dummy1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy1_p_3 vdd rep_out dummy1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy1_p_4 vdd rep_out dummy1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy1_p_5 vdd rep_out dummy1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy1_p_6 vdd rep_out dummy1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy1_n_1 vdd rep_out dummy1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy1_n_2 vdd rep_out dummy1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy1_n_3 vdd rep_out dummy1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy1_n_4 vdd rep_out dummy1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy1_n_5 vdd rep_out dummy1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy1_n_6 vdd rep_out dummy1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy1_tail_1 dummy1 itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16 $ unit tail part, six as in the filter
Xdummy1_tail_2 dummy1 itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy1_tail_3 dummy1 itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy1_tail_4 dummy1 itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy1_tail_5 dummy1 itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy1_tail_6 dummy1 itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy2_p_1 vdd rep_out dummy2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy2_p_2 vdd rep_out dummy2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy2_p_3 vdd rep_out dummy2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy2_p_4 vdd rep_out dummy2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy2_p_5 vdd rep_out dummy2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy2_p_6 vdd rep_out dummy2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy2_n_1 vdd rep_out dummy2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy2_n_2 vdd rep_out dummy2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy2_n_3 vdd rep_out dummy2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy2_n_4 vdd rep_out dummy2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy2_n_5 vdd rep_out dummy2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy2_n_6 vdd rep_out dummy2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=3.8 ad=0.61 as=0.61 pd=4.78 ps=4.78
Xdummy2_tail_1 dummy2 itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy2_tail_2 dummy2 itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy2_tail_3 dummy2 itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy2_tail_4 dummy2 itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy2_tail_5 dummy2 itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy2_tail_6 dummy2 itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16

* wiring
Cw_n1 n1 vss 5f $ estimated wire load
Cw_vout vout vss 8f $ estimated wire load
Cw_rep_out rep_out vss 5f $ estimated wire load
Cw_itail itail vss 10f $ estimated wire load
Cw_dummy1 dummy1 vss 3f $ estimated wire load
Cw_dummy2 dummy2 vss 3f $ estimated wire load

.ends gmc_core
