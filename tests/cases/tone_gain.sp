tone bench sample on a linear behavioural amplifier
vdd vdd 0 dc 1.8
vgen gen 0 dc 0 sin(0 10m 1g 0.5n)
rsource gen in 50
rinput in 0 50
bamp out 0 v = 0.3 + 5*v(in)
rload out 0 1k
bsupply vdd 0 i = 10m + 0.4*v(in)

.control
set num_threads=1
tran 5p 20.5n
write tone.raw v(in) v(out) i(vdd)
.endc
.end
