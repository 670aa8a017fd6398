.subckt lna_cancel g2 g3 g4 s vb2 vb3 vb4 ibs ibc vdd vss

* m2 and its cascoded reference
xm2 d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=160 ad=58 as=58.725 pd=46.4 ps=51.98 $ 72 mS at 6.1 mA; narrow, so the tap and d2 carry little capacitance at 1.6 GHz
xm2r d2r vb2 vss vss sky130_fd_pr__nfet_01v8 w=6.61 l=0.15 nf=3 ad=1.2779 as=1.2779 pd=3.3633 ps=3.3633 $ 2.2 um fingers in m2's bin, 6.1 mA from 100 uA
xm2rc vb2 vc d2r vss sky130_fd_pr__nfet_01v8 w=6.61 l=0.15 nf=3 ad=1.2779 as=1.2779 pd=3.3633 ps=3.3633 $ holds d2r at m2's drain level, so the copy is exact

* m2c cascode
xm2c s vc d2 vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=160 ad=58 as=58.725 pd=46.4 ps=51.98 $ as m2, so its vdsat matches and d2 sits low

* m2c gate level
xm2cr ibc ibc vcm vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ m2c's density at 25 uA
xrcm vcm vss vss sky130_fd_pr__res_high_po w=0.69 l=26 $ 12.8 kohm: 0.32 V, so the narrow m2 keeps 110 mV above saturation at ss_cold
xrvc ibc vc vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 31 kohm with xcvc, cascode gate quiet above 1 MHz
xcvc vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, holds vc at rf ground

* m3 follower in its own p-well
xm3 vdd g3 s s sky130_fd_pr__nfet_01v8_lvt w=50 l=0.2 nf=20 ad=7.25 as=7.975 pd=5.8 ps=11.38 $ 10.9 mS at 0.94 mA; wide for a low vgs, which leaves s its swing at 1.62 V

* m3 gate level
xm3r vb3 vb3 vr3 vr3 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 nf=2 ad=0.725 as=1.45 pd=0.58 ps=6.16 $ two fingers of m3 at 78 uA; m3 at the same vgs and its higher vds carries 0.94 mA
xrs vr3 vss vss sky130_fd_pr__res_high_po w=0.69 l=22 $ 10.8 kohm: s near 0.61 V at ss_cold
xm3d vr3 vr3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 nf=2 ad=0.348 as=0.696 pd=0.58 ps=3.56 $ takes over from xrs when hot, so ib_m3's feed stays saturated at 105 c

* m4 pull-up
xm4 s g4 vdd vdd sky130_fd_pr__pfet_01v8 w=210 l=0.3 nf=42 ad=30.45 as=31.9 pd=12.18 ps=22.76 $ carries all of m2's current that m3 does not

* m4 gate servo
* The servo holds s at vr3, so m3 copies its replica and m2's mirror error only moves m4's gate.
xrsn s sn vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 31 kohm, keeps the pair's gate off s at rf
xstr ibs ibs vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74 $ low density, so the tail keeps its headroom
xst tail ibs vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74
xsa na sn tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74 $ lvt, so the tail keeps its headroom over s at 1.62 v
xsb vb4 vr3 tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
xsla na na vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
xslb vb4 na vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16 $ weak inversion, so vb4 reaches 0.19 v at ss_cold
.ends
