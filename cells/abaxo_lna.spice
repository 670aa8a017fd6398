.subckt abaxo_lna in out vdd vss
xcore in out ib_inv ib_m2 ib_m3 ib_pu ib_cas ib_buf vdd vss abaxo_core
xbias ib_inv ib_m2 ib_m3 ib_pu ib_cas ib_buf vdd vss lna_bias
.ends
