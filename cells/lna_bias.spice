.subckt lna_bias ib_inv ib_m2 ib_m3 ib_pu ib_cas ib_buf vdd vss

* beta multiplier
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ one unit, 6.25 uA at the current density of the outputs
xpk nbias pbias degen vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ four units, a ratio of 4
xr vdd degen sky130_fd_pr__res_generic_po w=1 l=212 $ 10.8 kohm sets 6.25 uA at tt
xna nmid_a nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long and wide, low vdsat under the cascode
xnac pbias cascode nmid_a vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short, so the stack fits under pbias at 1.62 V
xnb nmid_b nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xna
xnbc nbias cascode nmid_b vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xnac

* cascode gate
xpc cascode pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ half unit, 3 uA
xnd cascode cascode vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow and long, about 0.3 V above nbias

* start-up
* The pull-up is gated by nbias, so it is fully on only while the core is off and leaks well under 1 uA once the core runs.
xs2 start nbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, leaks under 0.2 uA at every corner
xs3 start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks far more than xs2 once nbias is up
xs1 pbias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, still overrides the xpref diode

* sourcing outputs
xom2 ib_m2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=2 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1 $ 16 units, 100 uA
xocas ib_cas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ 4 units, 25 uA
xom3 ib_m3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=2 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.1 $ 12.5 units, 78 uA, m3's current through its replica
xobuf ib_buf pbias vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=2 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 $ 8 units, 50 uA with 0.2 V across it

* sinking outputs
xoinv inv_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 8 units, 50 uA
xoinvc ib_inv cascode inv_mid vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 8 units, as xnbc
xopu pu_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 2 units, 12.5 uA
xopuc ib_pu cascode pu_mid vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 2 units, as xnbc

.ends lna_bias
