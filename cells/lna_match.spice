.subckt lna_match in tap y gp vbp vdd vss

* inverter
xmn y in vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.2 nf=60 ad=21.75 as=22.475 pd=17.4 ps=22.98 $ 27 mS of the 39 mS match; l=0.2 for gm per gate area at the pad, go 1.2 mS
xmp y gp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.25 nf=60 ad=21.75 as=22.475 pd=17.4 ps=22.98 $ reuses mn's current for 12.5 mS more

* split feedback
xrf2 in tap sky130_fd_pr__res_generic_po w=36 l=6 $ 8.0 ohm: tap at 0.83 of the pad, rf2 noise small after avc - 1
xrf1 tap y sky130_fd_pr__res_generic_po w=2 l=31 $ 769 ohm: main gain of -15, which divides the noise of m2, m4 and the buffer

* mp reference
xmpr vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.99 l=0.25 nf=1 ad=0.8671 as=0.8671 pd=6.56 ps=6.56 $ one finger at the top of mp's 2 to 3 um bin, 2.4 mA from 50 uA
.ends
