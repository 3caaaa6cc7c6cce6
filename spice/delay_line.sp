.subckt delay_line vdd vss in late_p late_c

* copy of ta
Nni rb in vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min, light load on refb
Npi rb in vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min, light load on refb
Nnt ck rb vss vss nmos_lvt L=20n nfin=6 psej=54n pdej=54n $ as tap_buffer, the edge of ta
Npt ck rb vdd vdd pmos_lvt L=20n nfin=6 psej=54n pdej=54n $ as tap_buffer, the edge of ta
Nnk ckd ck vss vss nmos_lvt L=20n nfin=7 psej=63n pdej=63n $ with Nns and Npc, the 8 n and 8 p fins of clock gate that ta drives
Npk ckd ck vdd vdd pmos_lvt L=20n nfin=6 psej=54n pdej=54n $ with Nns and Npc, the 8 n and 8 p fins of clock gate that ta drives

* copy of the q1 edge, flop 1's output stage with d high
* the reference takes the place of y1, high before ck rises and holding sp high
* while it is low
Npps sp in vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as Nps1
Nnns sp ck nsp vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as Nns1
Nnnz nsp in vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as Nnz1
Nppx px sp vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as Npx0, flop 0's input stage on s1
Nppc xp ck px vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as Npc0
Nnnx xp sp vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as Nnx0
Nnq qp sp vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as the q1 inverter
Npq qp sp vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as the q1 inverter

* first stage and late_p
* its 6 fins of gate load qp about as the counter clock loads q1
Nnd1 d1 qp dn1 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 3, about 45 ps at ss into late_p's inverter and stage 2
Nnm1 dn1 qp dm1 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 3, about 45 ps at ss into late_p's inverter and stage 2
Nns1 dm1 qp vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 3, about 45 ps at ss into late_p's inverter and stage 2
Npd1 d1 qp dp1 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 3, about 45 ps at ss into late_p's inverter and stage 2
Npm1 dp1 qp dq1 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 3, about 45 ps at ss into late_p's inverter and stage 2
Nps1 dq1 qp vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 3, about 45 ps at ss into late_p's inverter and stage 2
Nnpo late_p d1 vss vss nmos_lvt L=20n nfin=4 psej=36n pdej=36n $ sharp edge into two flop clocks
Nppo late_p d1 vdd vdd pmos_lvt L=20n nfin=4 psej=36n pdej=36n $ sharp edge into two flop clocks

* late_c delay
* stacks of min devices, whose delay follows the corner and the fringe as the
* counter's 1- and 2-fin cells do
Nnd2 d2 d1 dn2 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nns2 dn2 d1 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Npd2 d2 d1 dp2 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nps2 dp2 d1 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nnd3 d3 d2 dn3 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nns3 dn3 d2 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Npd3 d3 d2 dp3 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nps3 dp3 d2 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nnd4 d4 d3 dn4 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nns4 dn4 d3 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Npd4 d4 d3 dp4 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nps4 dp4 d3 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nnd5 d5 d4 dn5 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nns5 dn5 d4 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Npd5 d5 d4 dp5 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nps5 dp5 d4 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nnd6 d6 d5 dn6 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nns6 dn6 d5 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Npd6 d6 d5 dp6 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nps6 dp6 d5 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nnd7 d7 d6 dn7 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nns7 dn7 d6 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Npd7 d7 d6 dp7 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nps7 dp7 d6 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nnd8 d8 d7 dn8 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nns8 dn8 d7 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Npd8 d8 d7 dp8 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nps8 dp8 d7 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nnd9 d9 d8 dn9 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nns9 dn9 d8 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Npd9 d9 d8 dp9 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nps9 dp9 d8 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nnd10 d10 d9 dn10 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nns10 dn10 d9 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Npd10 d10 d9 dp10 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nps10 dp10 d9 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nnd11 d11 d10 dn11 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nns11 dn11 d10 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Npd11 d11 d10 dp11 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nps11 dp11 d10 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min in a stack of 2, about 29 ps a stage at ss
Nnco late_c d11 vss vss nmos_lvt L=20n nfin=4 psej=36n pdej=36n $ sharp edge into five flop clocks
Npco late_c d11 vdd vdd pmos_lvt L=20n nfin=4 psej=36n pdej=36n $ sharp edge into five flop clocks

* wire load
Cw_rb rb vss {0.15f*cap_scale*wire_scale}
Cw_ck ck vss {0.15f*cap_scale*wire_scale}
Cw_ckd ckd vss {0.15f*cap_scale*wire_scale}
Cw_sp sp vss {0.15f*cap_scale*wire_scale}
Cw_nsp nsp vss {0.15f*cap_scale*wire_scale}
Cw_px px vss {0.15f*cap_scale*wire_scale}
Cw_xp xp vss {0.15f*cap_scale*wire_scale}
Cw_qp qp vss {0.15f*cap_scale*wire_scale}
Cw_d1 d1 vss {0.15f*cap_scale*wire_scale}
Cw_dn1 dn1 vss {0.15f*cap_scale*wire_scale}
Cw_dm1 dm1 vss {0.15f*cap_scale*wire_scale}
Cw_dp1 dp1 vss {0.15f*cap_scale*wire_scale}
Cw_dq1 dq1 vss {0.15f*cap_scale*wire_scale}
Cw_d2 d2 vss {0.15f*cap_scale*wire_scale}
Cw_dn2 dn2 vss {0.15f*cap_scale*wire_scale}
Cw_dp2 dp2 vss {0.15f*cap_scale*wire_scale}
Cw_d3 d3 vss {0.15f*cap_scale*wire_scale}
Cw_dn3 dn3 vss {0.15f*cap_scale*wire_scale}
Cw_dp3 dp3 vss {0.15f*cap_scale*wire_scale}
Cw_d4 d4 vss {0.15f*cap_scale*wire_scale}
Cw_dn4 dn4 vss {0.15f*cap_scale*wire_scale}
Cw_dp4 dp4 vss {0.15f*cap_scale*wire_scale}
Cw_d5 d5 vss {0.15f*cap_scale*wire_scale}
Cw_dn5 dn5 vss {0.15f*cap_scale*wire_scale}
Cw_dp5 dp5 vss {0.15f*cap_scale*wire_scale}
Cw_d6 d6 vss {0.15f*cap_scale*wire_scale}
Cw_dn6 dn6 vss {0.15f*cap_scale*wire_scale}
Cw_dp6 dp6 vss {0.15f*cap_scale*wire_scale}
Cw_d7 d7 vss {0.15f*cap_scale*wire_scale}
Cw_dn7 dn7 vss {0.15f*cap_scale*wire_scale}
Cw_dp7 dp7 vss {0.15f*cap_scale*wire_scale}
Cw_d8 d8 vss {0.15f*cap_scale*wire_scale}
Cw_dn8 dn8 vss {0.15f*cap_scale*wire_scale}
Cw_dp8 dp8 vss {0.15f*cap_scale*wire_scale}
Cw_d9 d9 vss {0.15f*cap_scale*wire_scale}
Cw_dn9 dn9 vss {0.15f*cap_scale*wire_scale}
Cw_dp9 dp9 vss {0.15f*cap_scale*wire_scale}
Cw_d10 d10 vss {0.15f*cap_scale*wire_scale}
Cw_dn10 dn10 vss {0.15f*cap_scale*wire_scale}
Cw_dp10 dp10 vss {0.15f*cap_scale*wire_scale}
Cw_d11 d11 vss {0.15f*cap_scale*wire_scale}
Cw_dn11 dn11 vss {0.15f*cap_scale*wire_scale}
Cw_dp11 dp11 vss {0.15f*cap_scale*wire_scale}
.ends delay_line
