* Damping transconductor, four parts of the unit against its three

.subckt ota_damp inp inn out vtail vdd vss

* input pair, four parts a side
Xin_p_1 dp inp tail vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78 $ side W*L 23.9 um2 a unit: 3.36/sqrt(23.9) = 0.69 mV, pair 0.97 mV
Xin_p_2 dp inp tail vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78 $ W/L 3.3 a part at three times the output branch current: gm/Id near 17 at tt
Xin_p_3 dp inp tail vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78 $ wide and short, so gm still rises with current at ss, 1.62 V, 85 C
Xin_p_4 dp inp tail vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78
Xin_n_1 dn inn tail vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78 $ matches the inp side
Xin_n_2 dn inn tail vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78
Xin_n_3 dn inn tail vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78
Xin_n_4 dn inn tail vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.56 ad=1.48 as=1.48 pd=10.78 ps=10.78

* tail, 12:9 with the diode in gmc_core: four thirds of the unit, as the input pair
Xtail_1 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16 $ W/L 4: about 0.14 V across it at ss, -40 C with vcm at 0.875 V
Xtail_2 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16 $ the unit pair draws I(itail)
Xtail_3 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16 $ L 3: tail follows the diode within a few percent
Xtail_4 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xtail_5 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xtail_6 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xtail_7 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xtail_8 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xtail_9 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xtail_10 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xtail_11 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
Xtail_12 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16

* PMOS diode loads, copied at 3:1
Xload_p_1 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ source-gate 1.25 V at ss, 1.62 V, -40 C
Xload_p_2 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ W*L 117 um2 a unit side: 5.86/sqrt(117) = 0.54 mV
Xload_p_3 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ L 2.6: mirror pole near 15 MHz at the typical calibrated current
Xload_p_4 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_p_5 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_p_6 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_p_7 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_p_8 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_p_9 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_p_10 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_p_11 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_p_12 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xout_p_1 casp dp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one part for three of the diode: W*L 39 um2 a unit side, 0.94 mV
Xout_p_2 casp dp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a third of the input side current into each output branch
Xout_p_3 casp dp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xout_p_4 casp dp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_n_1 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the inp side
Xload_n_2 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_n_3 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_n_4 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_n_5 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_n_6 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_n_7 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_n_8 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_n_9 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_n_10 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_n_11 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_n_12 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xturn_p_1 turn_drain_p dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches out_p
Xturn_p_2 turn_drain_p dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xturn_p_3 turn_drain_p dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xturn_p_4 turn_drain_p dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.6 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS mirror to the output
Xturn_n_1 turn_drain_n mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4.2 ad=0.15 as=0.15 pd=1.62 ps=1.62 $ W/L 0.12 a part: gm/Id about 5.8, so a threshold step moves its current little
Xturn_n_2 turn_drain_n mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4.2 ad=0.15 as=0.15 pd=1.62 ps=1.62 $ small W*L keeps its pole above that of the first cut
Xturn_n_3 turn_drain_n mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4.2 ad=0.15 as=0.15 pd=1.62 ps=1.62
Xturn_n_4 turn_drain_n mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4.2 ad=0.15 as=0.15 pd=1.62 ps=1.62
Xout_n_1 casn mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4.2 ad=0.15 as=0.15 pd=1.62 ps=1.62 $ copy of the diode
Xout_n_2 casn mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4.2 ad=0.15 as=0.15 pd=1.62 ps=1.62
Xout_n_3 casn mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4.2 ad=0.15 as=0.15 pd=1.62 ps=1.62
Xout_n_4 casn mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4.2 ad=0.15 as=0.15 pd=1.62 ps=1.62

* output cascodes
Xcas_p out pbias casp vdd sky130_fd_pr__pfet_01v8 w=13.33 l=0.5 nf=4 ad=1.93 as=2.90 pd=7.83 ps=11.74 $ 4/3 of the unit cascode: same drop
Xcas_n out nbias casn vss sky130_fd_pr__nfet_01v8_lvt w=5.33 l=0.5 nf=2 ad=0.77 as=1.55 pd=3.83 ps=7.65 $ 4/3 of the unit cascode: same drop

* Each turn-around copy gets the cascode of its output twin, so both copies of a mirror sit
* at the same Vds. Their Vds errors then cancel, which removes the systematic offset and the
* output current's dependence on the cascode bias.
Xcas_turn_p mirror pbias turn_drain_p vdd sky130_fd_pr__pfet_01v8 w=13.33 l=0.5 nf=4 ad=1.93 as=2.90 pd=7.83 ps=11.74 $ same as cas_p
Xcas_turn_n mirror nbias turn_drain_n vss sky130_fd_pr__nfet_01v8_lvt w=5.33 l=0.5 nf=2 ad=0.77 as=1.55 pd=3.83 ps=7.65 $ same as cas_n

* cascode bias, I(itail)/36 a branch
Xbias_sink pbias vtail vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ quarter of a diode part: I(itail)/36
Xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak diode: leaves 0.24 V across the PMOS copy at ss, 1.62 V, -40 C
Xbias_src nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ copy of the bias diode
Xbias_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode: NMOS mirror about 0.09 V above its Vdsat at tt and ss
.ends ota_damp
