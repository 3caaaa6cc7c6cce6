.subckt dco vdd vss nbias pbias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 a b c

* stage a to b
* starving pair, 523 fins against 64 in the mirror, 2x min length for flicker
Nps1 pv1 pbias vdd vdd pmos_lvt L=40n nfin=523 psej=4707n pdej=4707n
Nns1 nv1 nbias vss vss nmos_lvt L=40n nfin=523 psej=4707n pdej=4707n
* inverter wider than the starving pair, so that the mirror sets the edge rate
Npi1 b a pv1 pv1 pmos_lvt L=40n nfin=300 psej=2700n pdej=2700n
Nni1 b a nv1 nv1 nmos_lvt L=40n nfin=300 psej=2700n pdej=2700n

* stage b to c, sized as stage a to b
Nps2 pv2 pbias vdd vdd pmos_lvt L=40n nfin=523 psej=4707n pdej=4707n
Nns2 nv2 nbias vss vss nmos_lvt L=40n nfin=523 psej=4707n pdej=4707n
Npi2 c b pv2 pv2 pmos_lvt L=40n nfin=300 psej=2700n pdej=2700n
Nni2 c b nv2 nv2 nmos_lvt L=40n nfin=300 psej=2700n pdej=2700n

* stage c to a, three times stage a to b, into the fine bank on a
Nps3 pv3 pbias vdd vdd pmos_lvt L=40n nfin=1569 psej=14121n pdej=14121n
Nns3 nv3 nbias vss vss nmos_lvt L=40n nfin=1569 psej=14121n pdej=14121n
Npi3 a c pv3 pv3 pmos_lvt L=40n nfin=900 psej=8100n pdej=8100n
Nni3 a c nv3 nv3 nmos_lvt L=40n nfin=900 psej=8100n pdej=8100n

* coarse bank, binary on 18.54 fF; switch fins follow the capacitor, so every bit has the same RC
Cc0_a a cb0_a {18.54f*cap_scale}
Ncs0_a cb0_a c0 vss vss nmos_lvt L=20n nfin=16 psej=144n pdej=144n
Cc1_a a cb1_a {37.08f*cap_scale}
Ncs1_a cb1_a c1 vss vss nmos_lvt L=20n nfin=31 psej=279n pdej=279n
Cc2_a a cb2_a {74.16f*cap_scale}
Ncs2_a cb2_a c2 vss vss nmos_lvt L=20n nfin=62 psej=558n pdej=558n
Cc3_a a cb3_a {148.3f*cap_scale}
Ncs3_a cb3_a c3 vss vss nmos_lvt L=20n nfin=124 psej=1116n pdej=1116n
Cc4_a a cb4_a {341.1f*cap_scale}
Ncs4_a cb4_a c4 vss vss nmos_lvt L=20n nfin=285 psej=2565n pdej=2565n
Cc5_a a cb5_a {800.9f*cap_scale}
Ncs5_a cb5_a c5 vss vss nmos_lvt L=20n nfin=668 psej=6012n pdej=6012n

Cc0_b b cb0_b {18.54f*cap_scale}
Ncs0_b cb0_b c0 vss vss nmos_lvt L=20n nfin=16 psej=144n pdej=144n
Cc1_b b cb1_b {37.08f*cap_scale}
Ncs1_b cb1_b c1 vss vss nmos_lvt L=20n nfin=31 psej=279n pdej=279n
Cc2_b b cb2_b {74.16f*cap_scale}
Ncs2_b cb2_b c2 vss vss nmos_lvt L=20n nfin=62 psej=558n pdej=558n
Cc3_b b cb3_b {148.3f*cap_scale}
Ncs3_b cb3_b c3 vss vss nmos_lvt L=20n nfin=124 psej=1116n pdej=1116n
Cc4_b b cb4_b {341.1f*cap_scale}
Ncs4_b cb4_b c4 vss vss nmos_lvt L=20n nfin=285 psej=2565n pdej=2565n
Cc5_b b cb5_b {800.9f*cap_scale}
Ncs5_b cb5_b c5 vss vss nmos_lvt L=20n nfin=668 psej=6012n pdej=6012n

Cc0_c c cb0_c {18.54f*cap_scale}
Ncs0_c cb0_c c0 vss vss nmos_lvt L=20n nfin=16 psej=144n pdej=144n
Cc1_c c cb1_c {37.08f*cap_scale}
Ncs1_c cb1_c c1 vss vss nmos_lvt L=20n nfin=31 psej=279n pdej=279n
Cc2_c c cb2_c {74.16f*cap_scale}
Ncs2_c cb2_c c2 vss vss nmos_lvt L=20n nfin=62 psej=558n pdej=558n
Cc3_c c cb3_c {148.3f*cap_scale}
Ncs3_c cb3_c c3 vss vss nmos_lvt L=20n nfin=124 psej=1116n pdej=1116n
Cc4_c c cb4_c {341.1f*cap_scale}
Ncs4_c cb4_c c4 vss vss nmos_lvt L=20n nfin=285 psej=2565n pdej=2565n
Cc5_c c cb5_c {800.9f*cap_scale}
Ncs5_c cb5_c c5 vss vss nmos_lvt L=20n nfin=668 psej=6012n pdej=6012n

* fine drivers, three inverters a bit
* dummy gates give every bit the first stage load of bit 7, and the second stage dummies trim every line to one delay
* the trims are set from the line crossings at 127/128 in the carry deck, because the net loads slow the small bits most
Nf1p0 fx0 f0 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ the same light load on every kit buffer
Nf1n0 fx0 f0 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ the same light load on every kit buffer
Nf2p0 fy0 fx0 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min
Nf2n0 fy0 fx0 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min
Nfp0 fn0 fy0 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ fan-out of about 10 into the 34-fin switch
Nfn0 fn0 fy0 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ fan-out of about 10 into the 34-fin switch
Nd1p0 dx0 fx0 vdd vdd pmos_lvt L=20n nfin=20 psej=180n pdej=180n $ dummy gate, first stage load as on bit 7
Nd1n0 dx0 fx0 vss vss nmos_lvt L=20n nfin=20 psej=180n pdej=180n $ dummy gate, first stage load as on bit 7
Nd2p0 dy0 fy0 vdd vdd pmos_lvt L=20n nfin=5 psej=45n pdej=45n $ dummy gate, delay trim
Nd2n0 dy0 fy0 vss vss nmos_lvt L=20n nfin=5 psej=45n pdej=45n $ dummy gate, delay trim
Nf1p1 fx1 f1 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ the same light load on every kit buffer
Nf1n1 fx1 f1 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ the same light load on every kit buffer
Nf2p1 fy1 fx1 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min
Nf2n1 fy1 fx1 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min
Nfp1 fn1 fy1 vdd vdd pmos_lvt L=20n nfin=4 psej=36n pdej=36n $ fan-out of about 10 into the 68-fin switch
Nfn1 fn1 fy1 vss vss nmos_lvt L=20n nfin=4 psej=36n pdej=36n $ fan-out of about 10 into the 68-fin switch
Nd1p1 dx1 fx1 vdd vdd pmos_lvt L=20n nfin=20 psej=180n pdej=180n $ dummy gate, first stage load as on bit 7
Nd1n1 dx1 fx1 vss vss nmos_lvt L=20n nfin=20 psej=180n pdej=180n $ dummy gate, first stage load as on bit 7
Nd2p1 dy1 fy1 vdd vdd pmos_lvt L=20n nfin=4 psej=36n pdej=36n $ dummy gate, delay trim
Nd2n1 dy1 fy1 vss vss nmos_lvt L=20n nfin=4 psej=36n pdej=36n $ dummy gate, delay trim
Nf1p2 fx2 f2 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ the same light load on every kit buffer
Nf1n2 fx2 f2 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ the same light load on every kit buffer
Nf2p2 fy2 fx2 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min
Nf2n2 fy2 fx2 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min
Nfp2 fn2 fy2 vdd vdd pmos_lvt L=20n nfin=7 psej=63n pdej=63n $ fan-out of about 10 into the 135-fin switch
Nfn2 fn2 fy2 vss vss nmos_lvt L=20n nfin=7 psej=63n pdej=63n $ fan-out of about 10 into the 135-fin switch
Nd1p2 dx2 fx2 vdd vdd pmos_lvt L=20n nfin=20 psej=180n pdej=180n $ dummy gate, first stage load as on bit 7
Nd1n2 dx2 fx2 vss vss nmos_lvt L=20n nfin=20 psej=180n pdej=180n $ dummy gate, first stage load as on bit 7
Nd2p2 dy2 fy2 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ dummy gate, delay trim
Nd2n2 dy2 fy2 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ dummy gate, delay trim
Nf1p3 fx3 f3 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ the same light load on every kit buffer
Nf1n3 fx3 f3 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ the same light load on every kit buffer
Nf2p3 fy3 fx3 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ fan-out of about 10
Nf2n3 fy3 fx3 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ fan-out of about 10
Nfp3 fn3 fy3 vdd vdd pmos_lvt L=20n nfin=13 psej=117n pdej=117n $ fan-out of about 10 into the 270-fin switch
Nfn3 fn3 fy3 vss vss nmos_lvt L=20n nfin=13 psej=117n pdej=117n $ fan-out of about 10 into the 270-fin switch
Nd1p3 dx3 fx3 vdd vdd pmos_lvt L=20n nfin=19 psej=171n pdej=171n $ dummy gate, first stage load as on bit 7
Nd1n3 dx3 fx3 vss vss nmos_lvt L=20n nfin=19 psej=171n pdej=171n $ dummy gate, first stage load as on bit 7
Nd2p3 dy3 fy3 vdd vdd pmos_lvt L=20n nfin=4 psej=36n pdej=36n $ dummy gate, delay trim
Nd2n3 dy3 fy3 vss vss nmos_lvt L=20n nfin=4 psej=36n pdej=36n $ dummy gate, delay trim
Nf1p4 fx4 f4 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ the same light load on every kit buffer
Nf1n4 fx4 f4 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ the same light load on every kit buffer
Nf2p4 fy4 fx4 vdd vdd pmos_lvt L=20n nfin=3 psej=27n pdej=27n $ fan-out of about 10
Nf2n4 fy4 fx4 vss vss nmos_lvt L=20n nfin=3 psej=27n pdej=27n $ fan-out of about 10
Nfp4 fn4 fy4 vdd vdd pmos_lvt L=20n nfin=26 psej=234n pdej=234n $ fan-out of about 10 into the 540-fin switch
Nfn4 fn4 fy4 vss vss nmos_lvt L=20n nfin=26 psej=234n pdej=234n $ fan-out of about 10 into the 540-fin switch
Nd1p4 dx4 fx4 vdd vdd pmos_lvt L=20n nfin=18 psej=162n pdej=162n $ dummy gate, first stage load as on bit 7
Nd1n4 dx4 fx4 vss vss nmos_lvt L=20n nfin=18 psej=162n pdej=162n $ dummy gate, first stage load as on bit 7
Nd2p4 dy4 fy4 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ dummy gate, delay trim
Nd2n4 dy4 fy4 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ dummy gate, delay trim
Nf1p5 fx5 f5 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ the same light load on every kit buffer
Nf1n5 fx5 f5 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ the same light load on every kit buffer
Nf2p5 fy5 fx5 vdd vdd pmos_lvt L=20n nfin=6 psej=54n pdej=54n $ fan-out of about 10
Nf2n5 fy5 fx5 vss vss nmos_lvt L=20n nfin=6 psej=54n pdej=54n $ fan-out of about 10
Nfp5 fn5 fy5 vdd vdd pmos_lvt L=20n nfin=52 psej=468n pdej=468n $ fan-out of about 10 into the 1080-fin switch
Nfn5 fn5 fy5 vss vss nmos_lvt L=20n nfin=52 psej=468n pdej=468n $ fan-out of about 10 into the 1080-fin switch
Nd1p5 dx5 fx5 vdd vdd pmos_lvt L=20n nfin=15 psej=135n pdej=135n $ dummy gate, first stage load as on bit 7
Nd1n5 dx5 fx5 vss vss nmos_lvt L=20n nfin=15 psej=135n pdej=135n $ dummy gate, first stage load as on bit 7
Nf1p6 fx6 f6 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ the same light load on every kit buffer
Nf1n6 fx6 f6 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ the same light load on every kit buffer
Nf2p6 fy6 fx6 vdd vdd pmos_lvt L=20n nfin=11 psej=99n pdej=99n $ fan-out of about 10
Nf2n6 fy6 fx6 vss vss nmos_lvt L=20n nfin=11 psej=99n pdej=99n $ fan-out of about 10
Nfp6 fn6 fy6 vdd vdd pmos_lvt L=20n nfin=104 psej=936n pdej=936n $ fan-out of about 10 into the 2160-fin switch
Nfn6 fn6 fy6 vss vss nmos_lvt L=20n nfin=104 psej=936n pdej=936n $ fan-out of about 10 into the 2160-fin switch
Nd1p6 dx6 fx6 vdd vdd pmos_lvt L=20n nfin=10 psej=90n pdej=90n $ dummy gate, first stage load as on bit 7
Nd1n6 dx6 fx6 vss vss nmos_lvt L=20n nfin=10 psej=90n pdej=90n $ dummy gate, first stage load as on bit 7
Nd2p6 dy6 fy6 vdd vdd pmos_lvt L=20n nfin=9 psej=81n pdej=81n $ dummy gate, delay trim
Nd2n6 dy6 fy6 vss vss nmos_lvt L=20n nfin=9 psej=81n pdej=81n $ dummy gate, delay trim
Nf1p7 fx7 f7 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ the same light load on every kit buffer
Nf1n7 fx7 f7 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ the same light load on every kit buffer
Nf2p7 fy7 fx7 vdd vdd pmos_lvt L=20n nfin=21 psej=189n pdej=189n $ fan-out of about 10
Nf2n7 fy7 fx7 vss vss nmos_lvt L=20n nfin=21 psej=189n pdej=189n $ fan-out of about 10
Nfp7 fn7 fy7 vdd vdd pmos_lvt L=20n nfin=208 psej=1872n pdej=1872n $ fan-out of about 10 into the 4320-fin switch
Nfn7 fn7 fy7 vss vss nmos_lvt L=20n nfin=208 psej=1872n pdej=1872n $ fan-out of about 10 into the 4320-fin switch
Nd2p7 dy7 fy7 vdd vdd pmos_lvt L=20n nfin=26 psej=234n pdej=234n $ dummy gate, delay trim
Nd2n7 dy7 fy7 vss vss nmos_lvt L=20n nfin=26 psej=234n pdej=234n $ dummy gate, delay trim

* fine bank, binary on 2.3 fF; each switch carries its bit and every copy of it
* a bottom-plate capacitor of 2.71 times the bit keeps part of it in place when the switch opens,
* so a bit that carries F times its size with its copies steps by F^2/(F+2.71) of its size, near the square law the fine gain needs
* a bleed on each plate node returns an opened plate to ground within a few periods, so the
* frequency of a code does not hang on the ring phase at which its switches last opened
Cf0 a fb0 {2.3f*cap_scale}
Cp0 fb0 vss {6.233f*cap_scale}
Rb0 fb0 vss {5.86e+04*res_scale} $ bleed, 0.5 ns with the bit's plates: an open plate rests at ground, not at the charge of its opening
Nfs0 fb0 fn0 vss vss nmos_lvt L=20n nfin=34 psej=306n pdej=306n
Cf1 a fb1 {4.6f*cap_scale}
Cp1 fb1 vss {12.47f*cap_scale}
Rb1 fb1 vss {2.93e+04*res_scale} $ bleed, 0.5 ns with the bit's plates: an open plate rests at ground, not at the charge of its opening
Nfs1 fb1 fn1 vss vss nmos_lvt L=20n nfin=68 psej=612n pdej=612n
Cf2 a fb2 {9.2f*cap_scale}
Cp2 fb2 vss {24.93f*cap_scale}
Rb2 fb2 vss {1.465e+04*res_scale} $ bleed, 0.5 ns with the bit's plates: an open plate rests at ground, not at the charge of its opening
Nfs2 fb2 fn2 vss vss nmos_lvt L=20n nfin=135 psej=1215n pdej=1215n
Cf3 a fb3 {18.4f*cap_scale}
Cp3 fb3 vss {49.86f*cap_scale}
Rb3 fb3 vss {7325*res_scale} $ bleed, 0.5 ns with the bit's plates: an open plate rests at ground, not at the charge of its opening
Nfs3 fb3 fn3 vss vss nmos_lvt L=20n nfin=270 psej=2430n pdej=2430n
Cf4 a fb4 {36.8f*cap_scale}
Cp4 fb4 vss {99.73f*cap_scale}
Rb4 fb4 vss {3662*res_scale} $ bleed, 0.5 ns with the bit's plates: an open plate rests at ground, not at the charge of its opening
Nfs4 fb4 fn4 vss vss nmos_lvt L=20n nfin=540 psej=4860n pdej=4860n
Cf5 a fb5 {73.6f*cap_scale}
Cp5 fb5 vss {199.5f*cap_scale}
Rb5 fb5 vss {1831*res_scale} $ bleed, 0.5 ns with the bit's plates: an open plate rests at ground, not at the charge of its opening
Nfs5 fb5 fn5 vss vss nmos_lvt L=20n nfin=1080 psej=9720n pdej=9720n
Cf6 a fb6 {147.2f*cap_scale}
Cp6 fb6 vss {398.9f*cap_scale}
Rb6 fb6 vss {915.6*res_scale} $ bleed, 0.5 ns with the bit's plates: an open plate rests at ground, not at the charge of its opening
Nfs6 fb6 fn6 vss vss nmos_lvt L=20n nfin=2160 psej=19440n pdej=19440n
Cf7 a fb7 {294.4f*cap_scale}
Cp7 fb7 vss {797.8f*cap_scale}
Rb7 fb7 vss {457.8*res_scale} $ bleed, 0.5 ns with the bit's plates: an open plate rests at ground, not at the charge of its opening
Nfs7 fb7 fn7 vss vss nmos_lvt L=20n nfin=4320 psej=38880n pdej=38880n

* copy of the fine bank at 0.783 of its size, switched in by c1
Cq1_0 a fq1_0 {1.801f*cap_scale}
Nqs1_0 fq1_0 c1 fb0 vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n
Cq1_1 a fq1_1 {3.602f*cap_scale}
Nqs1_1 fq1_1 c1 fb1 vss nmos_lvt L=20n nfin=4 psej=36n pdej=36n
Cq1_2 a fq1_2 {7.204f*cap_scale}
Nqs1_2 fq1_2 c1 fb2 vss nmos_lvt L=20n nfin=7 psej=63n pdej=63n
Cq1_3 a fq1_3 {14.41f*cap_scale}
Nqs1_3 fq1_3 c1 fb3 vss nmos_lvt L=20n nfin=13 psej=117n pdej=117n
Cq1_4 a fq1_4 {28.81f*cap_scale}
Nqs1_4 fq1_4 c1 fb4 vss nmos_lvt L=20n nfin=25 psej=225n pdej=225n
Cq1_5 a fq1_5 {57.63f*cap_scale}
Nqs1_5 fq1_5 c1 fb5 vss nmos_lvt L=20n nfin=49 psej=441n pdej=441n
Cq1_6 a fq1_6 {115.3f*cap_scale}
Nqs1_6 fq1_6 c1 fb6 vss nmos_lvt L=20n nfin=97 psej=873n pdej=873n
Cq1_7 a fq1_7 {230.5f*cap_scale}
Nqs1_7 fq1_7 c1 fb7 vss nmos_lvt L=20n nfin=193 psej=1737n pdej=1737n

* copy of the fine bank at 1.069 of its size, switched in by c2
Cq2_0 a fq2_0 {2.459f*cap_scale}
Nqs2_0 fq2_0 c2 fb0 vss nmos_lvt L=20n nfin=3 psej=27n pdej=27n
Cq2_1 a fq2_1 {4.917f*cap_scale}
Nqs2_1 fq2_1 c2 fb1 vss nmos_lvt L=20n nfin=5 psej=45n pdej=45n
Cq2_2 a fq2_2 {9.835f*cap_scale}
Nqs2_2 fq2_2 c2 fb2 vss nmos_lvt L=20n nfin=9 psej=81n pdej=81n
Cq2_3 a fq2_3 {19.67f*cap_scale}
Nqs2_3 fq2_3 c2 fb3 vss nmos_lvt L=20n nfin=17 psej=153n pdej=153n
Cq2_4 a fq2_4 {39.34f*cap_scale}
Nqs2_4 fq2_4 c2 fb4 vss nmos_lvt L=20n nfin=33 psej=297n pdej=297n
Cq2_5 a fq2_5 {78.68f*cap_scale}
Nqs2_5 fq2_5 c2 fb5 vss nmos_lvt L=20n nfin=66 psej=594n pdej=594n
Cq2_6 a fq2_6 {157.4f*cap_scale}
Nqs2_6 fq2_6 c2 fb6 vss nmos_lvt L=20n nfin=132 psej=1188n pdej=1188n
Cq2_7 a fq2_7 {314.7f*cap_scale}
Nqs2_7 fq2_7 c2 fb7 vss nmos_lvt L=20n nfin=263 psej=2367n pdej=2367n

* copy of the fine bank at 1.8 of its size, switched in by c3
Cq3_0 a fq3_0 {4.14f*cap_scale}
Nqs3_0 fq3_0 c3 fb0 vss nmos_lvt L=20n nfin=4 psej=36n pdej=36n
Cq3_1 a fq3_1 {8.28f*cap_scale}
Nqs3_1 fq3_1 c3 fb1 vss nmos_lvt L=20n nfin=7 psej=63n pdej=63n
Cq3_2 a fq3_2 {16.56f*cap_scale}
Nqs3_2 fq3_2 c3 fb2 vss nmos_lvt L=20n nfin=14 psej=126n pdej=126n
Cq3_3 a fq3_3 {33.12f*cap_scale}
Nqs3_3 fq3_3 c3 fb3 vss nmos_lvt L=20n nfin=28 psej=252n pdej=252n
Cq3_4 a fq3_4 {66.24f*cap_scale}
Nqs3_4 fq3_4 c3 fb4 vss nmos_lvt L=20n nfin=56 psej=504n pdej=504n
Cq3_5 a fq3_5 {132.5f*cap_scale}
Nqs3_5 fq3_5 c3 fb5 vss nmos_lvt L=20n nfin=111 psej=999n pdej=999n
Cq3_6 a fq3_6 {265f*cap_scale}
Nqs3_6 fq3_6 c3 fb6 vss nmos_lvt L=20n nfin=221 psej=1989n pdej=1989n
Cq3_7 a fq3_7 {529.9f*cap_scale}
Nqs3_7 fq3_7 c3 fb7 vss nmos_lvt L=20n nfin=442 psej=3978n pdej=3978n

* copy of the fine bank at 3.453 of its size, switched in by c4
Cq4_0 a fq4_0 {7.942f*cap_scale}
Nqs4_0 fq4_0 c4 fb0 vss nmos_lvt L=20n nfin=7 psej=63n pdej=63n
Cq4_1 a fq4_1 {15.88f*cap_scale}
Nqs4_1 fq4_1 c4 fb1 vss nmos_lvt L=20n nfin=14 psej=126n pdej=126n
Cq4_2 a fq4_2 {31.77f*cap_scale}
Nqs4_2 fq4_2 c4 fb2 vss nmos_lvt L=20n nfin=27 psej=243n pdej=243n
Cq4_3 a fq4_3 {63.54f*cap_scale}
Nqs4_3 fq4_3 c4 fb3 vss nmos_lvt L=20n nfin=53 psej=477n pdej=477n
Cq4_4 a fq4_4 {127.1f*cap_scale}
Nqs4_4 fq4_4 c4 fb4 vss nmos_lvt L=20n nfin=106 psej=954n pdej=954n
Cq4_5 a fq4_5 {254.1f*cap_scale}
Nqs4_5 fq4_5 c4 fb5 vss nmos_lvt L=20n nfin=212 psej=1908n pdej=1908n
Cq4_6 a fq4_6 {508.3f*cap_scale}
Nqs4_6 fq4_6 c4 fb6 vss nmos_lvt L=20n nfin=424 psej=3816n pdej=3816n
Cq4_7 a fq4_7 {1017f*cap_scale}
Nqs4_7 fq4_7 c4 fb7 vss nmos_lvt L=20n nfin=848 psej=7632n pdej=7632n

* copy of the fine bank at 9.5 of its size, switched in by c5
Cq5_0 a fq5_0 {21.85f*cap_scale}
Nqs5_0 fq5_0 c5 fb0 vss nmos_lvt L=20n nfin=19 psej=171n pdej=171n
Cq5_1 a fq5_1 {43.7f*cap_scale}
Nqs5_1 fq5_1 c5 fb1 vss nmos_lvt L=20n nfin=37 psej=333n pdej=333n
Cq5_2 a fq5_2 {87.4f*cap_scale}
Nqs5_2 fq5_2 c5 fb2 vss nmos_lvt L=20n nfin=73 psej=657n pdej=657n
Cq5_3 a fq5_3 {174.8f*cap_scale}
Nqs5_3 fq5_3 c5 fb3 vss nmos_lvt L=20n nfin=146 psej=1314n pdej=1314n
Cq5_4 a fq5_4 {349.6f*cap_scale}
Nqs5_4 fq5_4 c5 fb4 vss nmos_lvt L=20n nfin=292 psej=2628n pdej=2628n
Cq5_5 a fq5_5 {699.2f*cap_scale}
Nqs5_5 fq5_5 c5 fb5 vss nmos_lvt L=20n nfin=583 psej=5247n pdej=5247n
Cq5_6 a fq5_6 {1398f*cap_scale}
Nqs5_6 fq5_6 c5 fb6 vss nmos_lvt L=20n nfin=1166 psej=10494n pdej=10494n
Cq5_7 a fq5_7 {2797f*cap_scale}
Nqs5_7 fq5_7 c5 fb7 vss nmos_lvt L=20n nfin=2331 psej=20979n pdej=20979n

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
Cw_fx6 fx6 vss {0.15f*cap_scale*wire_scale}
Cw_fy6 fy6 vss {0.15f*cap_scale*wire_scale}
Cw_dx6 dx6 vss {0.15f*cap_scale*wire_scale}
Cw_dy6 dy6 vss {0.15f*cap_scale*wire_scale}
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
