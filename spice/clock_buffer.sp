.subckt clock_buffer vdd vss in out

Nn1 b1 in vss vss nmos_lvt L=20n nfin=2 $ light load on tap c, like one sample flop clock
Np1 b1 in vdd vdd pmos_lvt L=20n nfin=2 $ light load on tap c, like one sample flop clock
Nn2 b2 b1 vss vss nmos_lvt L=20n nfin=7 $ taper of about 3.5
Np2 b2 b1 vdd vdd pmos_lvt L=20n nfin=7 $ taper of about 3.5
Nn3 b3 b2 vss vss nmos_lvt L=20n nfin=24 $ taper of about 3.5
Np3 b3 b2 vdd vdd pmos_lvt L=20n nfin=24 $ taper of about 3.5
Nn4 out b3 vss vss nmos_lvt L=20n nfin=84 $ 200 fF tile load with a 35 ps edge at typical
Np4 out b3 vdd vdd pmos_lvt L=20n nfin=84 $ 200 fF tile load with a 35 ps edge at typical

* wire load
Cw_b1 b1 vss {0.15f*cap_scale*wire_scale}
Cw_b2 b2 vss {0.15f*cap_scale*wire_scale}
Cw_b3 b3 vss {0.15f*cap_scale*wire_scale}
.ends clock_buffer
