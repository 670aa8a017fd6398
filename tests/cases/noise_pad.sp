matched 3 dB pad at 290 K and 400 K
vgen gen 0 dc 0 ac 1
rsource gen in 50 noisy=0
rseries1 in mid 8.5499
rshunt mid 0 141.93
rseries2 mid out 8.5499
rload out 0 50 noisy=0

* the circuit temperature sets the pad's noise temperature, so it is stepped
* with option temp; an instance temp=16.85 read as 317 K at the default 27 C
.control
set num_threads=1
option temp=16.85
noise v(out) vgen lin 3 0.4g 1.6g
setplot noise1
write pad_290k.raw frequency inoise_spectrum
option temp=126.85
noise v(out) vgen lin 3 0.4g 1.6g
setplot noise3
write pad_400k.raw frequency inoise_spectrum
.endc
.end
