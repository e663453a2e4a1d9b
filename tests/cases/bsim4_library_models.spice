* The cards that both sections of bsim4_library.spice include.
.model libfet.1 nmos level = 54 version = 4.5 igcmod = 0 igbmod = 0 agidl = 0
