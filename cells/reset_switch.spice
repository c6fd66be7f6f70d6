* Replica reset switch, lvt transmission gate
.subckt reset_switch a b rst vdd vss

* pass gate, a is the held replica node
Xpass_n a rst b vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ carries the lower reset level, about 1.6 kOhm per 10 um there at ss
Xpass_p a rst_b b vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ lvt PMOS floor is L 0.35; W 60 keeps R_on*4.6p under 2 ns near vcm, where the NMOS is weak at ss

* charge compensation on the held side
* Dummies with source and drain on a turn on as the pass gate turns off and take
* back the channel charge that would otherwise land on the 4.6 pF node.
Xdummy_n a rst_b a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ two thirds of the pass NMOS, because the 4.6 pF side takes more than half its charge
Xdummy_p a rst_late a vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ two thirds of the pass PMOS, for the same reason

* gate driver
Xinv_n rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 0.3 pF of gates
Xinv_p rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced edge

* The PMOS dummy turns on from a second inverter, after the pass PMOS is off. Driven from rst
* directly it would fill its channel from the level source and compensate nothing.
Xlate_n rst_late rst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the PMOS dummy gate
Xlate_p rst_late rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced edge
.ends reset_switch
