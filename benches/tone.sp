abaxo tone: whole circuit amplifies a 1 GHz tone
.include cells/abaxo_wires.spice
.include cells/abaxo_core.spice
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
op
let i3 = @m.xdut.xcore.xcancel.xm3.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let i2 = @m.xdut.xcore.xcancel.xm2.msky130_fd_pr__nfet_01v8[id] * 1e3
let i4 = @m.xdut.xcore.xcancel.xm4.msky130_fd_pr__pfet_01v8[id] * 1e3
let iinv = @m.xdut.xcore.xmatch.xmn.msky130_fd_pr__nfet_01v8[id] * 1e3
echo "i3_ma = $&i3"
echo "i2_ma = $&i2"
echo "i4_ma = $&i4"
echo "i_inverter_ma = $&iinv"
tran 5p 10n 2n 5p
write tone.raw v(in) v(out) i(vdd)
.endc
.end
