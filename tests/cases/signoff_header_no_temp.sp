* A signoff corner header without its .temp line: read_header must refuse it.
.include models/ngspice/7nm_TT.pm
.option seed=1 itl1=1000
.param vdd=0.7
