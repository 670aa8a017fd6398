.subckt lna_buffer g gs out vbg vbs vdd vss

* follower in its own p-well, and its sink
xmf vdd g out out sky130_fd_pr__nfet_01v8_lvt w=144 l=0.18 nf=48 ad=20.88 as=21.75 pd=13.92 ps=20.5 $ 28 mS, far below the 400 ohm of 250 fF at 1.6 GHz
xms out gs vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.3 nf=30 ad=17.4 as=18.56 pd=8.7 ps=17.28 $ lvt keeps out, and so the follower's gate, low; 120 um raises the overdrive and lowers its noise at out; 4 um fingers share xmsr's bin

* one current sets both levels: follower replica over the sink reference
xmfr vbg vbg vbs vbs sky130_fd_pr__nfet_01v8_lvt w=60 l=0.18 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32 $ wide, so vbg stays 280 mV under the rail at ss_cold
xmsr vbs vbs vss vss sky130_fd_pr__nfet_01v8_lvt w=3.08 l=0.3 nf=1 ad=0.8932 as=0.8932 pd=6.74 ps=6.74 $ one finger in the sink's 3.01 to 5 um bin, 1.96 mA from 50 uA
.ends
