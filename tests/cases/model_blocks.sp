model bench sample: rc input, a cubic between the input and two poles, two white noise sources
.param amplitude=0
vtone1 gen mid dc 0 ac 1 sin(0 {amplitude} 850meg)
vtone2 mid 0 dc 0 sin(0 {amplitude} 900meg)
rsource gen port 50 noisy=0
cblock port in 10n
cpad in 0 200f

* 60 ohm and 700 fF at in; the resistor's thermal noise is the noise current
rin in 0 60
cin in 0 700f

* x carries no current, so rvoltage's thermal noise is a pure noise voltage
ebuffer drive 0 in 0 1
rvoltage drive x 100

* gain -8, third-order intercept 0.2 V peak at x, poles at 2 and 5 GHz
bcubic core 0 v = -8*(v(x) - 4/(3*0.2*0.2)*v(x)*v(x)*v(x))
rpole1 core pole1 100 noisy=0
cpole1 pole1 0 795.7747f
epole drive2 0 pole1 0 1
rpole2 drive2 pole2 100 noisy=0
cpole2 pole2 0 318.3099f
eout out 0 pole2 0 1
cload out 0 250f

.control
set num_threads=1
ac lin 25 0.4g 1.6g
write ac.raw v(gen) v(port) v(in) v(out)
noise v(out) vtone1 lin 25 0.4g 1.6g
setplot noise1
write noise.raw inoise_spectrum
* -35 dBm available per tone
alterparam amplitude=11.2468m
reset
tran 10p 240n 198n 10p
write tone.raw v(gen) v(out)
.endc
.end
