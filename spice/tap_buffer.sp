.subckt tap_buffer vdd vss in out
* kit INVx2 size, about 0.8 fF of gate on a ring node that carries hundreds of fF
Np out in vdd vdd pmos_lvt L=20n nfin=6
Nn out in vss vss nmos_lvt L=20n nfin=6
.ends
