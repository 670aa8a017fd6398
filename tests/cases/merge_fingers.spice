* three fingers of one nfet, the middle one written source first, and passives that pass through
.subckt pair in out vdd vss
X0 d g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.1 as=0.3 ps=2.2 w=2 l=0.15
X1 vss g d vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.6 as=0.7 ps=3.6 w=2 l=0.15
X2 d g vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.2 as=0.2 ps=1.05k w=4 l=0.15 nf=2
X3 vdd g d vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
Cw0 d g 1.5e-15
X4 in g sky130_fd_pr__cap_mim_m3_1 l=30 w=22.36
X5 in d vss sky130_fd_pr__res_high_po_0p69 l=45
X6 vdd g d vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
.ends pair
