* mos operating-point sweep for the device table

.include corner.spice

* pfets see the mirrored gate and drain levels
vgs g 0 dc 0.9
vds d 0 dc 0.65
egp gp 0 g 0 -1
edp dp 0 d 0 -1

* 20 um in four 5 um fingers, inner diffusions shared
xn15 d g 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn18 d g 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xp15 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xp18 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xl15 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xl18 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=8
save @m.xn15.msky130_fd_pr__nfet_01v8[id] @m.xn15.msky130_fd_pr__nfet_01v8[gm] @m.xn15.msky130_fd_pr__nfet_01v8[gds] @m.xn15.msky130_fd_pr__nfet_01v8[gmbs] @m.xn15.msky130_fd_pr__nfet_01v8[vth] @m.xn15.msky130_fd_pr__nfet_01v8[vdsat] @m.xn15.msky130_fd_pr__nfet_01v8[cgg] @m.xn15.msky130_fd_pr__nfet_01v8[cgs] @m.xn15.msky130_fd_pr__nfet_01v8[cgd] @m.xn15.msky130_fd_pr__nfet_01v8[cgso] @m.xn15.msky130_fd_pr__nfet_01v8[cgdo] @m.xn15.msky130_fd_pr__nfet_01v8[cgbo] @m.xn15.msky130_fd_pr__nfet_01v8[capbd] @m.xn15.msky130_fd_pr__nfet_01v8[capbs]
save @m.xn18.msky130_fd_pr__nfet_01v8[id] @m.xn18.msky130_fd_pr__nfet_01v8[gm] @m.xn18.msky130_fd_pr__nfet_01v8[gds] @m.xn18.msky130_fd_pr__nfet_01v8[gmbs] @m.xn18.msky130_fd_pr__nfet_01v8[vth] @m.xn18.msky130_fd_pr__nfet_01v8[vdsat] @m.xn18.msky130_fd_pr__nfet_01v8[cgg] @m.xn18.msky130_fd_pr__nfet_01v8[cgs] @m.xn18.msky130_fd_pr__nfet_01v8[cgd] @m.xn18.msky130_fd_pr__nfet_01v8[cgso] @m.xn18.msky130_fd_pr__nfet_01v8[cgdo] @m.xn18.msky130_fd_pr__nfet_01v8[cgbo] @m.xn18.msky130_fd_pr__nfet_01v8[capbd] @m.xn18.msky130_fd_pr__nfet_01v8[capbs]
save @m.xp15.msky130_fd_pr__pfet_01v8[id] @m.xp15.msky130_fd_pr__pfet_01v8[gm] @m.xp15.msky130_fd_pr__pfet_01v8[gds] @m.xp15.msky130_fd_pr__pfet_01v8[gmbs] @m.xp15.msky130_fd_pr__pfet_01v8[vth] @m.xp15.msky130_fd_pr__pfet_01v8[vdsat] @m.xp15.msky130_fd_pr__pfet_01v8[cgg] @m.xp15.msky130_fd_pr__pfet_01v8[cgs] @m.xp15.msky130_fd_pr__pfet_01v8[cgd] @m.xp15.msky130_fd_pr__pfet_01v8[cgso] @m.xp15.msky130_fd_pr__pfet_01v8[cgdo] @m.xp15.msky130_fd_pr__pfet_01v8[cgbo] @m.xp15.msky130_fd_pr__pfet_01v8[capbd] @m.xp15.msky130_fd_pr__pfet_01v8[capbs]
save @m.xp18.msky130_fd_pr__pfet_01v8[id] @m.xp18.msky130_fd_pr__pfet_01v8[gm] @m.xp18.msky130_fd_pr__pfet_01v8[gds] @m.xp18.msky130_fd_pr__pfet_01v8[gmbs] @m.xp18.msky130_fd_pr__pfet_01v8[vth] @m.xp18.msky130_fd_pr__pfet_01v8[vdsat] @m.xp18.msky130_fd_pr__pfet_01v8[cgg] @m.xp18.msky130_fd_pr__pfet_01v8[cgs] @m.xp18.msky130_fd_pr__pfet_01v8[cgd] @m.xp18.msky130_fd_pr__pfet_01v8[cgso] @m.xp18.msky130_fd_pr__pfet_01v8[cgdo] @m.xp18.msky130_fd_pr__pfet_01v8[cgbo] @m.xp18.msky130_fd_pr__pfet_01v8[capbd] @m.xp18.msky130_fd_pr__pfet_01v8[capbs]
save @m.xl15.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[gmbs] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[cgs] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[cgbo] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[capbd] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[capbs]
save @m.xl18.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl18.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl18.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl18.msky130_fd_pr__nfet_01v8_lvt[gmbs] @m.xl18.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xl18.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xl18.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xl18.msky130_fd_pr__nfet_01v8_lvt[cgs] @m.xl18.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xl18.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xl18.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xl18.msky130_fd_pr__nfet_01v8_lvt[cgbo] @m.xl18.msky130_fd_pr__nfet_01v8_lvt[capbd] @m.xl18.msky130_fd_pr__nfet_01v8_lvt[capbs]

alter vds dc=0.4
dc vgs 0 1.8 0.005
wrdata op_vds0.4.txt all

alter vds dc=0.65
dc vgs 0 1.8 0.005
wrdata op_vds0.65.txt all

alter vds dc=0.9
dc vgs 0 1.8 0.005
wrdata op_vds0.9.txt all
.endc

.end
