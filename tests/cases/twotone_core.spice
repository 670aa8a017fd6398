* two-tone bench sample: abaxo_core as a 50 ohm input, a 1 GHz pole and a cubic, lna_bias as loads
.subckt abaxo_core in out ib_inv ib_m2 ib_m3 ib_pu ib_cas ib_buf vdd vss
rinput in vss 50
ebuffer drive vss in vss 1
rpole drive u 100
cpole u vss 1.59155p
bamp out vss v = 4*v(u) - 160*v(u)*v(u)*v(u)
.ends

.subckt lna_bias ib_inv ib_m2 ib_m3 ib_pu ib_cas ib_buf vdd vss
rinv ib_inv vss 10k
rm2 ib_m2 vss 10k
rm3 ib_m3 vss 10k
rpu ib_pu vss 10k
rcas ib_cas vss 10k
rbuf ib_buf vss 10k
rsupply vdd vss 1k
.ends
