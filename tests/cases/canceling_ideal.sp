canceling path as an ideal small-signal model, noise at 1 GHz and 290 K
.param rs=50 rf1=350 rf2=20 gmi=20.6m go=0.1m gm3=20m gs_rest=0 gamma_i=1 gamma_2=1 gamma_3=1
.param avc=4.5
.param gm2={avc*gm3}

vgen gen 0 dc 0 ac 1
rsource gen x {rs} noisy=0
rf2 x tap {rf2}
rf1 tap y {rf1}

* each device's channel noise is the noise current of 1/(gamma gm), shorted by a sense
* source and copied into the drain; its distortion current would enter at the same node
gmi y 0 x 0 {gmi}
gout y 0 y 0 {go}
vmi_sense nmi 0 0
rmi_noise nmi 0 {1/(gamma_i*gmi)}
fmi_noise y 0 vmi_sense 1

gm2 s 0 tap 0 {gm2}
vm2_sense nm2 0 0
rm2_noise nm2 0 {1/(gamma_2*gm2)}
fm2_noise s 0 vm2_sense 1

gm3 0 s y s {gm3}
grest s 0 s 0 {gs_rest}
vm3_sense nm3 0 0
rm3_noise nm3 0 {1/(gamma_3*gm3)}
fm3_noise s 0 vm3_sense 1

.control
set num_threads=1
option temp=16.85
noise v(s) vgen lin 1 1g 1g 1
echo "begin noise"
print all
echo "end"
.endc
.end
