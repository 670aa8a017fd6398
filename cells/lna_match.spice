.subckt lna_match in tap y gp vbp vdd vss

* inverter
xmn y in vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.2 nf=30 ad=21.75 as=23.2 pd=8.7 ps=19.28 $ 27 mS of the 39 mS match; l=0.2 for gm per gate area at the pad, go 1.2 mS
xmp y gp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.25 nf=30 ad=21.75 as=23.2 pd=8.7 ps=19.28 $ reuses mn's current for 12.5 mS more

* split feedback
xrf2 in tap sky130_fd_pr__res_generic_po w=8 l=1.6 $ 9.7 ohm: tap at 0.8 of the pad, rf2 noise small after avc - 1
xrf1 tap y sky130_fd_pr__res_generic_po w=2 l=25 $ 620 ohm: cancel window 5.7 to 11.4 around gm2/gm3 = 7.6

* mp reference
xmpr vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=0.25 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ 1/48 of mp, 2.2 mA from 50 uA
.ends
