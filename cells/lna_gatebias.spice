.subckt lna_gatebias in gate vb vss cw=20 cl=20 rw=0.69 rl=40
xc in gate sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}
xr vb gate vss sky130_fd_pr__res_high_po w={rw} l={rl}
.ends
