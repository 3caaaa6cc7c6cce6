* stands in for the kit's models: the lvt cards with the kit's zero fringe
.model nmos_lvt bsimcmg_va type = 1
+cfs     = 0               cfd     = 0               cgso    = 1.6e-010
.model pmos_lvt bsimcmg_va type = -1
+cfs     = 0               cfd     = 0               cgso    = 1.6e-010
