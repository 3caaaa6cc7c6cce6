* two levels of cells for the mismatch rewrite
.subckt inv vdd vss in out
Np out in vdd vdd pmos_lvt l=20n nfin=2 $ pull-up
Nn out in vss vss nmos_lvt
+ l=20n nfin=1
.ends inv

.subckt pair vdd vss in out
xfirst vdd vss in mid inv
xsecond vdd vss mid out inv
Cw_mid mid vss 0.15f
.ends pair
