* device parasitic estimate, fringe 2.1e-10 F/m, nmos_lvt_margin at 3.36e-10 F/m
.model nmos_lvt bsimcmg_va type = 1
* fringe
+cfs     = 2.1e-10               cfd     = 2.1e-10               cgso    = 1.6e-010
.model pmos_lvt bsimcmg_va type = -1
* fringe
+cfs     = 2.1e-10               cfd     = 2.1e-10               cgso    = 1.6e-010
.model nmos_lvt_margin bsimcmg_va type = 1
* fringe
+cfs     = 3.36e-10               cfd     = 3.36e-10               cgso    = 1.6e-010
.model pmos_lvt_margin bsimcmg_va type = -1
* fringe
+cfs     = 3.36e-10               cfd     = 3.36e-10               cgso    = 1.6e-010
