* the cells of the mismatch rewrite with their junction perimeter, as a bench run needs them
.subckt inv vdd vss in out
Np out in vdd vdd pmos_lvt l=20n nfin=2 psej=18n pdej=18n $ pull-up
Nn out in vss vss nmos_lvt
+ l=20n nfin=1 psej=9n pdej=9n
.ends inv

.subckt pair vdd vss in out
xfirst vdd vss in mid inv
xsecond vdd vss mid out inv
Cw_mid mid vss 0.15f
.ends pair
