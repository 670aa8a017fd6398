abaxo ac: gain from the pad and S11 at the source
.include cells/abaxo_lna.spice

vdd vdd 0 {vdd}
vgen gen 0 dc 0 ac 1
rsource gen port 50 noisy=0
cblock port in 10n
cpad in 0 200f
xdut in out vdd 0 abaxo_lna
cload out 0 250f

.control
ac dec 40 100meg 10g
write ac.raw v(gen) v(port) v(in) v(xdut.xcore.s) v(out)
.endc
.end
