.subckt abaxo_core in out ib_inv ib_m2 ib_m3 ib_pu ib_cas ib_buf vdd vss
xmatch in tap y gp ib_inv vdd vss lna_match
xcancel g2 g3 g4 s ib_m2 ib_m3 ib_pu ib_cas vdd vss lna_cancel
xbuffer gb gs out ib_buf vbs vdd vss lna_buffer

* couplings, 21.7 kohm each
xcbp in gp ib_inv vss lna_gatebias_inv $ 4.1 pF, corner 1.8 MHz
xcb2 tap g2 ib_m2 vss lna_gatebias_m2 $ 14.5 pF: 0.97 of the tap reaches m2's gate
xcb3 y g3 ib_m3 vss lna_gatebias_m3 $ 1 pF, corner 7.5 MHz
xcbb s gb ib_buf vss lna_gatebias_buf $ 2.5 pF, corner 3 MHz

* mirror filters, 55.7 kohm and 2.1 pF, corner 1.4 MHz
xcf4 vdd g4 ib_pu vss lna_gatebias_mirror
xcfs vss gs vbs vss lna_gatebias_mirror
.ends

* gate-bias networks, one for each use

* mp's gate, 4.1 pF
.subckt lna_gatebias_inv in gate vb vss
xc1 in gate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=30
xc2 in gate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=30
xc3 in gate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=30
xr vb gate vss sky130_fd_pr__res_high_po w=0.69 l=45
.ends

* m2's gate, 14.5 pF
.subckt lna_gatebias_m2 in gate vb vss
xc1 in gate sky130_fd_pr__cap_mim_m3_1 w=29.86 l=30
xc2 in gate sky130_fd_pr__cap_mim_m3_1 w=29.86 l=30
xc3 in gate sky130_fd_pr__cap_mim_m3_1 w=29.86 l=30
xc4 in gate sky130_fd_pr__cap_mim_m3_1 w=29.86 l=30
xc5 in gate sky130_fd_pr__cap_mim_m3_1 w=29.86 l=30
xc6 in gate sky130_fd_pr__cap_mim_m3_1 w=29.86 l=30
xc7 in gate sky130_fd_pr__cap_mim_m3_1 w=29.86 l=30
xc8 in gate sky130_fd_pr__cap_mim_m3_1 w=29.86 l=30
xr vb gate vss sky130_fd_pr__res_high_po w=0.69 l=45
.ends

* m3's gate, 1 pF
.subckt lna_gatebias_m3 in gate vb vss
xc1 in gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xr vb gate vss sky130_fd_pr__res_high_po w=0.69 l=45
.ends

* the buffer's gate, 2.5 pF
.subckt lna_gatebias_buf in gate vb vss
xc1 in gate sky130_fd_pr__cap_mim_m3_1 w=20.32 l=30
xc2 in gate sky130_fd_pr__cap_mim_m3_1 w=20.32 l=30
xr vb gate vss sky130_fd_pr__res_high_po w=0.69 l=45
.ends

* mirror gate filter, 2.1 pF and 55.7 kohm
.subckt lna_gatebias_mirror in gate vb vss
xc1 in gate sky130_fd_pr__cap_mim_m3_1 w=16.97 l=30
xc2 in gate sky130_fd_pr__cap_mim_m3_1 w=16.97 l=30
xr vb gate vss sky130_fd_pr__res_high_po w=0.35 l=55
.ends
