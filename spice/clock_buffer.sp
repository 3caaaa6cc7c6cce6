.subckt clock_buffer vdd vss in en out

* gate: nand of the tap and en, so en low holds out low
Np1 b1 in vdd vdd pmos_lvt L=20n nfin=2 $ light load on tap c, like one sample flop clock
Npe1 b1 en vdd vdd pmos_lvt L=20n nfin=2 $ as the tap device
Nn1 b1 in s1 vss nmos_lvt L=20n nfin=4 $ stacked pair, twice the fins for the inverter's pull-down
Nne1 s1 en vss vss nmos_lvt L=20n nfin=4 $ stacked pair, twice the fins for the inverter's pull-down
Nn2 b2 b1 vss vss nmos_lvt L=20n nfin=7 $ taper of about 3.5
Np2 b2 b1 vdd vdd pmos_lvt L=20n nfin=7 $ taper of about 3.5
Nn3 b3 b2 vss vss nmos_lvt L=20n nfin=24 $ taper of about 3.5
Np3 b3 b2 vdd vdd pmos_lvt L=20n nfin=24 $ taper of about 3.5
Nn4 out b3 vss vss nmos_lvt L=20n nfin=84 $ 200 fF tile load with a 35 ps edge at typical
Np4 out b3 vdd vdd pmos_lvt L=20n nfin=84 $ 200 fF tile load with a 35 ps edge at typical

* wire load
Cw_b1 b1 vss {0.15f*cap_scale*wire_scale}
Cw_s1 s1 vss {0.15f*cap_scale*wire_scale}
Cw_b2 b2 vss {0.15f*cap_scale*wire_scale}
Cw_b3 b3 vss {0.15f*cap_scale*wire_scale}
.ends clock_buffer
