* mos channel and flicker noise for the device table

.include corner.spice

vgs g 0 dc 0.9 ac 1
vds d 0 dc 0.65
egp gp 0 g 0 -1
edp dp 0 d 0 -1

* each drain group reads its noise current across 0.1 ohm, which is kept silent
rn dn d 0.1 noisy=0
rp dq dp 0.1 noisy=0

xn15 dn g 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn18 dn g 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xp15 dq gp 0 0 sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xp18 dq gp 0 0 sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xl15 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xl18 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
set numdgt=8

foreach vds_value 0.4 0.65 0.9
  alter vds dc=$vds_value
  foreach vgs_value 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 1.0 1.1 1.2 1.3 1.4
    alter vgs dc=$vgs_value
    op
    wrdata noise_op.txt v(g) v(d) v(dn) v(dq) @m.xn15.msky130_fd_pr__nfet_01v8[id] @m.xn15.msky130_fd_pr__nfet_01v8[gm] @m.xn15.msky130_fd_pr__nfet_01v8[gds] @m.xn18.msky130_fd_pr__nfet_01v8[id] @m.xn18.msky130_fd_pr__nfet_01v8[gm] @m.xn18.msky130_fd_pr__nfet_01v8[gds] @m.xp15.msky130_fd_pr__pfet_01v8[id] @m.xp15.msky130_fd_pr__pfet_01v8[gm] @m.xp15.msky130_fd_pr__pfet_01v8[gds] @m.xp18.msky130_fd_pr__pfet_01v8[id] @m.xp18.msky130_fd_pr__pfet_01v8[gm] @m.xp18.msky130_fd_pr__pfet_01v8[gds] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl18.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl18.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl18.msky130_fd_pr__nfet_01v8_lvt[gds]
    noise v(dn,dq) vgs dec 1 1e8 1e10 1
    setplot previous
    wrdata noise_spectra.txt all
    destroy all
  end
end
.endc

.end
