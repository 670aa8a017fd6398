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
