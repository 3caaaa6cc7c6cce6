.subckt delay_line vdd vss in late_p late_c

Nni d0 in vss vss nmos_lvt L=20n nfin=1 $ min, light load on refb
Npi d0 in vdd vdd pmos_lvt L=20n nfin=1 $ min, light load on refb

* prescaler tap
Nn1 d1 d0 vss vss nmos_lvt L=100n nfin=3 $ 5x min length, about 40 ps a stage in few devices
Np1 d1 d0 vdd vdd pmos_lvt L=100n nfin=3 $ 5x min length, about 40 ps a stage in few devices
Nnl1 e1 d1 vss vss nmos_lvt L=20n nfin=12 $ gate load well above the wire load, sets the stage delay
Npl1 e1 d1 vdd vdd pmos_lvt L=20n nfin=12 $ gate load well above the wire load, sets the stage delay
Nn2 d2 d1 vss vss nmos_lvt L=100n nfin=3 $ 5x min length, about 40 ps a stage in few devices
Np2 d2 d1 vdd vdd pmos_lvt L=100n nfin=3 $ 5x min length, about 40 ps a stage in few devices
Nnl2 e2 d2 vss vss nmos_lvt L=20n nfin=12 $ gate load well above the wire load, sets the stage delay
Npl2 e2 d2 vdd vdd pmos_lvt L=20n nfin=12 $ gate load well above the wire load, sets the stage delay
Nnp late_p d2 vss vss nmos_lvt L=20n nfin=2 $ sharp edge into two flop clocks
Npp late_p d2 vdd vdd pmos_lvt L=20n nfin=2 $ sharp edge into two flop clocks

* counter tap
Nn3 d3 d2 vss vss nmos_lvt L=100n nfin=3 $ 5x min length, about 40 ps a stage in few devices
Np3 d3 d2 vdd vdd pmos_lvt L=100n nfin=3 $ 5x min length, about 40 ps a stage in few devices
Nnl3 e3 d3 vss vss nmos_lvt L=20n nfin=27 $ gate load well above the wire load, sets the stage delay
Npl3 e3 d3 vdd vdd pmos_lvt L=20n nfin=27 $ gate load well above the wire load, sets the stage delay
Nn4 d4 d3 vss vss nmos_lvt L=100n nfin=3 $ 5x min length, about 40 ps a stage in few devices
Np4 d4 d3 vdd vdd pmos_lvt L=100n nfin=3 $ 5x min length, about 40 ps a stage in few devices
Nnl4 e4 d4 vss vss nmos_lvt L=20n nfin=27 $ gate load well above the wire load, sets the stage delay
Npl4 e4 d4 vdd vdd pmos_lvt L=20n nfin=27 $ gate load well above the wire load, sets the stage delay
Nn5 d5 d4 vss vss nmos_lvt L=100n nfin=3 $ 5x min length, about 40 ps a stage in few devices
Np5 d5 d4 vdd vdd pmos_lvt L=100n nfin=3 $ 5x min length, about 40 ps a stage in few devices
Nnl5 e5 d5 vss vss nmos_lvt L=20n nfin=27 $ gate load well above the wire load, sets the stage delay
Npl5 e5 d5 vdd vdd pmos_lvt L=20n nfin=27 $ gate load well above the wire load, sets the stage delay
Nn6 d6 d5 vss vss nmos_lvt L=100n nfin=3 $ 5x min length, about 40 ps a stage in few devices
Np6 d6 d5 vdd vdd pmos_lvt L=100n nfin=3 $ 5x min length, about 40 ps a stage in few devices
Nnl6 e6 d6 vss vss nmos_lvt L=20n nfin=27 $ gate load well above the wire load, sets the stage delay
Npl6 e6 d6 vdd vdd pmos_lvt L=20n nfin=27 $ gate load well above the wire load, sets the stage delay
Nnc late_c d6 vss vss nmos_lvt L=20n nfin=2 $ sharp edge into five flop clocks
Npc late_c d6 vdd vdd pmos_lvt L=20n nfin=2 $ sharp edge into five flop clocks

* wire load
Cw_d0 d0 vss {0.15f*cap_scale*wire_scale}
Cw_d1 d1 vss {0.15f*cap_scale*wire_scale}
Cw_d2 d2 vss {0.15f*cap_scale*wire_scale}
Cw_d3 d3 vss {0.15f*cap_scale*wire_scale}
Cw_d4 d4 vss {0.15f*cap_scale*wire_scale}
Cw_d5 d5 vss {0.15f*cap_scale*wire_scale}
Cw_d6 d6 vss {0.15f*cap_scale*wire_scale}
Cw_e1 e1 vss {0.15f*cap_scale*wire_scale}
Cw_e2 e2 vss {0.15f*cap_scale*wire_scale}
Cw_e3 e3 vss {0.15f*cap_scale*wire_scale}
Cw_e4 e4 vss {0.15f*cap_scale*wire_scale}
Cw_e5 e5 vss {0.15f*cap_scale*wire_scale}
Cw_e6 e6 vss {0.15f*cap_scale*wire_scale}
.ends delay_line
