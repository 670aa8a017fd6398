.subckt lna_match in tap y gp vbp vdd vss

* inverter
xmn y in vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.2 nf=60 ad=21.75 as=22.475 pd=17.4 ps=22.98 $ 25 mS of the 36 mS match; l=0.2 for gm per gate area at the pad, go 1.2 mS
xmp y gp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.25 nf=60 ad=21.75 as=22.475 pd=17.4 ps=22.98 $ reuses mn's current for 11.6 mS more

* split feedback
xrf2 in tap sky130_fd_pr__res_generic_po w=30 l=6 $ 9.7 ohm: tap at 0.8 of the pad, rf2 noise small after avc - 1
xrf1 tap y sky130_fd_pr__res_generic_po w=2 l=30 $ 744 ohm: main gain near -13.5 with rin still at 50 ohm

* mp reference
xmpr vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.7 l=0.25 nf=2 ad=0.5365 as=1.073 pd=0.58 ps=4.86 $ 1/40.5 of mp, 1.9 mA from 50 uA
.ends
