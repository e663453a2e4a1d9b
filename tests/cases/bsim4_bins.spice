* Made-up binned BSIM4 cards, two bins each, for the switch reader. Only the switches matter: each
* model's bins differ in the one way its name says.

.model larger_first.1 nmos
+ level = 54 lmin = 1.5e-07 lmax = 5e-07 version = 4.5
+ rdsmod = 0 igcmod = 0 igbmod = 0
+ agidl = -4e-16 bgidl = 1.058e9
.model larger_first.2 nmos
+ level = 54 lmin = 5e-07 lmax = 1e-06 version = 4.5
+ rdsmod = 0 igcmod = 0 igbmod = 0
+ agidl = 1e-16 bgidl = 1.058e9

.model larger_second.1 pmos
+ level = 54 lmin = 1.5e-07 lmax = 5e-07 version = 4.5
+ rdsmod = 0 igcmod = 0 igbmod = 0
+ agidl = 1e-16 bgidl = 1.058e9
.model larger_second.2 pmos
+ level = 54 lmin = 5e-07 lmax = 1e-06 version = 4.5
+ rdsmod = 0 igcmod = 0 igbmod = 0
+ agidl = -4e-16 bgidl = 1.058e9

.model no_gidl.1 nmos
+ level = 54 version = 4.5 igcmod = 0 igbmod = 0 agidl = 0
.model no_gidl.2 nmos
+ level = 54 version = 4.5 igcmod = 0 igbmod = 0 agidl = 0

.model igc_split.1 nmos
+ level = 54 version = 4.5 igcmod = 0 igbmod = 0 agidl = 1e-16
.model igc_split.2 nmos
+ level = 54 version = 4.5 igcmod = 1 igbmod = 0 agidl = 1e-16

.model igb_twice.1 nmos
+ level = 54 version = 4.5 igcmod = 0 igbmod = 0 agidl = 1e-16
.model igb_twice.2 nmos
+ level = 54 version = 4.5 igcmod = 0 igbmod = 0 agidl = 1e-16
+ igbmod = 0

.model agidl_missing.1 nmos
+ level = 54 version = 4.5 igcmod = 0 igbmod = 0 agidl = 1e-16
.model agidl_missing.2 nmos
+ level = 54 version = 4.5 igcmod = 0 igbmod = 0 bgidl = 1.058e9
