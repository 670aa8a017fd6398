.subckt lna_match in tap y gp vbp vdd vss

* inverter
xmn y in vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.25 nf=30 ad=21.75 as=23.2 pd=8.7 ps=19.28 $ 21 mS of the 31 mS match; l=0.25 keeps its gds off y
xmp y gp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.3 nf=30 ad=21.75 as=23.2 pd=8.7 ps=19.28 $ reuses mn's current for 10 mS more; l=0.3 for gds

* split feedback
xrf2 in tap sky130_fd_pr__res_generic_po w=8 l=1.6 $ 9.7 ohm: tap at 0.8 of the pad, rf2 noise small after avc - 1
xrf1 tap y sky130_fd_pr__res_generic_po w=2 l=30 $ 744 ohm: main gain near -14.5 with rin still at 50 ohm

* mp reference
xmpr vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.17 l=0.3 nf=1 ad=1.21 as=1.21 pd=8.92 ps=8.92 $ 1/36 of mp, 1.8 mA from 50 uA
.ends
