.subckt abaxo_core in out ib_inv ib_m2 ib_m3 ib_pu ib_cas ib_buf vdd vss
xmatch in tap y gp ib_inv vdd vss lna_match
xcancel g2 g3 g4 s ib_m2 ib_m3 vb4 ib_pu ib_cas vdd vss lna_cancel
xbuffer gb gs out ib_buf vbs vdd vss lna_buffer

* couplings, 21.7 kohm each
xcbp in gp ib_inv vss lna_gatebias_inv $ 4.1 pF, corner 1.8 MHz
xcb2 tap g2 ib_m2 vss lna_gatebias_m2 $ 14.5 pF: 0.97 of the tap reaches m2's gate
xcb3 y g3 ib_m3 vss lna_gatebias_m3 $ 1 pF, corner 7.5 MHz
xcbb s gb ib_buf vss lna_gatebias_buf $ 2.5 pF, corner 3 MHz

* mirror filters, 55.7 kohm and 2.1 pF, corner 1.4 MHz
xcf4 vdd g4 vb4 vss lna_gatebias_mirror
xcfs vss gs vbs vss lna_gatebias_mirror
.ends
