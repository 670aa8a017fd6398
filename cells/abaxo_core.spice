.subckt abaxo_core in out ib_inv ib_m2 ib_m3 ib_pu ib_cas ib_buf vdd vss
xmatch in tap y gp ib_inv vdd vss lna_match
xcancel g2 g3 g4 s ib_m2 ib_m3 ib_pu ib_cas vdd vss lna_cancel
xbuffer gb gs out ib_buf vbs vdd vss lna_buffer

* couplings, 21.7 kohm each
xcbp in gp ib_inv vss lna_gatebias cw=45 cl=45 rw=0.69 rl=45 $ 4.1 pF, corner 1.8 MHz
xcb2 tap g2 ib_m2 vss lna_gatebias cw=85 cl=85 rw=0.69 rl=45 $ 14.5 pF: 0.97 of the tap reaches m2's gate
xcb3 y g3 ib_m3 vss lna_gatebias cw=22 cl=22 rw=0.69 rl=45 $ 1 pF, corner 7.5 MHz
xcbb s gb ib_buf vss lna_gatebias cw=35 cl=35 rw=0.69 rl=45 $ 2.5 pF, corner 3 MHz

* mirror filters, 55.7 kohm and 2.1 pF, corner 1.4 MHz
xcf4 vdd g4 ib_pu vss lna_gatebias cw=32 cl=32 rw=0.35 rl=55
xcfs vss gs vbs vss lna_gatebias cw=32 cl=32 rw=0.35 rl=55

* estimated wiring, dropped once the core is drawn
xwires in tap y s out vss abaxo_wires
.ends
