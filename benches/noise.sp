abaxo noise: noise figure against a noiseless 50 ohm source
.include cells/abaxo_lna.spice

vdd vdd 0 {vdd}
vgen gen 0 dc 0 ac 1
* noiseless source: F = 1 + inoise^2 / (4 k 290 K 50 ohm) in abaxo.noise
rsource gen port 50 noisy=0
cblock port in 10n
cpad in 0 200f
xdut in out vdd 0 abaxo_lna
cload out 0 250f

.control
noise v(out) vgen dec 40 100meg 10g
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
