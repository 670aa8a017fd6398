iip3 bench sample on a cubic between two 1 GHz poles
.param amplitude=3.5566m
vtone1 gen tone2 dc 0 sin(0 {amplitude} 850meg)
vtone2 tone2 0 dc 0 sin(0 {amplitude} 900meg)
rsource gen in 50
rinput in 0 50

* the poles set the IM3 products apart from each other and from the sums 2 f1 + f2 and f1 + 2 f2
ebuffer drive 0 in 0 1
rpole1 drive u 100
cpole1 u 0 1.59155p
bamp core 0 v = 4*v(u) - 160*v(u)*v(u)*v(u)
rpole2 core out 100
cpole2 out 0 1.59155p

.control
set num_threads=1
tran 2p 240n 198n 2p
write iip3_lo.raw v(gen) v(out)
alterparam amplitude=11.247m
reset
tran 2p 240n 198n 2p
write iip3_hi.raw v(gen) v(out)
.endc
.end
