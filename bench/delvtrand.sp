threshold offsets of single fins at a fixed bias

* typical corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
.endc

* gates at half supply, drains at the far rail
Vdd vdd 0 {vdd}
Vgate gate 0 {vdd/2}
Nnref vdd gate 0 0 nmos_lvt l=20n nfin=1
Nntest vdd gate 0 0 nmos_lvt l=20n nfin=1
Npref 0 gate vdd vdd pmos_lvt l=20n nfin=1
Nptest 0 gate vdd vdd pmos_lvt l=20n nfin=1

.control
op
print @nnref[vth] @nntest[vth] @npref[vth] @nptest[vth]
print @nnref[ids] @nntest[ids] @npref[ids] @nptest[ids]
.endc
.end
