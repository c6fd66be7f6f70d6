* Reference mirror and PMOS unit bias for the tail DAC
.subckt bias_mirror iref en vbp vdd vss

* enable inverter
Xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: drives two small gates
Xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge

* reference diode
Xref iref ref_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L 4: copy within 2% with vbp down at 0.3 V at ss
Xref_close iref en ref_gate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt: still on at ss with the pin at 0.75 V
Xref_open ref_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: holds the gate low when off

* The bench current is shunted to vss while en is low, so the pin does not fly up to the
* compliance of its source and the diode restarts from a known level.
Xref_shunt iref en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sinks 5 uA at a few mV

* copies into the PMOS diode
Xcopy_1 vbp ref_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three copies of the reference diode: 15 uA into the PMOS diode
Xcopy_2 vbp ref_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcopy_3 vbp ref_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS diode, 23 DAC units
Xdiode_01 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit: 23 of them set u = 3 iref/23, 0.65 uA
Xdiode_02 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_03 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_04 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_05 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_06 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_07 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_08 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_09 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_10 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_11 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_12 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_13 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_14 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_15 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_16 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_17 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_18 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_19 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_20 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_21 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_22 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit
Xdiode_23 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DAC unit

* off state
Xpull_up vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: only has to hold vbp at vdd
.ends bias_mirror
