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
Nnpe qp vss vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ off, as pe1's input gate on q1
Nppe qp vdd vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ off, as pe1's input gate on q1

* copy of counter bit 0
* each copy's slave keeper goes to vss in place of qb, so the copy resets while its
* clock is low and makes the carry's edge at every reference edge
Nncb0 cb0 qp vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 0
Npcb0 cb0 qp vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 0
Nntm0 ma0 cb0 qb0 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 0
Nptm0 ma0 qp qb0 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 0
Nnm0 mb0 ma0 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 0
Npm0 mb0 ma0 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 0
Nnf0 mf0 mb0 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 0
Npf0 mf0 mb0 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 0
Nntf0 ma0 qp mf0 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 0
Nptf0 ma0 cb0 mf0 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 0
Nnts0 sa0 qp mb0 vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 0
Npts0 sa0 cb0 mb0 vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 0
Nnq0 q0 sa0 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 0
Npq0 q0 sa0 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 0
Nnqb0 qb0 q0 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 0
Npqb0 qb0 q0 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 0
Nntk0 sa0 cb0 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 0's keeper gate
Nptk0 sa0 qp vss vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 0's keeper gate
Nnke0 q0 vss vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ off, as ke0's input gate
Npke0 q0 vdd vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ off, as ke0's input gate
Nnkl0 q0 vdd m0 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ on, as kl0's input gate before late_c
Npkl0 q0 vss m0 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ on, as kl0's input gate before late_c
Nnkm0 mo0 m0 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as kl0's master inverter
Npkm0 mo0 m0 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as kl0's master inverter

* copy of counter bit 1
Nncb1 cb1 qb0 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 1
Npcb1 cb1 qb0 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 1
Nntm1 ma1 cb1 qb1 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 1
Nptm1 ma1 qb0 qb1 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 1
Nnm1 mb1 ma1 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 1
Npm1 mb1 ma1 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 1
Nnf1 mf1 mb1 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 1
Npf1 mf1 mb1 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 1
Nntf1 ma1 qb0 mf1 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 1
Nptf1 ma1 cb1 mf1 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 1
Nnts1 sa1 qb0 mb1 vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 1
Npts1 sa1 cb1 mb1 vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 1
Nnq1 q1 sa1 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 1
Npq1 q1 sa1 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 1
Nnqb1 qb1 q1 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 1
Npqb1 qb1 q1 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 1
Nntk1 sa1 cb1 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 1's keeper gate
Nptk1 sa1 qb0 vss vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 1's keeper gate
Nnke1 q1 vss vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ off, as ke1's input gate
Npke1 q1 vdd vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ off, as ke1's input gate
Nnkl1 q1 vdd m1 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ on, as kl1's input gate before late_c
Npkl1 q1 vss m1 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ on, as kl1's input gate before late_c
Nnkm1 mo1 m1 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as kl1's master inverter
Npkm1 mo1 m1 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as kl1's master inverter

* copy of counter bit 2
Nncb2 cb2 qb1 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 2
Npcb2 cb2 qb1 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 2
Nntm2 ma2 cb2 qb2 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 2
Nptm2 ma2 qb1 qb2 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 2
Nnm2 mb2 ma2 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 2
Npm2 mb2 ma2 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 2
Nnf2 mf2 mb2 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 2
Npf2 mf2 mb2 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 2
Nntf2 ma2 qb1 mf2 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 2
Nptf2 ma2 cb2 mf2 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 2
Nnts2 sa2 qb1 mb2 vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 2
Npts2 sa2 cb2 mb2 vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 2
Nnq2 q2 sa2 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 2
Npq2 q2 sa2 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 2
Nnqb2 qb2 q2 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 2
Npqb2 qb2 q2 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 2
Nntk2 sa2 cb2 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 2's keeper gate
Nptk2 sa2 qb1 vss vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 2's keeper gate
Nnke2 q2 vss vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ off, as ke2's input gate
Npke2 q2 vdd vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ off, as ke2's input gate
Nnkl2 q2 vdd m2 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ on, as kl2's input gate before late_c
Npkl2 q2 vss m2 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ on, as kl2's input gate before late_c
Nnkm2 mo2 m2 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as kl2's master inverter
Npkm2 mo2 m2 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as kl2's master inverter

* copy of counter bit 3
Nncb3 cb3 qb2 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 3
Npcb3 cb3 qb2 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 3
Nntm3 ma3 cb3 qb3 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 3
Nptm3 ma3 qb2 qb3 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 3
Nnm3 mb3 ma3 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 3
Npm3 mb3 ma3 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 3
Nnf3 mf3 mb3 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 3
Npf3 mf3 mb3 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 3
Nntf3 ma3 qb2 mf3 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 3
Nptf3 ma3 cb3 mf3 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 3
Nnts3 sa3 qb2 mb3 vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 3
Npts3 sa3 cb3 mb3 vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 3
Nnq3 q3 sa3 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 3
Npq3 q3 sa3 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 3
Nnqb3 qb3 q3 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 3
Npqb3 qb3 q3 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 3
Nntk3 sa3 cb3 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 3's keeper gate
Nptk3 sa3 qb2 vss vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 3's keeper gate
Nnke3 q3 vss vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ off, as ke3's input gate
Npke3 q3 vdd vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ off, as ke3's input gate
Nnkl3 q3 vdd m3 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ on, as kl3's input gate before late_c
Npkl3 q3 vss m3 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ on, as kl3's input gate before late_c
Nnkm3 mo3 m3 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as kl3's master inverter
Npkm3 mo3 m3 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as kl3's master inverter

* copy of counter bit 4
Nncb4 cb4 qb3 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 4
Npcb4 cb4 qb3 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 4
Nntm4 ma4 cb4 qb4 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 4
Nptm4 ma4 qb3 qb4 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 4
Nnm4 mb4 ma4 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 4
Npm4 mb4 ma4 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 4
Nnf4 mf4 mb4 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 4
Npf4 mf4 mb4 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 4
Nntf4 ma4 qb3 mf4 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 4
Nptf4 ma4 cb4 mf4 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 4
Nnts4 sa4 qb3 mb4 vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 4
Npts4 sa4 cb4 mb4 vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 4
Nnq4 q4 sa4 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 4
Npq4 q4 sa4 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 4
Nnqb4 qb4 q4 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 4
Npqb4 qb4 q4 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ as bit 4
Nntk4 sa4 cb4 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 4's keeper gate
Nptk4 sa4 qb3 vss vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as bit 4's keeper gate
Nnke4 q4 vss vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ off, as ke4's input gate
Npke4 q4 vdd vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ off, as ke4's input gate
Nnkl4 q4 vdd m4 vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ on, as kl4's input gate before late_c
Npkl4 q4 vss m4 vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ on, as kl4's input gate before late_c
Nnkm4 mo4 m4 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as kl4's master inverter
Npkm4 mo4 m4 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ as kl4's master inverter

* late_p spacing
Nnb pb qp vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min, in place of pl1 on q1
Npb pb qp vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min, in place of pl1 on q1
Nnp1 p1 pb vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min with a 2-fin load, 15 to 24 ps a stage at ss
Npp1 p1 pb vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min with a 2-fin load, 15 to 24 ps a stage at ss
Nnpl1 pe1 p1 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ gate load, sets the stage delay with the wire
Nppl1 pe1 p1 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ gate load, sets the stage delay with the wire
Nnp2 p2 p1 vss vss nmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min with a 2-fin load, 15 to 24 ps a stage at ss
Npp2 p2 p1 vdd vdd pmos_lvt L=20n nfin=1 psej=9n pdej=9n $ min with a 2-fin load, 15 to 24 ps a stage at ss
Nnpl2 pe2 p2 vss vss nmos_lvt L=20n nfin=2 psej=18n pdej=18n $ gate load, sets the stage delay with the wire
Nppl2 pe2 p2 vdd vdd pmos_lvt L=20n nfin=2 psej=18n pdej=18n $ gate load, sets the stage delay with the wire
Nnpo late_p p2 vss vss nmos_lvt L=20n nfin=4 psej=36n pdej=36n $ sharp edge into two flop clocks
Nppo late_p p2 vdd vdd pmos_lvt L=20n nfin=4 psej=36n pdej=36n $ sharp edge into two flop clocks

* late_c spacing
Nnc1 c1 qb4 vss vss nmos_lvt L=50n nfin=2 psej=18n pdej=18n $ 2.5x min length with a 6-fin load, about 38 ps a stage at ss
Npc1 c1 qb4 vdd vdd pmos_lvt L=50n nfin=2 psej=18n pdej=18n $ 2.5x min length with a 6-fin load, about 38 ps a stage at ss
Nncl1 ce1 c1 vss vss nmos_lvt L=20n nfin=6 psej=54n pdej=54n $ gate load, sets the stage delay with the wire
Npcl1 ce1 c1 vdd vdd pmos_lvt L=20n nfin=6 psej=54n pdej=54n $ gate load, sets the stage delay with the wire
Nnc2 c2 c1 vss vss nmos_lvt L=50n nfin=2 psej=18n pdej=18n $ 2.5x min length with a 6-fin load, about 38 ps a stage at ss
Npc2 c2 c1 vdd vdd pmos_lvt L=50n nfin=2 psej=18n pdej=18n $ 2.5x min length with a 6-fin load, about 38 ps a stage at ss
Nncl2 ce2 c2 vss vss nmos_lvt L=20n nfin=6 psej=54n pdej=54n $ gate load, sets the stage delay with the wire
Npcl2 ce2 c2 vdd vdd pmos_lvt L=20n nfin=6 psej=54n pdej=54n $ gate load, sets the stage delay with the wire
Nnc3 c3 c2 vss vss nmos_lvt L=50n nfin=2 psej=18n pdej=18n $ 2.5x min length with a 6-fin load, about 38 ps a stage at ss
Npc3 c3 c2 vdd vdd pmos_lvt L=50n nfin=2 psej=18n pdej=18n $ 2.5x min length with a 6-fin load, about 38 ps a stage at ss
Nncl3 ce3 c3 vss vss nmos_lvt L=20n nfin=6 psej=54n pdej=54n $ gate load, sets the stage delay with the wire
Npcl3 ce3 c3 vdd vdd pmos_lvt L=20n nfin=6 psej=54n pdej=54n $ gate load, sets the stage delay with the wire
Nnco late_c c3 vss vss nmos_lvt L=20n nfin=4 psej=36n pdej=36n $ sharp edge into five flop clocks
Npco late_c c3 vdd vdd pmos_lvt L=20n nfin=4 psej=36n pdej=36n $ sharp edge into five flop clocks

* wire load
Cw_rb rb vss {0.15f*cap_scale*wire_scale}
Cw_ck ck vss {0.15f*cap_scale*wire_scale}
Cw_ckd ckd vss {0.15f*cap_scale*wire_scale}
Cw_sp sp vss {0.15f*cap_scale*wire_scale}
Cw_nsp nsp vss {0.15f*cap_scale*wire_scale}
Cw_px px vss {0.15f*cap_scale*wire_scale}
Cw_xp xp vss {0.15f*cap_scale*wire_scale}
Cw_qp qp vss {0.15f*cap_scale*wire_scale}
Cw_cb0 cb0 vss {0.15f*cap_scale*wire_scale}
Cw_ma0 ma0 vss {0.15f*cap_scale*wire_scale}
Cw_mb0 mb0 vss {0.15f*cap_scale*wire_scale}
Cw_mf0 mf0 vss {0.15f*cap_scale*wire_scale}
Cw_sa0 sa0 vss {0.15f*cap_scale*wire_scale}
Cw_q0 q0 vss {0.15f*cap_scale*wire_scale}
Cw_qb0 qb0 vss {0.15f*cap_scale*wire_scale}
Cw_m0 m0 vss {0.15f*cap_scale*wire_scale}
Cw_mo0 mo0 vss {0.15f*cap_scale*wire_scale}
Cw_cb1 cb1 vss {0.15f*cap_scale*wire_scale}
Cw_ma1 ma1 vss {0.15f*cap_scale*wire_scale}
Cw_mb1 mb1 vss {0.15f*cap_scale*wire_scale}
Cw_mf1 mf1 vss {0.15f*cap_scale*wire_scale}
Cw_sa1 sa1 vss {0.15f*cap_scale*wire_scale}
Cw_q1 q1 vss {0.15f*cap_scale*wire_scale}
Cw_qb1 qb1 vss {0.15f*cap_scale*wire_scale}
Cw_m1 m1 vss {0.15f*cap_scale*wire_scale}
Cw_mo1 mo1 vss {0.15f*cap_scale*wire_scale}
Cw_cb2 cb2 vss {0.15f*cap_scale*wire_scale}
Cw_ma2 ma2 vss {0.15f*cap_scale*wire_scale}
Cw_mb2 mb2 vss {0.15f*cap_scale*wire_scale}
Cw_mf2 mf2 vss {0.15f*cap_scale*wire_scale}
Cw_sa2 sa2 vss {0.15f*cap_scale*wire_scale}
Cw_q2 q2 vss {0.15f*cap_scale*wire_scale}
Cw_qb2 qb2 vss {0.15f*cap_scale*wire_scale}
Cw_m2 m2 vss {0.15f*cap_scale*wire_scale}
Cw_mo2 mo2 vss {0.15f*cap_scale*wire_scale}
Cw_cb3 cb3 vss {0.15f*cap_scale*wire_scale}
Cw_ma3 ma3 vss {0.15f*cap_scale*wire_scale}
Cw_mb3 mb3 vss {0.15f*cap_scale*wire_scale}
Cw_mf3 mf3 vss {0.15f*cap_scale*wire_scale}
Cw_sa3 sa3 vss {0.15f*cap_scale*wire_scale}
Cw_q3 q3 vss {0.15f*cap_scale*wire_scale}
Cw_qb3 qb3 vss {0.15f*cap_scale*wire_scale}
Cw_m3 m3 vss {0.15f*cap_scale*wire_scale}
Cw_mo3 mo3 vss {0.15f*cap_scale*wire_scale}
Cw_cb4 cb4 vss {0.15f*cap_scale*wire_scale}
Cw_ma4 ma4 vss {0.15f*cap_scale*wire_scale}
Cw_mb4 mb4 vss {0.15f*cap_scale*wire_scale}
Cw_mf4 mf4 vss {0.15f*cap_scale*wire_scale}
Cw_sa4 sa4 vss {0.15f*cap_scale*wire_scale}
Cw_q4 q4 vss {0.15f*cap_scale*wire_scale}
Cw_qb4 qb4 vss {0.15f*cap_scale*wire_scale}
Cw_m4 m4 vss {0.15f*cap_scale*wire_scale}
Cw_mo4 mo4 vss {0.15f*cap_scale*wire_scale}
Cw_pb pb vss {0.15f*cap_scale*wire_scale}
Cw_pe1 pe1 vss {0.15f*cap_scale*wire_scale}
Cw_p1 p1 vss {0.15f*cap_scale*wire_scale}
Cw_pe2 pe2 vss {0.15f*cap_scale*wire_scale}
Cw_p2 p2 vss {0.15f*cap_scale*wire_scale}
Cw_ce1 ce1 vss {0.15f*cap_scale*wire_scale}
Cw_c1 c1 vss {0.15f*cap_scale*wire_scale}
Cw_ce2 ce2 vss {0.15f*cap_scale*wire_scale}
Cw_c2 c2 vss {0.15f*cap_scale*wire_scale}
Cw_ce3 ce3 vss {0.15f*cap_scale*wire_scale}
Cw_c3 c3 vss {0.15f*cap_scale*wire_scale}
.ends delay_line
