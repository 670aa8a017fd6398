.subckt lna_buffer g gs out vbg vbs vdd vss

* follower in its own p-well
xmf vdd g out out sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=48 ad=17.4 as=18.125 pd=13.92 ps=19.5
xms out gs vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16 ad=11.6 as=13.05 pd=4.64 ps=16.5

* one current sets both levels: follower replica over the sink reference
xmfr vbg vbg vbs vbs sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsr vbs vbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
