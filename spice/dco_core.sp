.subckt dco_core vdd vss en c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 ta tb tc
xbias vdd vss en nbias pbias bias_mirror
xring vdd vss nbias pbias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 a b c dco
xtapa vdd vss a ta tap_buffer
xtapb vdd vss b tb tap_buffer
xtapc vdd vss c tc tap_buffer

* wire load of the nets joined here
Cw_nbias nbias vss {0.15f*cap_scale*wire_scale}
Cw_pbias pbias vss {0.15f*cap_scale*wire_scale}
Cw_a a vss {0.15f*cap_scale*wire_scale}
Cw_b b vss {0.15f*cap_scale*wire_scale}
Cw_c c vss {0.15f*cap_scale*wire_scale}
.ends
