** ASAP TT models v1.0 8/3/16
.model nmos_rvt bsimcmg_va type = 1
+version = 107             bulkmod = 1               phig    = 4.372
+eta0    = 0.062           nseg    = 5
.model pmos_rvt bsimcmg_va type = -1
+version = 107             bulkmod = 1               phig    = 4.8108
+eta0    = 0.09
.model nmos_lvt bsimcmg_va type = 1
+version = 107             phig    = 4.307
