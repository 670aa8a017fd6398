iip3 bench sample on a cubic behavioural amplifier
.param amplitude=6.3246m
vtone1 gen tone2 dc 0 sin(0 {amplitude} 850meg)
vtone2 tone2 0 dc 0 sin(0 {amplitude} 900meg)
rsource gen in 50
rinput in 0 50
bamp out 0 v = 4*v(in) - 160*v(in)*v(in)*v(in)
rload out 0 1k

.control
set num_threads=1
tran 5p 60n
write iip3_lo.raw v(gen) v(out)
alterparam amplitude=20m
reset
tran 5p 60n
write iip3_hi.raw v(gen) v(out)
.endc
.end
