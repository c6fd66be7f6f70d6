* Unit transconductor, symmetrical current-mirror OTA with 2:1 PMOS mirrors

.subckt ota inp inn out vtail vdd vss

* input pair, three parts a side
Xin_p_1 dp inp tail vss sky130_fd_pr__nfet_01v8 w=2.96 l=2.69 ad=0.86 as=0.86 pd=6.5 ps=6.5 $ side W*L 23.9 um2 a unit: 3.36/sqrt(23.9) = 0.69 mV, pair 0.97 mV
Xin_p_2 dp inp tail vss sky130_fd_pr__nfet_01v8 w=2.96 l=2.69 ad=0.86 as=0.86 pd=6.5 ps=6.5 $ W/L 1.1 a part at twice the output branch current: gm/Id near 11
Xin_p_3 dp inp tail vss sky130_fd_pr__nfet_01v8 w=2.96 l=2.69 ad=0.86 as=0.86 pd=6.5 ps=6.5 $ L 2.69 keeps the gate area of the first cut, so the feedthrough to vout stays put
Xin_n_1 dn inn tail vss sky130_fd_pr__nfet_01v8 w=2.96 l=2.69 ad=0.86 as=0.86 pd=6.5 ps=6.5 $ matches the inp side
Xin_n_2 dn inn tail vss sky130_fd_pr__nfet_01v8 w=2.96 l=2.69 ad=0.86 as=0.86 pd=6.5 ps=6.5
Xin_n_3 dn inn tail vss sky130_fd_pr__nfet_01v8 w=2.96 l=2.69 ad=0.86 as=0.86 pd=6.5 ps=6.5

* tail, 6:3 with the diode in gmc_core
Xtail_1 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16 $ W/L 12: about 0.09 V across it at ss, -40 C with vcm at 0.875 V
Xtail_2 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16 $ two parts a diode part: the pair draws twice I(itail) a unit
Xtail_3 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16 $ L 3: tail follows the diode within a few percent
Xtail_4 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xtail_5 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xtail_6 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16

* PMOS diode loads, copied at 1:2
Xload_p_1 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source-gate under 1.32 V at ss, 1.62 V
Xload_p_2 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W*L 57.6 um2 a unit side: 5.86/sqrt(57.6) = 0.77 mV
Xload_p_3 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L 2.4: mirror pole kept near 18 MHz at tt
Xload_p_4 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_p_5 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_p_6 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xout_p_1 casp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one part for two of the diode: half its current, 1.09 mV a unit
Xout_p_2 casp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output branches keep the first cut's current and gm
Xout_p_3 casp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_n_1 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the inp side
Xload_n_2 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_n_3 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_n_4 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_n_5 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_n_6 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xturn_p_1 turn_drain_p dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches out_p
Xturn_p_2 turn_drain_p dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xturn_p_3 turn_drain_p dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS mirror to the output
Xturn_n_1 turn_drain_n mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4.2 ad=0.15 as=0.15 pd=1.62 ps=1.62 $ W/L 0.12 a part: gm/Id about 4.7, so a threshold step moves its current little
Xturn_n_2 turn_drain_n mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4.2 ad=0.15 as=0.15 pd=1.62 ps=1.62 $ small W*L keeps its pole above that of the first cut
Xturn_n_3 turn_drain_n mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4.2 ad=0.15 as=0.15 pd=1.62 ps=1.62
Xout_n_1 casn mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4.2 ad=0.15 as=0.15 pd=1.62 ps=1.62 $ copy of the diode
Xout_n_2 casn mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4.2 ad=0.15 as=0.15 pd=1.62 ps=1.62
Xout_n_3 casn mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4.2 ad=0.15 as=0.15 pd=1.62 ps=1.62

* output cascodes
Xcas_p out pbias casp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.90 pd=5.58 ps=11.16 $ W/L 20: 0.24 V left for the PMOS copy at ss, 1.62 V
Xcas_n out nbias casn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: gate 0.15 V lower, so bias_src stays saturated at ss, 1.62 V, 85 C

* Each turn-around copy gets the cascode of its output twin, so both copies of a mirror sit
* at the same Vds. Their Vds errors then cancel, which removes the systematic offset and the
* output current's dependence on the cascode bias.
Xcas_turn_p mirror pbias turn_drain_p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.90 pd=5.58 ps=11.16 $ same as cas_p
Xcas_turn_n mirror nbias turn_drain_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as cas_n

* cascode bias, I(itail)/12 a branch
Xbias_sink pbias vtail vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ quarter of a diode part
Xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak diode: leaves 0.24 V across the PMOS copy at ss, 1.62 V, -40 C
Xbias_src nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ copy of the bias diode
Xbias_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode: NMOS mirror 45 to 70 mV above its Vdsat at every corner

* wiring
Cw_tail tail vss 3f $ estimated wire load
Cw_dp dp vss 5f $ estimated wire load
Cw_dn dn vss 5f $ estimated wire load
Cw_mirror mirror vss 3f $ estimated wire load
Cw_casp casp vss 2f $ estimated wire load
Cw_casn casn vss 2f $ estimated wire load
Cw_turn_drain_p turn_drain_p vss 2f $ estimated wire load
Cw_turn_drain_n turn_drain_n vss 2f $ estimated wire load
Cw_pbias pbias vss 2f $ estimated wire load
Cw_nbias nbias vss 2f $ estimated wire load

.ends ota
