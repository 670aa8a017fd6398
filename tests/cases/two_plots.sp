one raw file with a transient plot and two ac plots
v1 a 0 dc 0 ac 1 sin(0 1 1meg)
r1 a b 1k
r2 b 0 1k

.control
set num_threads=1
tran 10n 2u
write plots.raw v(a)
set appendwrite
ac lin 5 1k 5k
write plots.raw v(a) v(b)
alter r2 3k
ac lin 5 1k 5k
write plots.raw v(a) v(b)
.endc
.end
