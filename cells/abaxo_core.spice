.subckt abaxo_core in out ib_inv ib_m2 ib_m3 ib_pu ib_cas ib_buf vdd vss
xmatch in tap y gp ib_inv vdd vss lna_match
xcancel g2 g3 g4 s ib_m2 ib_m3 ib_pu ib_cas vdd vss lna_cancel
xbuffer gb gs out ib_buf vbs vdd vss lna_buffer

* couplings
xcbp in gp ib_inv vss lna_gatebias cw=32 cl=32 rw=0.69 rl=45
xcb2 tap g2 ib_m2 vss lna_gatebias cw=45 cl=45 rw=0.69 rl=45
xcb3 y g3 ib_m3 vss lna_gatebias cw=22 cl=22 rw=0.69 rl=45
xcbb s gb ib_buf vss lna_gatebias cw=25 cl=25 rw=0.69 rl=45

* mirror filters
xcf4 vdd g4 ib_pu vss lna_gatebias cw=32 cl=32 rw=0.35 rl=55
xcfs vss gs vbs vss lna_gatebias cw=32 cl=32 rw=0.35 rl=55

xwires in tap y s out vss abaxo_wires
.ends
