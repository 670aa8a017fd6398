.subckt lna_match in tap y gp vbp vdd vss

* inverter
xmn y in vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.2 nf=60 ad=21.75 as=22.475 pd=17.4 ps=22.98 $ 27 mS of the 39 mS match; l=0.2 for gm per gate area at the pad, go 1.2 mS
xmp y gp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.25 nf=60 ad=21.75 as=22.475 pd=17.4 ps=22.98 $ reuses mn's current for 12.5 mS more

* split feedback
xrf2 in tap sky130_fd_pr__res_generic_po w=30 l=6 $ 9.7 ohm: tap at 0.8 of the pad, rf2 noise small after avc - 1
xrf1 tap y sky130_fd_pr__res_generic_po w=2 l=25 $ 620 ohm: lowers the distortion-cancel gain to 11.4

* mp reference
xmpr vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=0.25 nf=2 ad=0.4495 as=0.899 pd=0.58 ps=4.26 $ 1/48.4 of mp, 2.2 mA from 50 uA
.ends
