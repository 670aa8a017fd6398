.subckt lna_buffer g gs out vbg vbs vdd vss

* follower in its own p-well, and its sink
xmf vdd g out out sky130_fd_pr__nfet_01v8_lvt w=144 l=0.18 nf=48 ad=20.88 as=21.75 pd=13.92 ps=20.5 $ 28 mS, far below the 400 ohm of 250 fF at 1.6 GHz
xms out gs vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.3 nf=32 ad=23.2 as=24.65 pd=9.28 ps=19.86 $ lvt keeps out, and so the follower's gate, low

* one current sets both levels: follower replica over the sink reference
xmfr vbg vbg vbs vbs sky130_fd_pr__nfet_01v8_lvt w=60 l=0.18 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32 $ wide, so vbg stays 280 mV under the rail at ss_cold
xmsr vbs vbs vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ 1/40 of the sink, 2 mA from 50 uA
.ends
