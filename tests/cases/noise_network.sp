noise bench sample on an rc network
vgen gen 0 dc 0 ac 1
rsource gen in 50 noisy=0
cseries in out 2p
rshunt out 0 1k

.control
set num_threads=1
option temp=16.85
noise v(out) vgen lin 97 0.1g 2.1g
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
