stab bench sample on a network whose mu is least at the band edges
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 1 portnum 2 z0 50
rshunt1 p1 0 200
rshunt2 p2 0 300

* the inductive branch carries below 10 MHz and the capacitive one toward 20 GHz,
* so mu falls at both ends: lower below 10 MHz and above 10 GHz than inside the row
lpath p1 a 2u
rpath1 a p2 5
cpath p1 b 0.2p
rpath2 b p2 5

.control
set num_threads=1
sp dec 40 2meg 20g
write stab.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
