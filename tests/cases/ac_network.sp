ac bench sample on a resistor network behind a 5 pF DC block
vgen gen 0 dc 0 ac 1
rsource port gen 50
cblock port in 5p
rinput in shunt 100
cinput shunt 0 10p
rbias in 0 1meg
xdut in out network

* node s sits where the amplifier has it, two levels down
.subckt network in out
xcore in out stage
.ends
.subckt stage in out
es s 0 in 0 2
eout drive 0 in 0 4
rpole drive out 100
cpole out 0 1p
.ends

.control
set num_threads=1
ac lin 97 0.1g 2.1g
write ac.raw v(gen) v(port) v(in) v(xdut.xcore.s) v(out)
.endc
.end
