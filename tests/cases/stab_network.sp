stab bench sample on an unsymmetric resonant network
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 1 portnum 2 z0 50
rshunt1 p1 0 200
lseries p1 a 2n
cseries a b 1.407p
rseries b p2 5
rshunt2 p2 0 300

.control
set num_threads=1
sp lin 100 10meg 10g
write stab.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
