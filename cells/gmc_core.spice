* gm-C biquad core with its replica integrator

.subckt gmc_core vin vout vcm rep_p rep_n rep_out itail rep_tail vdd vss

* tail diode, same parts as every tail
Xdiode_1 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16 $ nine parts, as in a unit tail, which therefore draws I(itail)
Xdiode_2 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdiode_3 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdiode_4 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdiode_5 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdiode_6 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdiode_7 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdiode_8 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdiode_9 itail itail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16

* filter
Xota1 vin vout n1 itail vdd vss ota
Xota2 n1 vcm vout itail vdd vss ota
Xota3 vcm vout vout itail vdd vss ota_damp
Xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=51.5 l=51.5 $ 5.30 pF; w0 of 2.0 MHz at the gm that the replica calibrates, drawn and extracted
Xc2 vout vss sky130_fd_pr__cap_mim_m3_1 w=43.6 l=43.6 $ 3.80 pF; against C1 it sets Q near 0.71, since ota3's lag takes capacitance off vout

* replica integrator
* Its tail line is switched off by the DAC once the code is frozen
Xrep rep_p rep_n rep_out rep_tail vdd vss ota
Xcrep rep_out vss sky130_fd_pr__cap_mim_m3_1 w=44.82 l=44.82 $ 4.02 pF; with the threshold trim the ramp spans the thresholds at the gm of a 2.0 MHz cutoff

* dummy input pairs on rep_out
Xdummy1_p_1 vdd rep_out dummy1 vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78 $ unit input part, three a side as in the filter
Xdummy1_p_2 vdd rep_out dummy1 vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78
Xdummy1_p_3 vdd rep_out dummy1 vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78
Xdummy1_n_1 vdd rep_out dummy1 vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78
Xdummy1_n_2 vdd rep_out dummy1 vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78
Xdummy1_n_3 vdd rep_out dummy1 vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78
Xdummy1_tail_1 dummy1 rep_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16 $ unit tail part, nine as in the filter
Xdummy1_tail_2 dummy1 rep_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy1_tail_3 dummy1 rep_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy1_tail_4 dummy1 rep_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy1_tail_5 dummy1 rep_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy1_tail_6 dummy1 rep_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy1_tail_7 dummy1 rep_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy1_tail_8 dummy1 rep_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy1_tail_9 dummy1 rep_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy2_p_1 vdd rep_out dummy2 vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78
Xdummy2_p_2 vdd rep_out dummy2 vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78
Xdummy2_p_3 vdd rep_out dummy2 vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78
Xdummy2_n_1 vdd rep_out dummy2 vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78
Xdummy2_n_2 vdd rep_out dummy2 vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78
Xdummy2_n_3 vdd rep_out dummy2 vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78
Xdummy2_tail_1 dummy2 rep_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy2_tail_2 dummy2 rep_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy2_tail_3 dummy2 rep_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy2_tail_4 dummy2 rep_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy2_tail_5 dummy2 rep_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy2_tail_6 dummy2 rep_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy2_tail_7 dummy2 rep_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy2_tail_8 dummy2 rep_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xdummy2_tail_9 dummy2 rep_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
.ends gmc_core
