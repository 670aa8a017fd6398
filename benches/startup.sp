abaxo startup: supply ramps from 0 V, no RF source
.include cells/abaxo_lna.spice

.param ramp=10u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
rsource 0 port 50
cblock port in 10n
cpad in 0 200f
xdut in out vdd 0 abaxo_lna
cload out 0 250f

.control
* only the settled end of each ramp is kept, so the mean is the settled current
tran 0.1u 30u 28u 1u
let idd_ma = -mean(i(vdd)) * 1e3
echo "idd_ma = $&idd_ma"
alterparam ramp=1m
reset
tran 1u 1.1m 1.09m 1u
let idd_ma = -mean(i(vdd)) * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
