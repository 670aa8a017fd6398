abaxo startup: supply ramps from 0 V, no RF source
.include cells/abaxo_wires.spice
.include cells/abaxo_core.spice
.include cells/abaxo_lna.spice

.param ramp=10u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
rsource 0 port 50
cblock port in 10n
cpad in 0 200f
xdut in out vdd 0 abaxo_lna
cload out 0 250f

.control
tran 0.1u 30u 0 1u
meas tran idd_fast avg i(vdd) from=28u to=30u
let idd_ma = -idd_fast * 1e3
echo "idd_ma = $&idd_ma"
alterparam ramp=1m
reset
tran 1u 1.1m 0 1u
meas tran idd_slow avg i(vdd) from=1.09m to=1.1m
let idd_ma = -idd_slow * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
