abaxo tone: whole circuit amplifies a 1 GHz tone
.include cells/abaxo_lna.spice

vdd vdd 0 {vdd}
* -30 dBm available: 20 mV open-circuit amplitude
vgen gen 0 dc 0 sin(0 20m 1g)
rsource gen port 50
cblock port in 10n
cpad in 0 200f
xdut in out vdd 0 abaxo_lna
cload out 0 250f

.control
tran 5p 10n 2n 5p
write tone.raw v(in) v(out) i(vdd)
.endc
.end
