threshold offsets of single fins at a fixed bias

* typical corner
* estimate cards and kit buffer as make loop-deck writes them
.include ../build/loop/estimate_models.pm
.temp 25
.param vdd=0.7
.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
.endc

* gates at half supply, drains at the far rail
Vdd vdd 0 {vdd}
Vgate gate 0 {vdd/2}
Nnref vdd gate 0 0 nmos_lvt l=20n nfin=1 psej=9n pdej=9n
Nntest vdd gate 0 0 nmos_lvt l=20n nfin=1 psej=9n pdej=9n
Npref 0 gate vdd vdd pmos_lvt l=20n nfin=1 psej=9n pdej=9n
Nptest 0 gate vdd vdd pmos_lvt l=20n nfin=1 psej=9n pdej=9n

.control
op
print @nnref[vth] @nntest[vth] @npref[vth] @nptest[vth]
print @nnref[ids] @nntest[ids] @npref[ids] @nptest[ids]
.endc
.end
