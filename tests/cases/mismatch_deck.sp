two pairs of inverters and a wrapper
.include mismatch_header.sp
.include mismatch_cells.sp

.subckt wrapper vdd vss in out
xpair vdd vss in out pair
Nload out out vss vss nmos_lvt l=20n nfin=1
.ends wrapper

Vdd vdd 0 0.7
Vin in 0 0
xleft vdd 0 in left pair
xwrap vdd 0 in right wrapper
Ntop left right 0 0 nmos_lvt l=20n nfin=1
.control
* Nnot a device line inside control
op
.endc
.end
