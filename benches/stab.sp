abaxo stab: two-port S-parameters for mu, swept past the 10 GHz row edge to 20 GHz
.include cells/abaxo_lna.spice

vdd vdd 0 {vdd}
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 p1 in 10n
cpad in 0 200f
xdut in out vdd 0 abaxo_lna
cload out 0 250f
cblock2 out p2 10n
vport2 p2 0 dc 0 ac 1 portnum 2 z0 50

.control
* a decade sweep ends on its stop only when the start lies whole decades below it, so it
* starts at 2 MHz to take in 20 GHz; the row reads 10 MHz to 10 GHz, and 10 to 20 GHz is printed
sp dec 40 2meg 20g
write stab.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
