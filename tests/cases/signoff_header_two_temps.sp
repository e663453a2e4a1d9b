* A signoff corner header with two .temp lines: read_header must refuse it, not pick one.
.include models/ngspice/7nm_TT.pm
.option seed=1 itl1=1000
.temp 25
.param vdd=0.7
.temp 125
