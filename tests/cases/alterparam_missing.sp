alterparam of a parameter that the deck does not define
.param rload=1k
v1 a 0 dc 1
r1 a 0 {rload}

.control
alterparam rmissing=2k
reset
op
print i(v1)
.endc
.end
