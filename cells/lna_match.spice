.subckt lna_match in tap y gp vbp vdd vss

* inverter, gmi near 31 mS; longer than minimum to keep ro off y
xmn y in vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.25 nf=30 ad=21.75 as=23.2 pd=8.7 ps=19.28
xmp y gp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.3 nf=30 ad=21.75 as=23.2 pd=8.7 ps=19.28

* split feedback, tap at rf2
xrf2 in tap sky130_fd_pr__res_generic_po w=8 l=2
xrf1 tap y sky130_fd_pr__res_generic_po w=2 l=30

* mp reference, 1/36 of mp
xmpr vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.17 l=0.3 nf=1 ad=1.21 as=1.21 pd=8.92 ps=8.92
.ends
