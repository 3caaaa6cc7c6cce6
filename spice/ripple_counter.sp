.subckt ripple_counter vdd vss clk q0 q1 q2 q3 q4

* bit 0
Nncb0 cb0 clk vss vss nmos_lvt L=20n nfin=1 $ min, local inverted clock
Npcb0 cb0 clk vdd vdd pmos_lvt L=20n nfin=1 $ min, local inverted clock
Nntm0 ma0 cb0 qb0 vss nmos_lvt L=20n nfin=1 $ min, master input gate
Nptm0 ma0 clk qb0 vdd pmos_lvt L=20n nfin=1 $ min, master input gate
Nnm0 mb0 ma0 vss vss nmos_lvt L=20n nfin=2 $ drives the slave gate and keeper
Npm0 mb0 ma0 vdd vdd pmos_lvt L=20n nfin=2 $ drives the slave gate and keeper
Nnf0 mf0 mb0 vss vss nmos_lvt L=20n nfin=1 $ min, keeper
Npf0 mf0 mb0 vdd vdd pmos_lvt L=20n nfin=1 $ min, keeper
Nntf0 ma0 clk mf0 vss nmos_lvt L=20n nfin=1 $ min, keeper gate
Nptf0 ma0 cb0 mf0 vdd pmos_lvt L=20n nfin=1 $ min, keeper gate
Nnts0 sa0 clk mb0 vss nmos_lvt L=20n nfin=2 $ first step of the ripple
Npts0 sa0 cb0 mb0 vdd pmos_lvt L=20n nfin=2 $ first step of the ripple
Nnq0 q0 sa0 vss vss nmos_lvt L=20n nfin=2 $ drives qb and two sample flops
Npq0 q0 sa0 vdd vdd pmos_lvt L=20n nfin=2 $ drives qb and two sample flops
Nnqb0 qb0 q0 vss vss nmos_lvt L=20n nfin=2 $ drives the next bit clock
Npqb0 qb0 q0 vdd vdd pmos_lvt L=20n nfin=2 $ drives the next bit clock
Nntk0 sa0 cb0 qb0 vss nmos_lvt L=20n nfin=1 $ min, keeper gate
Nptk0 sa0 clk qb0 vdd pmos_lvt L=20n nfin=1 $ min, keeper gate

* bit 1
Nncb1 cb1 qb0 vss vss nmos_lvt L=20n nfin=1 $ min, local inverted clock
Npcb1 cb1 qb0 vdd vdd pmos_lvt L=20n nfin=1 $ min, local inverted clock
Nntm1 ma1 cb1 qb1 vss nmos_lvt L=20n nfin=1 $ min, master input gate
Nptm1 ma1 qb0 qb1 vdd pmos_lvt L=20n nfin=1 $ min, master input gate
Nnm1 mb1 ma1 vss vss nmos_lvt L=20n nfin=2 $ drives the slave gate and keeper
Npm1 mb1 ma1 vdd vdd pmos_lvt L=20n nfin=2 $ drives the slave gate and keeper
Nnf1 mf1 mb1 vss vss nmos_lvt L=20n nfin=1 $ min, keeper
Npf1 mf1 mb1 vdd vdd pmos_lvt L=20n nfin=1 $ min, keeper
Nntf1 ma1 qb0 mf1 vss nmos_lvt L=20n nfin=1 $ min, keeper gate
Nptf1 ma1 cb1 mf1 vdd pmos_lvt L=20n nfin=1 $ min, keeper gate
Nnts1 sa1 qb0 mb1 vss nmos_lvt L=20n nfin=2 $ first step of the ripple
Npts1 sa1 cb1 mb1 vdd pmos_lvt L=20n nfin=2 $ first step of the ripple
Nnq1 q1 sa1 vss vss nmos_lvt L=20n nfin=2 $ drives qb and two sample flops
Npq1 q1 sa1 vdd vdd pmos_lvt L=20n nfin=2 $ drives qb and two sample flops
Nnqb1 qb1 q1 vss vss nmos_lvt L=20n nfin=2 $ drives the next bit clock
Npqb1 qb1 q1 vdd vdd pmos_lvt L=20n nfin=2 $ drives the next bit clock
Nntk1 sa1 cb1 qb1 vss nmos_lvt L=20n nfin=1 $ min, keeper gate
Nptk1 sa1 qb0 qb1 vdd pmos_lvt L=20n nfin=1 $ min, keeper gate

* bit 2
Nncb2 cb2 qb1 vss vss nmos_lvt L=20n nfin=1 $ min, local inverted clock
Npcb2 cb2 qb1 vdd vdd pmos_lvt L=20n nfin=1 $ min, local inverted clock
Nntm2 ma2 cb2 qb2 vss nmos_lvt L=20n nfin=1 $ min, master input gate
Nptm2 ma2 qb1 qb2 vdd pmos_lvt L=20n nfin=1 $ min, master input gate
Nnm2 mb2 ma2 vss vss nmos_lvt L=20n nfin=2 $ drives the slave gate and keeper
Npm2 mb2 ma2 vdd vdd pmos_lvt L=20n nfin=2 $ drives the slave gate and keeper
Nnf2 mf2 mb2 vss vss nmos_lvt L=20n nfin=1 $ min, keeper
Npf2 mf2 mb2 vdd vdd pmos_lvt L=20n nfin=1 $ min, keeper
Nntf2 ma2 qb1 mf2 vss nmos_lvt L=20n nfin=1 $ min, keeper gate
Nptf2 ma2 cb2 mf2 vdd pmos_lvt L=20n nfin=1 $ min, keeper gate
Nnts2 sa2 qb1 mb2 vss nmos_lvt L=20n nfin=2 $ first step of the ripple
Npts2 sa2 cb2 mb2 vdd pmos_lvt L=20n nfin=2 $ first step of the ripple
Nnq2 q2 sa2 vss vss nmos_lvt L=20n nfin=2 $ drives qb and two sample flops
Npq2 q2 sa2 vdd vdd pmos_lvt L=20n nfin=2 $ drives qb and two sample flops
Nnqb2 qb2 q2 vss vss nmos_lvt L=20n nfin=2 $ drives the next bit clock
Npqb2 qb2 q2 vdd vdd pmos_lvt L=20n nfin=2 $ drives the next bit clock
Nntk2 sa2 cb2 qb2 vss nmos_lvt L=20n nfin=1 $ min, keeper gate
Nptk2 sa2 qb1 qb2 vdd pmos_lvt L=20n nfin=1 $ min, keeper gate

* bit 3
Nncb3 cb3 qb2 vss vss nmos_lvt L=20n nfin=1 $ min, local inverted clock
Npcb3 cb3 qb2 vdd vdd pmos_lvt L=20n nfin=1 $ min, local inverted clock
Nntm3 ma3 cb3 qb3 vss nmos_lvt L=20n nfin=1 $ min, master input gate
Nptm3 ma3 qb2 qb3 vdd pmos_lvt L=20n nfin=1 $ min, master input gate
Nnm3 mb3 ma3 vss vss nmos_lvt L=20n nfin=2 $ drives the slave gate and keeper
Npm3 mb3 ma3 vdd vdd pmos_lvt L=20n nfin=2 $ drives the slave gate and keeper
Nnf3 mf3 mb3 vss vss nmos_lvt L=20n nfin=1 $ min, keeper
Npf3 mf3 mb3 vdd vdd pmos_lvt L=20n nfin=1 $ min, keeper
Nntf3 ma3 qb2 mf3 vss nmos_lvt L=20n nfin=1 $ min, keeper gate
Nptf3 ma3 cb3 mf3 vdd pmos_lvt L=20n nfin=1 $ min, keeper gate
Nnts3 sa3 qb2 mb3 vss nmos_lvt L=20n nfin=2 $ first step of the ripple
Npts3 sa3 cb3 mb3 vdd pmos_lvt L=20n nfin=2 $ first step of the ripple
Nnq3 q3 sa3 vss vss nmos_lvt L=20n nfin=2 $ drives qb and two sample flops
Npq3 q3 sa3 vdd vdd pmos_lvt L=20n nfin=2 $ drives qb and two sample flops
Nnqb3 qb3 q3 vss vss nmos_lvt L=20n nfin=2 $ drives the next bit clock
Npqb3 qb3 q3 vdd vdd pmos_lvt L=20n nfin=2 $ drives the next bit clock
Nntk3 sa3 cb3 qb3 vss nmos_lvt L=20n nfin=1 $ min, keeper gate
Nptk3 sa3 qb2 qb3 vdd pmos_lvt L=20n nfin=1 $ min, keeper gate

* bit 4
Nncb4 cb4 qb3 vss vss nmos_lvt L=20n nfin=1 $ min, local inverted clock
Npcb4 cb4 qb3 vdd vdd pmos_lvt L=20n nfin=1 $ min, local inverted clock
Nntm4 ma4 cb4 qb4 vss nmos_lvt L=20n nfin=1 $ min, master input gate
Nptm4 ma4 qb3 qb4 vdd pmos_lvt L=20n nfin=1 $ min, master input gate
Nnm4 mb4 ma4 vss vss nmos_lvt L=20n nfin=2 $ drives the slave gate and keeper
Npm4 mb4 ma4 vdd vdd pmos_lvt L=20n nfin=2 $ drives the slave gate and keeper
Nnf4 mf4 mb4 vss vss nmos_lvt L=20n nfin=1 $ min, keeper
Npf4 mf4 mb4 vdd vdd pmos_lvt L=20n nfin=1 $ min, keeper
Nntf4 ma4 qb3 mf4 vss nmos_lvt L=20n nfin=1 $ min, keeper gate
Nptf4 ma4 cb4 mf4 vdd pmos_lvt L=20n nfin=1 $ min, keeper gate
Nnts4 sa4 qb3 mb4 vss nmos_lvt L=20n nfin=2 $ first step of the ripple
Npts4 sa4 cb4 mb4 vdd pmos_lvt L=20n nfin=2 $ first step of the ripple
Nnq4 q4 sa4 vss vss nmos_lvt L=20n nfin=2 $ drives qb and two sample flops
Npq4 q4 sa4 vdd vdd pmos_lvt L=20n nfin=2 $ drives qb and two sample flops
Nnqb4 qb4 q4 vss vss nmos_lvt L=20n nfin=2 $ drives the next bit clock
Npqb4 qb4 q4 vdd vdd pmos_lvt L=20n nfin=2 $ drives the next bit clock
Nntk4 sa4 cb4 qb4 vss nmos_lvt L=20n nfin=1 $ min, keeper gate
Nptk4 sa4 qb3 qb4 vdd pmos_lvt L=20n nfin=1 $ min, keeper gate

* wire load
Cw_cb0 cb0 vss {0.15f*cap_scale*wire_scale}
Cw_m10 ma0 vss {0.15f*cap_scale*wire_scale}
Cw_m20 mb0 vss {0.15f*cap_scale*wire_scale}
Cw_f0 mf0 vss {0.15f*cap_scale*wire_scale}
Cw_s10 sa0 vss {0.15f*cap_scale*wire_scale}
Cw_qb0 qb0 vss {0.15f*cap_scale*wire_scale}
Cw_cb1 cb1 vss {0.15f*cap_scale*wire_scale}
Cw_m11 ma1 vss {0.15f*cap_scale*wire_scale}
Cw_m21 mb1 vss {0.15f*cap_scale*wire_scale}
Cw_f1 mf1 vss {0.15f*cap_scale*wire_scale}
Cw_s11 sa1 vss {0.15f*cap_scale*wire_scale}
Cw_qb1 qb1 vss {0.15f*cap_scale*wire_scale}
Cw_cb2 cb2 vss {0.15f*cap_scale*wire_scale}
Cw_m12 ma2 vss {0.15f*cap_scale*wire_scale}
Cw_m22 mb2 vss {0.15f*cap_scale*wire_scale}
Cw_f2 mf2 vss {0.15f*cap_scale*wire_scale}
Cw_s12 sa2 vss {0.15f*cap_scale*wire_scale}
Cw_qb2 qb2 vss {0.15f*cap_scale*wire_scale}
Cw_cb3 cb3 vss {0.15f*cap_scale*wire_scale}
Cw_m13 ma3 vss {0.15f*cap_scale*wire_scale}
Cw_m23 mb3 vss {0.15f*cap_scale*wire_scale}
Cw_f3 mf3 vss {0.15f*cap_scale*wire_scale}
Cw_s13 sa3 vss {0.15f*cap_scale*wire_scale}
Cw_qb3 qb3 vss {0.15f*cap_scale*wire_scale}
Cw_cb4 cb4 vss {0.15f*cap_scale*wire_scale}
Cw_m14 ma4 vss {0.15f*cap_scale*wire_scale}
Cw_m24 mb4 vss {0.15f*cap_scale*wire_scale}
Cw_f4 mf4 vss {0.15f*cap_scale*wire_scale}
Cw_s14 sa4 vss {0.15f*cap_scale*wire_scale}
Cw_qb4 qb4 vss {0.15f*cap_scale*wire_scale}
.ends ripple_counter
