.subckt prescaler vdd vss clk q0 q1

* flop 0, d = s1
Npx0 px0 s1 vdd vdd pmos_lvt L=20n nfin=2 $ series pair charges x0 within the low phase
Npc0 x0 clk px0 vdd pmos_lvt L=20n nfin=2 $ series pair charges x0 within the low phase
Nnx0 x0 s1 vss vss nmos_lvt L=20n nfin=1 $ min, light load on the dynamic s1
Npy0 y0 clk vdd vdd pmos_lvt L=20n nfin=2 $ precharges y0 within the low phase
Nny0 y0 x0 ny0 vss nmos_lvt L=20n nfin=3 $ strong, y0 must fall before s0 droops
Nnc0 ny0 clk vss vss nmos_lvt L=20n nfin=3 $ strong, y0 must fall before s0 droops
Nps0 s0 y0 vdd vdd pmos_lvt L=20n nfin=2 $ output pull-up, sets the 25 ps clk to q
Nns0 s0 clk ns0 vss nmos_lvt L=20n nfin=1 $ weak, limits the droop of a high s0
Nnz0 ns0 y0 vss vss nmos_lvt L=20n nfin=1 $ weak, limits the droop of a high s0

* flop 1, d = q0
Npx1 px1 q0 vdd vdd pmos_lvt L=20n nfin=2 $ series pair charges x1 within the low phase
Npc1 x1 clk px1 vdd pmos_lvt L=20n nfin=2 $ series pair charges x1 within the low phase
Nnx1 x1 q0 vss vss nmos_lvt L=20n nfin=1 $ min, light load on q0
Npy1 y1 clk vdd vdd pmos_lvt L=20n nfin=2 $ precharges y1 within the low phase
Nny1 y1 x1 ny1 vss nmos_lvt L=20n nfin=3 $ strong, y1 must fall before s1 droops
Nnc1 ny1 clk vss vss nmos_lvt L=20n nfin=3 $ strong, y1 must fall before s1 droops
Nps1 s1 y1 vdd vdd pmos_lvt L=20n nfin=2 $ output pull-up, sets the 25 ps clk to q
Nns1 s1 clk ns1 vss nmos_lvt L=20n nfin=1 $ weak, limits the droop of a high s1
Nnz1 ns1 y1 vss vss nmos_lvt L=20n nfin=1 $ weak, limits the droop of a high s1

* outputs
Nnq0 q0 s0 vss vss nmos_lvt L=20n nfin=2 $ drives flop 1 and two sample flops
Npq0 q0 s0 vdd vdd pmos_lvt L=20n nfin=2 $ drives flop 1 and two sample flops
Nnq1 q1 s1 vss vss nmos_lvt L=20n nfin=2 $ drives the counter clock and two sample flops
Npq1 q1 s1 vdd vdd pmos_lvt L=20n nfin=2 $ drives the counter clock and two sample flops

* wire load
Cw_px0 px0 vss {0.15f*cap_scale*wire_scale}
Cw_x0 x0 vss {0.15f*cap_scale*wire_scale}
Cw_y0 y0 vss {0.15f*cap_scale*wire_scale}
Cw_ny0 ny0 vss {0.15f*cap_scale*wire_scale}
Cw_s0 s0 vss {0.15f*cap_scale*wire_scale}
Cw_ns0 ns0 vss {0.15f*cap_scale*wire_scale}
Cw_px1 px1 vss {0.15f*cap_scale*wire_scale}
Cw_x1 x1 vss {0.15f*cap_scale*wire_scale}
Cw_y1 y1 vss {0.15f*cap_scale*wire_scale}
Cw_ny1 ny1 vss {0.15f*cap_scale*wire_scale}
Cw_s1 s1 vss {0.15f*cap_scale*wire_scale}
Cw_ns1 ns1 vss {0.15f*cap_scale*wire_scale}
.ends prescaler
