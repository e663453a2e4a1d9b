* A made-up model library in sections, laid out as sky130.lib.spice is: a deck reads one section
* with `.lib "FILE" SECTION`; inside the file, `.lib SECTION` opens a section and `.endl` closes it.

.lib tt
.param corner_shift = 0
.include bsim4_library_models.spice
.endl tt

.lib ff
.param corner_shift = -0.02
.include bsim4_library_models.spice
.endl ff
