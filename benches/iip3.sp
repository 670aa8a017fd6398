abaxo iip3: two tones at 850 and 900 MHz, -45 and -35 dBm available per tone
.include cells/abaxo_lna.spice
.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear maxord=2

* tone amplitude a: -45 dBm available per tone is 3.5566 mV open circuit, -35 dBm 11.247 mV
.param a=3.5566m
vdd vdd 0 {vdd}
vtone1 gen mid dc 0 sin(0 {a} 850meg)
vtone2 mid 0 dc 0 sin(0 {a} 900meg)
rsource gen port 50
cblock port in 10n
cpad in 0 200f
xdut in out vdd 0 abaxo_lna
cload out 0 250f

.control
* the gate couplings at g3, gb, vc and s shift with the tones for about 150 ns, so ten
* 20 ns periods run before the record; the raw starts 2 ns early so that the last two
* whole periods, 200 to 240 ns, lie inside it
tran 2p 240n 198n 2p
write iip3_lo.raw v(gen) v(out)
alterparam a=11.247m
reset
tran 2p 240n 198n 2p
write iip3_hi.raw v(gen) v(out)
.endc
.end
