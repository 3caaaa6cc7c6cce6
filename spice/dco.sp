.subckt dco vdd vss nbias pbias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 a b c

* stage a to b
* starving pair, 523 fins against 64 in the mirror, 2x min length for flicker
Nps1 pv1 pbias vdd vdd pmos_lvt L=40n nfin=523
Nns1 nv1 nbias vss vss nmos_lvt L=40n nfin=523
* inverter wider than the starving pair, so that the mirror sets the edge rate
Npi1 b a pv1 pv1 pmos_lvt L=40n nfin=688
Nni1 b a nv1 nv1 nmos_lvt L=40n nfin=688

* stage b to c, sized as stage a to b
Nps2 pv2 pbias vdd vdd pmos_lvt L=40n nfin=523
Nns2 nv2 nbias vss vss nmos_lvt L=40n nfin=523
Npi2 c b pv2 pv2 pmos_lvt L=40n nfin=688
Nni2 c b nv2 nv2 nmos_lvt L=40n nfin=688

* stage c to a, sized as stage a to b
Nps3 pv3 pbias vdd vdd pmos_lvt L=40n nfin=523
Nns3 nv3 nbias vss vss nmos_lvt L=40n nfin=523
Npi3 a c pv3 pv3 pmos_lvt L=40n nfin=688
Nni3 a c nv3 nv3 nmos_lvt L=40n nfin=688

* fixed load on b and c, to even out the off capacitance of the fine bank on a
Cfix_b b vss {90f*cap_scale}
Cfix_c c vss {90f*cap_scale}

* coarse bank, binary on 20.6 fF; switch fins follow the capacitor, so every bit has the same RC
Cc0_a a cb0_a {20.6f*cap_scale}
Ncs0_a cb0_a c0 vss vss nmos_lvt L=20n nfin=18
Cc1_a a cb1_a {41.2f*cap_scale}
Ncs1_a cb1_a c1 vss vss nmos_lvt L=20n nfin=35
Cc2_a a cb2_a {82.4f*cap_scale}
Ncs2_a cb2_a c2 vss vss nmos_lvt L=20n nfin=69
Cc3_a a cb3_a {164.8f*cap_scale}
Ncs3_a cb3_a c3 vss vss nmos_lvt L=20n nfin=138
Cc4_a a cb4_a {329.6f*cap_scale}
Ncs4_a cb4_a c4 vss vss nmos_lvt L=20n nfin=275
Cc5_a a cb5_a {659.2f*cap_scale}
Ncs5_a cb5_a c5 vss vss nmos_lvt L=20n nfin=550

Cc0_b b cb0_b {20.6f*cap_scale}
Ncs0_b cb0_b c0 vss vss nmos_lvt L=20n nfin=18
Cc1_b b cb1_b {41.2f*cap_scale}
Ncs1_b cb1_b c1 vss vss nmos_lvt L=20n nfin=35
Cc2_b b cb2_b {82.4f*cap_scale}
Ncs2_b cb2_b c2 vss vss nmos_lvt L=20n nfin=69
Cc3_b b cb3_b {164.8f*cap_scale}
Ncs3_b cb3_b c3 vss vss nmos_lvt L=20n nfin=138
Cc4_b b cb4_b {329.6f*cap_scale}
Ncs4_b cb4_b c4 vss vss nmos_lvt L=20n nfin=275
Cc5_b b cb5_b {659.2f*cap_scale}
Ncs5_b cb5_b c5 vss vss nmos_lvt L=20n nfin=550

Cc0_c c cb0_c {20.6f*cap_scale}
Ncs0_c cb0_c c0 vss vss nmos_lvt L=20n nfin=18
Cc1_c c cb1_c {41.2f*cap_scale}
Ncs1_c cb1_c c1 vss vss nmos_lvt L=20n nfin=35
Cc2_c c cb2_c {82.4f*cap_scale}
Ncs2_c cb2_c c2 vss vss nmos_lvt L=20n nfin=69
Cc3_c c cb3_c {164.8f*cap_scale}
Ncs3_c cb3_c c3 vss vss nmos_lvt L=20n nfin=138
Cc4_c c cb4_c {329.6f*cap_scale}
Ncs4_c cb4_c c4 vss vss nmos_lvt L=20n nfin=275
Cc5_c c cb5_c {659.2f*cap_scale}
Ncs5_c cb5_c c5 vss vss nmos_lvt L=20n nfin=550

* fine drivers, three inverters a bit
* dummy gates give every bit the stage loads of bit 7, so that all eight lines switch together
Nf1p0 fx0 f0 vdd vdd pmos_lvt L=20n nfin=1 $ the same light load on every kit buffer
Nf1n0 fx0 f0 vss vss nmos_lvt L=20n nfin=1 $ the same light load on every kit buffer
Nf2p0 fy0 fx0 vdd vdd pmos_lvt L=20n nfin=1 $ min, fan-out of about 10 with its dummy gate
Nf2n0 fy0 fx0 vss vss nmos_lvt L=20n nfin=1 $ min, fan-out of about 10 with its dummy gate
Nfp0 fn0 fy0 vdd vdd pmos_lvt L=20n nfin=1 $ fan-out of about 10 into the 18-fin switch
Nfn0 fn0 fy0 vss vss nmos_lvt L=20n nfin=1 $ fan-out of about 10 into the 18-fin switch
Nd1p0 dx0 fx0 vdd vdd pmos_lvt L=20n nfin=8 $ dummy gate, first stage load as on bit 7
Nd1n0 dx0 fx0 vss vss nmos_lvt L=20n nfin=8 $ dummy gate, first stage load as on bit 7
Nd2p0 dy0 fy0 vdd vdd pmos_lvt L=20n nfin=8 $ dummy gate, second stage load as on bit 7
Nd2n0 dy0 fy0 vss vss nmos_lvt L=20n nfin=8 $ dummy gate, second stage load as on bit 7
Nf1p1 fx1 f1 vdd vdd pmos_lvt L=20n nfin=1 $ the same light load on every kit buffer
Nf1n1 fx1 f1 vss vss nmos_lvt L=20n nfin=1 $ the same light load on every kit buffer
Nf2p1 fy1 fx1 vdd vdd pmos_lvt L=20n nfin=1 $ min, fan-out of about 10 with its dummy gate
Nf2n1 fy1 fx1 vss vss nmos_lvt L=20n nfin=1 $ min, fan-out of about 10 with its dummy gate
Nfp1 fn1 fy1 vdd vdd pmos_lvt L=20n nfin=2 $ fan-out of about 10 into the 36-fin switch
Nfn1 fn1 fy1 vss vss nmos_lvt L=20n nfin=2 $ fan-out of about 10 into the 36-fin switch
Nd1p1 dx1 fx1 vdd vdd pmos_lvt L=20n nfin=8 $ dummy gate, first stage load as on bit 7
Nd1n1 dx1 fx1 vss vss nmos_lvt L=20n nfin=8 $ dummy gate, first stage load as on bit 7
Nd2p1 dy1 fy1 vdd vdd pmos_lvt L=20n nfin=7 $ dummy gate, second stage load as on bit 7
Nd2n1 dy1 fy1 vss vss nmos_lvt L=20n nfin=7 $ dummy gate, second stage load as on bit 7
Nf1p2 fx2 f2 vdd vdd pmos_lvt L=20n nfin=1 $ the same light load on every kit buffer
Nf1n2 fx2 f2 vss vss nmos_lvt L=20n nfin=1 $ the same light load on every kit buffer
Nf2p2 fy2 fx2 vdd vdd pmos_lvt L=20n nfin=1 $ min, fan-out of about 10 with its dummy gate
Nf2n2 fy2 fx2 vss vss nmos_lvt L=20n nfin=1 $ min, fan-out of about 10 with its dummy gate
Nfp2 fn2 fy2 vdd vdd pmos_lvt L=20n nfin=4 $ fan-out of about 10 into the 71-fin switch
Nfn2 fn2 fy2 vss vss nmos_lvt L=20n nfin=4 $ fan-out of about 10 into the 71-fin switch
Nd1p2 dx2 fx2 vdd vdd pmos_lvt L=20n nfin=8 $ dummy gate, first stage load as on bit 7
Nd1n2 dx2 fx2 vss vss nmos_lvt L=20n nfin=8 $ dummy gate, first stage load as on bit 7
Nd2p2 dy2 fy2 vdd vdd pmos_lvt L=20n nfin=5 $ dummy gate, second stage load as on bit 7
Nd2n2 dy2 fy2 vss vss nmos_lvt L=20n nfin=5 $ dummy gate, second stage load as on bit 7
Nf1p3 fx3 f3 vdd vdd pmos_lvt L=20n nfin=1 $ the same light load on every kit buffer
Nf1n3 fx3 f3 vss vss nmos_lvt L=20n nfin=1 $ the same light load on every kit buffer
Nf2p3 fy3 fx3 vdd vdd pmos_lvt L=20n nfin=1 $ min, fan-out of about 10 with its dummy gate
Nf2n3 fy3 fx3 vss vss nmos_lvt L=20n nfin=1 $ min, fan-out of about 10 with its dummy gate
Nfp3 fn3 fy3 vdd vdd pmos_lvt L=20n nfin=7 $ fan-out of about 10 into the 141-fin switch
Nfn3 fn3 fy3 vss vss nmos_lvt L=20n nfin=7 $ fan-out of about 10 into the 141-fin switch
Nd1p3 dx3 fx3 vdd vdd pmos_lvt L=20n nfin=8 $ dummy gate, first stage load as on bit 7
Nd1n3 dx3 fx3 vss vss nmos_lvt L=20n nfin=8 $ dummy gate, first stage load as on bit 7
Nd2p3 dy3 fy3 vdd vdd pmos_lvt L=20n nfin=2 $ dummy gate, second stage load as on bit 7
Nd2n3 dy3 fy3 vss vss nmos_lvt L=20n nfin=2 $ dummy gate, second stage load as on bit 7
Nf1p4 fx4 f4 vdd vdd pmos_lvt L=20n nfin=1 $ the same light load on every kit buffer
Nf1n4 fx4 f4 vss vss nmos_lvt L=20n nfin=1 $ the same light load on every kit buffer
Nf2p4 fy4 fx4 vdd vdd pmos_lvt L=20n nfin=2 $ fan-out of about 10
Nf2n4 fy4 fx4 vss vss nmos_lvt L=20n nfin=2 $ fan-out of about 10
Nfp4 fn4 fy4 vdd vdd pmos_lvt L=20n nfin=14 $ fan-out of about 10 into the 281-fin switch
Nfn4 fn4 fy4 vss vss nmos_lvt L=20n nfin=14 $ fan-out of about 10 into the 281-fin switch
Nd1p4 dx4 fx4 vdd vdd pmos_lvt L=20n nfin=7 $ dummy gate, first stage load as on bit 7
Nd1n4 dx4 fx4 vss vss nmos_lvt L=20n nfin=7 $ dummy gate, first stage load as on bit 7
Nd2p4 dy4 fy4 vdd vdd pmos_lvt L=20n nfin=6 $ dummy gate, second stage load as on bit 7
Nd2n4 dy4 fy4 vss vss nmos_lvt L=20n nfin=6 $ dummy gate, second stage load as on bit 7
Nf1p5 fx5 f5 vdd vdd pmos_lvt L=20n nfin=1 $ the same light load on every kit buffer
Nf1n5 fx5 f5 vss vss nmos_lvt L=20n nfin=1 $ the same light load on every kit buffer
Nf2p5 fy5 fx5 vdd vdd pmos_lvt L=20n nfin=3 $ fan-out of about 10
Nf2n5 fy5 fx5 vss vss nmos_lvt L=20n nfin=3 $ fan-out of about 10
Nfp5 fn5 fy5 vdd vdd pmos_lvt L=20n nfin=27 $ fan-out of about 10 into the 562-fin switch
Nfn5 fn5 fy5 vss vss nmos_lvt L=20n nfin=27 $ fan-out of about 10 into the 562-fin switch
Nd1p5 dx5 fx5 vdd vdd pmos_lvt L=20n nfin=6 $ dummy gate, first stage load as on bit 7
Nd1n5 dx5 fx5 vss vss nmos_lvt L=20n nfin=6 $ dummy gate, first stage load as on bit 7
Nd2p5 dy5 fy5 vdd vdd pmos_lvt L=20n nfin=3 $ dummy gate, second stage load as on bit 7
Nd2n5 dy5 fy5 vss vss nmos_lvt L=20n nfin=3 $ dummy gate, second stage load as on bit 7
Nf1p6 fx6 f6 vdd vdd pmos_lvt L=20n nfin=1 $ the same light load on every kit buffer
Nf1n6 fx6 f6 vss vss nmos_lvt L=20n nfin=1 $ the same light load on every kit buffer
Nf2p6 fy6 fx6 vdd vdd pmos_lvt L=20n nfin=5 $ fan-out of about 10
Nf2n6 fy6 fx6 vss vss nmos_lvt L=20n nfin=5 $ fan-out of about 10
Nfp6 fn6 fy6 vdd vdd pmos_lvt L=20n nfin=54 $ fan-out of about 10 into the 1123-fin switch
Nfn6 fn6 fy6 vss vss nmos_lvt L=20n nfin=54 $ fan-out of about 10 into the 1123-fin switch
Nd1p6 dx6 fx6 vdd vdd pmos_lvt L=20n nfin=4 $ dummy gate, first stage load as on bit 7
Nd1n6 dx6 fx6 vss vss nmos_lvt L=20n nfin=4 $ dummy gate, first stage load as on bit 7
Nf1p7 fx7 f7 vdd vdd pmos_lvt L=20n nfin=1 $ the same light load on every kit buffer
Nf1n7 fx7 f7 vss vss nmos_lvt L=20n nfin=1 $ the same light load on every kit buffer
Nf2p7 fy7 fx7 vdd vdd pmos_lvt L=20n nfin=11 $ fan-out of about 10
Nf2n7 fy7 fx7 vss vss nmos_lvt L=20n nfin=11 $ fan-out of about 10
Nfp7 fn7 fy7 vdd vdd pmos_lvt L=20n nfin=108 $ fan-out of about 10 into the 2245-fin switch
Nfn7 fn7 fy7 vss vss nmos_lvt L=20n nfin=108 $ fan-out of about 10 into the 2245-fin switch
Nd2p7 dy7 fy7 vdd vdd pmos_lvt L=20n nfin=5 $ dummy gate, rounds the load up to a fan-out of 10
Nd2n7 dy7 fy7 vss vss nmos_lvt L=20n nfin=5 $ dummy gate, rounds the load up to a fan-out of 10

* fine bank, binary on 1.3 fF; each switch carries its bit and every copy of it
* a bottom-plate capacitor of 2.71 times the bit keeps part of it in place when the switch opens,
* so a bit that carries F times its size with its copies steps by F^2/(F+2.71) of its size, near the square law the fine gain needs
* a bleed on each plate node returns an opened plate to ground within a few periods, so the
* frequency of a code does not hang on the ring phase at which its switches last opened
Cf0 a fb0 {1.3f*cap_scale}
Cp0 fb0 vss {3.523f*cap_scale}
Rb0 fb0 vss {1.037e+05*res_scale} $ bleed, 0.5 ns with the bit's plates: an open plate rests at ground, not at the charge of its opening
Nfs0 fb0 fn0 vss vss nmos_lvt L=20n nfin=18
Cf1 a fb1 {2.6f*cap_scale}
Cp1 fb1 vss {7.046f*cap_scale}
Rb1 fb1 vss {5.185e+04*res_scale} $ bleed, 0.5 ns with the bit's plates: an open plate rests at ground, not at the charge of its opening
Nfs1 fb1 fn1 vss vss nmos_lvt L=20n nfin=36
Cf2 a fb2 {5.2f*cap_scale}
Cp2 fb2 vss {14.09f*cap_scale}
Rb2 fb2 vss {2.592e+04*res_scale} $ bleed, 0.5 ns with the bit's plates: an open plate rests at ground, not at the charge of its opening
Nfs2 fb2 fn2 vss vss nmos_lvt L=20n nfin=71
Cf3 a fb3 {10.4f*cap_scale}
Cp3 fb3 vss {28.18f*cap_scale}
Rb3 fb3 vss {1.296e+04*res_scale} $ bleed, 0.5 ns with the bit's plates: an open plate rests at ground, not at the charge of its opening
Nfs3 fb3 fn3 vss vss nmos_lvt L=20n nfin=141
Cf4 a fb4 {20.8f*cap_scale}
Cp4 fb4 vss {56.37f*cap_scale}
Rb4 fb4 vss {6481*res_scale} $ bleed, 0.5 ns with the bit's plates: an open plate rests at ground, not at the charge of its opening
Nfs4 fb4 fn4 vss vss nmos_lvt L=20n nfin=281
Cf5 a fb5 {41.6f*cap_scale}
Cp5 fb5 vss {112.7f*cap_scale}
Rb5 fb5 vss {3241*res_scale} $ bleed, 0.5 ns with the bit's plates: an open plate rests at ground, not at the charge of its opening
Nfs5 fb5 fn5 vss vss nmos_lvt L=20n nfin=562
Cf6 a fb6 {83.2f*cap_scale}
Cp6 fb6 vss {225.5f*cap_scale}
Rb6 fb6 vss {1620*res_scale} $ bleed, 0.5 ns with the bit's plates: an open plate rests at ground, not at the charge of its opening
Nfs6 fb6 fn6 vss vss nmos_lvt L=20n nfin=1123
Cf7 a fb7 {166.4f*cap_scale}
Cp7 fb7 vss {450.9f*cap_scale}
Rb7 fb7 vss {810.2*res_scale} $ bleed, 0.5 ns with the bit's plates: an open plate rests at ground, not at the charge of its opening
Nfs7 fb7 fn7 vss vss nmos_lvt L=20n nfin=2245

* copy of the fine bank at 0.57 of its size, switched in by c1
Cq1_0 a fq1_0 {0.741f*cap_scale}
Nqs1_0 fq1_0 c1 fb0 vss nmos_lvt L=20n nfin=1
Cq1_1 a fq1_1 {1.482f*cap_scale}
Nqs1_1 fq1_1 c1 fb1 vss nmos_lvt L=20n nfin=2
Cq1_2 a fq1_2 {2.964f*cap_scale}
Nqs1_2 fq1_2 c1 fb2 vss nmos_lvt L=20n nfin=3
Cq1_3 a fq1_3 {5.928f*cap_scale}
Nqs1_3 fq1_3 c1 fb3 vss nmos_lvt L=20n nfin=5
Cq1_4 a fq1_4 {11.86f*cap_scale}
Nqs1_4 fq1_4 c1 fb4 vss nmos_lvt L=20n nfin=10
Cq1_5 a fq1_5 {23.71f*cap_scale}
Nqs1_5 fq1_5 c1 fb5 vss nmos_lvt L=20n nfin=20
Cq1_6 a fq1_6 {47.42f*cap_scale}
Nqs1_6 fq1_6 c1 fb6 vss nmos_lvt L=20n nfin=40
Cq1_7 a fq1_7 {94.85f*cap_scale}
Nqs1_7 fq1_7 c1 fb7 vss nmos_lvt L=20n nfin=80

* copy of the fine bank at 0.838 of its size, switched in by c2
Cq2_0 a fq2_0 {1.089f*cap_scale}
Nqs2_0 fq2_0 c2 fb0 vss nmos_lvt L=20n nfin=1
Cq2_1 a fq2_1 {2.179f*cap_scale}
Nqs2_1 fq2_1 c2 fb1 vss nmos_lvt L=20n nfin=2
Cq2_2 a fq2_2 {4.358f*cap_scale}
Nqs2_2 fq2_2 c2 fb2 vss nmos_lvt L=20n nfin=4
Cq2_3 a fq2_3 {8.715f*cap_scale}
Nqs2_3 fq2_3 c2 fb3 vss nmos_lvt L=20n nfin=8
Cq2_4 a fq2_4 {17.43f*cap_scale}
Nqs2_4 fq2_4 c2 fb4 vss nmos_lvt L=20n nfin=15
Cq2_5 a fq2_5 {34.86f*cap_scale}
Nqs2_5 fq2_5 c2 fb5 vss nmos_lvt L=20n nfin=30
Cq2_6 a fq2_6 {69.72f*cap_scale}
Nqs2_6 fq2_6 c2 fb6 vss nmos_lvt L=20n nfin=59
Cq2_7 a fq2_7 {139.4f*cap_scale}
Nqs2_7 fq2_7 c2 fb7 vss nmos_lvt L=20n nfin=117

* copy of the fine bank at 1.719 of its size, switched in by c3
Cq3_0 a fq3_0 {2.235f*cap_scale}
Nqs3_0 fq3_0 c3 fb0 vss nmos_lvt L=20n nfin=2
Cq3_1 a fq3_1 {4.469f*cap_scale}
Nqs3_1 fq3_1 c3 fb1 vss nmos_lvt L=20n nfin=4
Cq3_2 a fq3_2 {8.939f*cap_scale}
Nqs3_2 fq3_2 c3 fb2 vss nmos_lvt L=20n nfin=8
Cq3_3 a fq3_3 {17.88f*cap_scale}
Nqs3_3 fq3_3 c3 fb3 vss nmos_lvt L=20n nfin=15
Cq3_4 a fq3_4 {35.76f*cap_scale}
Nqs3_4 fq3_4 c3 fb4 vss nmos_lvt L=20n nfin=30
Cq3_5 a fq3_5 {71.51f*cap_scale}
Nqs3_5 fq3_5 c3 fb5 vss nmos_lvt L=20n nfin=60
Cq3_6 a fq3_6 {143f*cap_scale}
Nqs3_6 fq3_6 c3 fb6 vss nmos_lvt L=20n nfin=120
Cq3_7 a fq3_7 {286f*cap_scale}
Nqs3_7 fq3_7 c3 fb7 vss nmos_lvt L=20n nfin=239

* copy of the fine bank at 3.298 of its size, switched in by c4
Cq4_0 a fq4_0 {4.287f*cap_scale}
Nqs4_0 fq4_0 c4 fb0 vss nmos_lvt L=20n nfin=4
Cq4_1 a fq4_1 {8.575f*cap_scale}
Nqs4_1 fq4_1 c4 fb1 vss nmos_lvt L=20n nfin=8
Cq4_2 a fq4_2 {17.15f*cap_scale}
Nqs4_2 fq4_2 c4 fb2 vss nmos_lvt L=20n nfin=15
Cq4_3 a fq4_3 {34.3f*cap_scale}
Nqs4_3 fq4_3 c4 fb3 vss nmos_lvt L=20n nfin=29
Cq4_4 a fq4_4 {68.6f*cap_scale}
Nqs4_4 fq4_4 c4 fb4 vss nmos_lvt L=20n nfin=58
Cq4_5 a fq4_5 {137.2f*cap_scale}
Nqs4_5 fq4_5 c4 fb5 vss nmos_lvt L=20n nfin=115
Cq4_6 a fq4_6 {274.4f*cap_scale}
Nqs4_6 fq4_6 c4 fb6 vss nmos_lvt L=20n nfin=229
Cq4_7 a fq4_7 {548.8f*cap_scale}
Nqs4_7 fq4_7 c4 fb7 vss nmos_lvt L=20n nfin=458

* copy of the fine bank at 8.764 of its size, switched in by c5
Cq5_0 a fq5_0 {11.39f*cap_scale}
Nqs5_0 fq5_0 c5 fb0 vss nmos_lvt L=20n nfin=10
Cq5_1 a fq5_1 {22.79f*cap_scale}
Nqs5_1 fq5_1 c5 fb1 vss nmos_lvt L=20n nfin=19
Cq5_2 a fq5_2 {45.57f*cap_scale}
Nqs5_2 fq5_2 c5 fb2 vss nmos_lvt L=20n nfin=38
Cq5_3 a fq5_3 {91.15f*cap_scale}
Nqs5_3 fq5_3 c5 fb3 vss nmos_lvt L=20n nfin=76
Cq5_4 a fq5_4 {182.3f*cap_scale}
Nqs5_4 fq5_4 c5 fb4 vss nmos_lvt L=20n nfin=152
Cq5_5 a fq5_5 {364.6f*cap_scale}
Nqs5_5 fq5_5 c5 fb5 vss nmos_lvt L=20n nfin=304
Cq5_6 a fq5_6 {729.2f*cap_scale}
Nqs5_6 fq5_6 c5 fb6 vss nmos_lvt L=20n nfin=608
Cq5_7 a fq5_7 {1458f*cap_scale}
Nqs5_7 fq5_7 c5 fb7 vss nmos_lvt L=20n nfin=1216

* wire load
Cw_pv1 pv1 vss {0.15f*cap_scale*wire_scale}
Cw_pv2 pv2 vss {0.15f*cap_scale*wire_scale}
Cw_pv3 pv3 vss {0.15f*cap_scale*wire_scale}
Cw_nv1 nv1 vss {0.15f*cap_scale*wire_scale}
Cw_nv2 nv2 vss {0.15f*cap_scale*wire_scale}
Cw_nv3 nv3 vss {0.15f*cap_scale*wire_scale}
Cw_cb0_a cb0_a vss {0.15f*cap_scale*wire_scale}
Cw_cb1_a cb1_a vss {0.15f*cap_scale*wire_scale}
Cw_cb2_a cb2_a vss {0.15f*cap_scale*wire_scale}
Cw_cb3_a cb3_a vss {0.15f*cap_scale*wire_scale}
Cw_cb4_a cb4_a vss {0.15f*cap_scale*wire_scale}
Cw_cb5_a cb5_a vss {0.15f*cap_scale*wire_scale}
Cw_cb0_b cb0_b vss {0.15f*cap_scale*wire_scale}
Cw_cb1_b cb1_b vss {0.15f*cap_scale*wire_scale}
Cw_cb2_b cb2_b vss {0.15f*cap_scale*wire_scale}
Cw_cb3_b cb3_b vss {0.15f*cap_scale*wire_scale}
Cw_cb4_b cb4_b vss {0.15f*cap_scale*wire_scale}
Cw_cb5_b cb5_b vss {0.15f*cap_scale*wire_scale}
Cw_cb0_c cb0_c vss {0.15f*cap_scale*wire_scale}
Cw_cb1_c cb1_c vss {0.15f*cap_scale*wire_scale}
Cw_cb2_c cb2_c vss {0.15f*cap_scale*wire_scale}
Cw_cb3_c cb3_c vss {0.15f*cap_scale*wire_scale}
Cw_cb4_c cb4_c vss {0.15f*cap_scale*wire_scale}
Cw_cb5_c cb5_c vss {0.15f*cap_scale*wire_scale}
Cw_fn0 fn0 vss {0.15f*cap_scale*wire_scale}
Cw_fn1 fn1 vss {0.15f*cap_scale*wire_scale}
Cw_fn2 fn2 vss {0.15f*cap_scale*wire_scale}
Cw_fn3 fn3 vss {0.15f*cap_scale*wire_scale}
Cw_fn4 fn4 vss {0.15f*cap_scale*wire_scale}
Cw_fn5 fn5 vss {0.15f*cap_scale*wire_scale}
Cw_fn6 fn6 vss {0.15f*cap_scale*wire_scale}
Cw_fn7 fn7 vss {0.15f*cap_scale*wire_scale}
Cw_fx0 fx0 vss {0.15f*cap_scale*wire_scale}
Cw_fy0 fy0 vss {0.15f*cap_scale*wire_scale}
Cw_dx0 dx0 vss {0.15f*cap_scale*wire_scale}
Cw_dy0 dy0 vss {0.15f*cap_scale*wire_scale}
Cw_fx1 fx1 vss {0.15f*cap_scale*wire_scale}
Cw_fy1 fy1 vss {0.15f*cap_scale*wire_scale}
Cw_dx1 dx1 vss {0.15f*cap_scale*wire_scale}
Cw_dy1 dy1 vss {0.15f*cap_scale*wire_scale}
Cw_fx2 fx2 vss {0.15f*cap_scale*wire_scale}
Cw_fy2 fy2 vss {0.15f*cap_scale*wire_scale}
Cw_dx2 dx2 vss {0.15f*cap_scale*wire_scale}
Cw_dy2 dy2 vss {0.15f*cap_scale*wire_scale}
Cw_fx3 fx3 vss {0.15f*cap_scale*wire_scale}
Cw_fy3 fy3 vss {0.15f*cap_scale*wire_scale}
Cw_dx3 dx3 vss {0.15f*cap_scale*wire_scale}
Cw_dy3 dy3 vss {0.15f*cap_scale*wire_scale}
Cw_fx4 fx4 vss {0.15f*cap_scale*wire_scale}
Cw_fy4 fy4 vss {0.15f*cap_scale*wire_scale}
Cw_dx4 dx4 vss {0.15f*cap_scale*wire_scale}
Cw_dy4 dy4 vss {0.15f*cap_scale*wire_scale}
Cw_fx5 fx5 vss {0.15f*cap_scale*wire_scale}
Cw_fy5 fy5 vss {0.15f*cap_scale*wire_scale}
Cw_dx5 dx5 vss {0.15f*cap_scale*wire_scale}
Cw_dy5 dy5 vss {0.15f*cap_scale*wire_scale}
Cw_fx6 fx6 vss {0.15f*cap_scale*wire_scale}
Cw_fy6 fy6 vss {0.15f*cap_scale*wire_scale}
Cw_dx6 dx6 vss {0.15f*cap_scale*wire_scale}
Cw_fx7 fx7 vss {0.15f*cap_scale*wire_scale}
Cw_fy7 fy7 vss {0.15f*cap_scale*wire_scale}
Cw_dy7 dy7 vss {0.15f*cap_scale*wire_scale}
Cw_fb0 fb0 vss {0.15f*cap_scale*wire_scale}
Cw_fb1 fb1 vss {0.15f*cap_scale*wire_scale}
Cw_fb2 fb2 vss {0.15f*cap_scale*wire_scale}
Cw_fb3 fb3 vss {0.15f*cap_scale*wire_scale}
Cw_fb4 fb4 vss {0.15f*cap_scale*wire_scale}
Cw_fb5 fb5 vss {0.15f*cap_scale*wire_scale}
Cw_fb6 fb6 vss {0.15f*cap_scale*wire_scale}
Cw_fb7 fb7 vss {0.15f*cap_scale*wire_scale}
Cw_fq1_0 fq1_0 vss {0.15f*cap_scale*wire_scale}
Cw_fq1_1 fq1_1 vss {0.15f*cap_scale*wire_scale}
Cw_fq1_2 fq1_2 vss {0.15f*cap_scale*wire_scale}
Cw_fq1_3 fq1_3 vss {0.15f*cap_scale*wire_scale}
Cw_fq1_4 fq1_4 vss {0.15f*cap_scale*wire_scale}
Cw_fq1_5 fq1_5 vss {0.15f*cap_scale*wire_scale}
Cw_fq1_6 fq1_6 vss {0.15f*cap_scale*wire_scale}
Cw_fq1_7 fq1_7 vss {0.15f*cap_scale*wire_scale}
Cw_fq2_0 fq2_0 vss {0.15f*cap_scale*wire_scale}
Cw_fq2_1 fq2_1 vss {0.15f*cap_scale*wire_scale}
Cw_fq2_2 fq2_2 vss {0.15f*cap_scale*wire_scale}
Cw_fq2_3 fq2_3 vss {0.15f*cap_scale*wire_scale}
Cw_fq2_4 fq2_4 vss {0.15f*cap_scale*wire_scale}
Cw_fq2_5 fq2_5 vss {0.15f*cap_scale*wire_scale}
Cw_fq2_6 fq2_6 vss {0.15f*cap_scale*wire_scale}
Cw_fq2_7 fq2_7 vss {0.15f*cap_scale*wire_scale}
Cw_fq3_0 fq3_0 vss {0.15f*cap_scale*wire_scale}
Cw_fq3_1 fq3_1 vss {0.15f*cap_scale*wire_scale}
Cw_fq3_2 fq3_2 vss {0.15f*cap_scale*wire_scale}
Cw_fq3_3 fq3_3 vss {0.15f*cap_scale*wire_scale}
Cw_fq3_4 fq3_4 vss {0.15f*cap_scale*wire_scale}
Cw_fq3_5 fq3_5 vss {0.15f*cap_scale*wire_scale}
Cw_fq3_6 fq3_6 vss {0.15f*cap_scale*wire_scale}
Cw_fq3_7 fq3_7 vss {0.15f*cap_scale*wire_scale}
Cw_fq4_0 fq4_0 vss {0.15f*cap_scale*wire_scale}
Cw_fq4_1 fq4_1 vss {0.15f*cap_scale*wire_scale}
Cw_fq4_2 fq4_2 vss {0.15f*cap_scale*wire_scale}
Cw_fq4_3 fq4_3 vss {0.15f*cap_scale*wire_scale}
Cw_fq4_4 fq4_4 vss {0.15f*cap_scale*wire_scale}
Cw_fq4_5 fq4_5 vss {0.15f*cap_scale*wire_scale}
Cw_fq4_6 fq4_6 vss {0.15f*cap_scale*wire_scale}
Cw_fq4_7 fq4_7 vss {0.15f*cap_scale*wire_scale}
Cw_fq5_0 fq5_0 vss {0.15f*cap_scale*wire_scale}
Cw_fq5_1 fq5_1 vss {0.15f*cap_scale*wire_scale}
Cw_fq5_2 fq5_2 vss {0.15f*cap_scale*wire_scale}
Cw_fq5_3 fq5_3 vss {0.15f*cap_scale*wire_scale}
Cw_fq5_4 fq5_4 vss {0.15f*cap_scale*wire_scale}
Cw_fq5_5 fq5_5 vss {0.15f*cap_scale*wire_scale}
Cw_fq5_6 fq5_6 vss {0.15f*cap_scale*wire_scale}
Cw_fq5_7 fq5_7 vss {0.15f*cap_scale*wire_scale}
.ends
