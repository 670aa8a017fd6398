abaxo iip3: two tones at 850 and 900 MHz, two levels 10 dB apart
.include cells/abaxo_lna.spice
.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear maxord=2

* tone amplitude a: -40 dBm available per tone is 6.325 mV open circuit
.param a=6.325m
vdd vdd 0 {vdd}
vtone1 gen mid dc 0 sin(0 {a} 850meg)
vtone2 mid 0 dc 0 sin(0 {a} 900meg)
rsource gen port 50
cblock port in 10n
cpad in 0 200f
xdut in out vdd 0 abaxo_lna
cload out 0 250f

.control
* the first 20 ns settle the couplings; the record is the last two 20 ns periods
tran 2p 60n 20n 2p
write iip3_lo.raw v(gen) v(out)
alterparam a=20m
reset
tran 2p 60n 20n 2p
write iip3_hi.raw v(gen) v(out)
.endc
.end
