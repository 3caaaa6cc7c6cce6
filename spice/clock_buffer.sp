.subckt clock_buffer vdd vss in en out

* clock delay to the nand
* the nand sees the clock four loaded inverters late, so the latch has closed and settled before a rise gets through
Npd1 d1 in vdd vdd pmos_lvt L=20n nfin=1 $ min, light load on tap c
Nnd1 d1 in vss vss nmos_lvt L=20n nfin=1 $ min, light load on tap c
Npd2 d2 d1 vdd vdd pmos_lvt L=20n nfin=1 $ min
Nnd2 d2 d1 vss vss nmos_lvt L=20n nfin=1 $ min
Npd3 d3 d2 vdd vdd pmos_lvt L=20n nfin=1 $ min
Nnd3 d3 d2 vss vss nmos_lvt L=20n nfin=1 $ min
Npd4 ck d3 vdd vdd pmos_lvt L=20n nfin=2 $ drives the nand and the nor
Nnd4 ck d3 vss vss nmos_lvt L=20n nfin=2 $ drives the nand and the nor
Npl1 e1 d1 vdd vdd pmos_lvt L=20n nfin=3 $ dummy gate, doubles the stage delay
Nnl1 e1 d1 vss vss nmos_lvt L=20n nfin=3 $ dummy gate, doubles the stage delay
Npl2 e2 d2 vdd vdd pmos_lvt L=20n nfin=3 $ dummy gate, doubles the stage delay
Nnl2 e2 d2 vss vss nmos_lvt L=20n nfin=3 $ dummy gate, doubles the stage delay
Npl3 e3 d3 vdd vdd pmos_lvt L=20n nfin=3 $ dummy gate, doubles the stage delay
Nnl3 e3 d3 vss vss nmos_lvt L=20n nfin=3 $ dummy gate, doubles the stage delay

* latch open only while in and ck are both low
Npo1 so in vdd vdd pmos_lvt L=20n nfin=2 $ series pair, twice the fins
Npo2 open ck so vdd pmos_lvt L=20n nfin=2 $ series pair, twice the fins
Nno1 open in vss vss nmos_lvt L=20n nfin=1 $ min, light load on tap c
Nno2 open ck vss vss nmos_lvt L=20n nfin=1 $ min
Npob openb open vdd vdd pmos_lvt L=20n nfin=1 $ min, two latch gates
Nnob openb open vss vss nmos_lvt L=20n nfin=1 $ min, two latch gates

* enable latch
Nnt latch open en vss nmos_lvt L=20n nfin=1 $ min, light load on the enable line
Npt latch openb en vdd pmos_lvt L=20n nfin=1 $ min, light load on the enable line
Npl latchb latch vdd vdd pmos_lvt L=20n nfin=1 $ min
Nnl latchb latch vss vss nmos_lvt L=20n nfin=1 $ min
Npk keep latchb vdd vdd pmos_lvt L=20n nfin=1 $ min, keeper
Nnk keep latchb vss vss nmos_lvt L=20n nfin=1 $ min, keeper
Nnkt latch openb keep vss nmos_lvt L=20n nfin=1 $ min, keeper gate
Npkt latch open keep vdd pmos_lvt L=20n nfin=1 $ min, keeper gate
Nph held latchb vdd vdd pmos_lvt L=20n nfin=1 $ min, one nand input
Nnh held latchb vss vss nmos_lvt L=20n nfin=1 $ min, one nand input

* nand of the delayed clock and the held enable, then the taper
Np1 b1 ck vdd vdd pmos_lvt L=20n nfin=2 $ first stage of the taper
Npe1 b1 held vdd vdd pmos_lvt L=20n nfin=2 $ as the clock device
Nn1 b1 ck s1 vss nmos_lvt L=20n nfin=4 $ stacked pair, twice the fins for the inverter's pull-down
Nne1 s1 held vss vss nmos_lvt L=20n nfin=4 $ stacked pair, twice the fins for the inverter's pull-down
Nn2 b2 b1 vss vss nmos_lvt L=20n nfin=7 $ taper of about 3.5
Np2 b2 b1 vdd vdd pmos_lvt L=20n nfin=7 $ taper of about 3.5
Nn3 b3 b2 vss vss nmos_lvt L=20n nfin=24 $ taper of about 3.5
Np3 b3 b2 vdd vdd pmos_lvt L=20n nfin=24 $ taper of about 3.5
Nn4 out b3 vss vss nmos_lvt L=20n nfin=84 $ 200 fF tile load with a 35 ps edge at typical
Np4 out b3 vdd vdd pmos_lvt L=20n nfin=84 $ 200 fF tile load with a 35 ps edge at typical

* wire load
Cw_d1 d1 vss {0.15f*cap_scale*wire_scale}
Cw_d2 d2 vss {0.15f*cap_scale*wire_scale}
Cw_d3 d3 vss {0.15f*cap_scale*wire_scale}
Cw_e1 e1 vss {0.15f*cap_scale*wire_scale}
Cw_e2 e2 vss {0.15f*cap_scale*wire_scale}
Cw_e3 e3 vss {0.15f*cap_scale*wire_scale}
Cw_ck ck vss {0.15f*cap_scale*wire_scale}
Cw_so so vss {0.15f*cap_scale*wire_scale}
Cw_open open vss {0.15f*cap_scale*wire_scale}
Cw_openb openb vss {0.15f*cap_scale*wire_scale}
Cw_latch latch vss {0.15f*cap_scale*wire_scale}
Cw_latchb latchb vss {0.15f*cap_scale*wire_scale}
Cw_keep keep vss {0.15f*cap_scale*wire_scale}
Cw_held held vss {0.15f*cap_scale*wire_scale}
Cw_b1 b1 vss {0.15f*cap_scale*wire_scale}
Cw_s1 s1 vss {0.15f*cap_scale*wire_scale}
Cw_b2 b2 vss {0.15f*cap_scale*wire_scale}
Cw_b3 b3 vss {0.15f*cap_scale*wire_scale}
.ends clock_buffer
