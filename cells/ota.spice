* Unit transconductor, symmetrical current-mirror OTA with 2:1 current-dividing PMOS mirrors

.subckt ota inp inn out vtail vdd vss

* input pair, three thirds a side
Xin_p_1 dp inp tail vss sky130_fd_pr__nfet_01v8 w=2.96 l=2.69 ad=0.86 as=0.86 pd=6.5 ps=6.5 $ side W*L 3 x 2.96 x 2.69 = 23.9: 3.36/sqrt(23.9) = 0.69 mV, pair 0.97 mV
Xin_p_2 dp inp tail vss sky130_fd_pr__nfet_01v8 w=2.96 l=2.69 ad=0.86 as=0.86 pd=6.5 ps=6.5 $ side W/L 3.3 at twice the output branch current: gm/Id near 11
Xin_p_3 dp inp tail vss sky130_fd_pr__nfet_01v8 w=2.96 l=2.69 ad=0.86 as=0.86 pd=6.5 ps=6.5 $ L 2.69 gives twice the W/L on the gate area of L 3.8 and holds the feedthrough to vout near -38 dB at 20 MHz
Xin_n_1 dn inn tail vss sky130_fd_pr__nfet_01v8 w=2.96 l=2.69 ad=0.86 as=0.86 pd=6.5 ps=6.5 $ side W*L 3 x 2.96 x 2.69 = 23.9: 3.36/sqrt(23.9) = 0.69 mV, pair 0.97 mV
Xin_n_2 dn inn tail vss sky130_fd_pr__nfet_01v8 w=2.96 l=2.69 ad=0.86 as=0.86 pd=6.5 ps=6.5 $ side W/L 3.3 at twice the output branch current: gm/Id near 11
Xin_n_3 dn inn tail vss sky130_fd_pr__nfet_01v8 w=2.96 l=2.69 ad=0.86 as=0.86 pd=6.5 ps=6.5 $ L 2.69 gives twice the W/L on the gate area of L 3.8 and holds the feedthrough to vout near -38 dB at 20 MHz

* tail, 2:1 with the diode in gmc_core
Xtail_1 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16 $ unit W/L 12: about 0.09 V across it at ss, -40 C with vcm at 0.875 V
Xtail_2 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16 $ L 3: tail follows the diode within a few percent
Xtail_3 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16 $ two parts a diode third: the pair draws twice I(itail)
Xtail_4 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xtail_5 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xtail_6 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16

* PMOS loads, copied at 1:2
Xload_p_1 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ side W/L 10 at twice the output branch current: source-gate under 1.32 V at ss, 1.62 V
Xload_p_2 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ side W*L 57.6: 5.86/sqrt(57.6) = 0.77 mV
Xload_p_3 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L 2.4: longest part that keeps the mirror pole at 17.8 MHz at tt
Xload_p_4 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_p_5 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_p_6 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xout_p_1 casp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one part for two of the diode: W*L 28.8, 1.09 mV
Xout_p_2 casp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the diode current, so the output branches keep their current and gm
Xout_p_3 casp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_n_1 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the inp side
Xload_n_2 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_n_3 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_n_4 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_n_5 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_n_6 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xturn_p_1 mirror dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of the load
Xturn_p_2 mirror dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xturn_p_3 mirror dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS mirror to the output
Xturn_n_1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=4 ad=0.39 as=0.39 pd=3.24 ps=3.24 $ side W*L 16: 1.2 mV a pair at the input
Xturn_n_2 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=4 ad=0.39 as=0.39 pd=3.24 ps=3.24
Xturn_n_3 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=4 ad=0.39 as=0.39 pd=3.24 ps=3.24
Xout_n_1 casn mirror vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=4 ad=0.39 as=0.39 pd=3.24 ps=3.24 $ copy of the diode
Xout_n_2 casn mirror vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=4 ad=0.39 as=0.39 pd=3.24 ps=3.24
Xout_n_3 casn mirror vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=4 ad=0.39 as=0.39 pd=3.24 ps=3.24

* output cascodes
Xcas_p out pbias casp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.90 pd=5.58 ps=11.16 $ W/L 20: 0.2 V left for the mirror at ss, 1.62 V
Xcas_n out nbias casn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 8: low source-gate drop

* cascode bias, a sixth of an output branch
Xbias_sink pbias vtail vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ quarter of a diode third: I(itail)/12
Xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak diode: leaves about 0.2 V across the PMOS mirror
Xbias_src nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ copy of the bias diode
Xbias_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode: leaves 0.25 V for the NMOS mirror

* wiring
Cw_tail tail vss 3f $ estimated wire load
Cw_dp dp vss 5f $ estimated wire load
Cw_dn dn vss 5f $ estimated wire load
Cw_mirror mirror vss 3f $ estimated wire load
Cw_casp casp vss 2f $ estimated wire load
Cw_casn casn vss 2f $ estimated wire load
Cw_pbias pbias vss 2f $ estimated wire load
Cw_nbias nbias vss 2f $ estimated wire load

.ends ota
