.subckt lna_cancel g2 g3 g4 s vb2 vb3 vb4 ibc vdd vss

* m2, common source from the tap
xm2 d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=550 l=0.15 nf=110 ad=79.75 as=81.2 pd=31.9 ps=42.48
xm2r d2r vb2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xm2rc vb2 vc d2r vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16

* m2c cascode keeps m2's drain still
xm2c s vc d2 vss sky130_fd_pr__nfet_01v8 w=550 l=0.15 nf=110 ad=79.75 as=81.2 pd=31.9 ps=42.48

* m2c gate level: replica diode over the drain-level resistor
xm2cr ibc ibc vcm vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrcm vcm vss vss sky130_fd_pr__res_high_po w=0.69 l=26
xrvc ibc vc vss sky130_fd_pr__res_high_po w=0.35 l=30
xcvc vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* m3 follower in its own p-well
xm3 vdd g3 s s sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=10 ad=3.625 as=4.35 pd=2.9 ps=8.48

* m3 gate level: replica over the level of s
xm3r vb3 vb3 vr3 vr3 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrs vr3 vss vss sky130_fd_pr__res_high_po w=0.69 l=24

* m4 pull-up takes part of m2's current off m3
xm4 s g4 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.3 nf=20 ad=14.5 as=15.95 pd=5.8 ps=16.38
xm4r vb4 vb4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
