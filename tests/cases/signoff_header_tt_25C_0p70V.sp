* A signoff corner header for fathom_leak's tests: the model card, the temperature and VDD.
.include models/ngspice/7nm_TT.pm
.option seed=1 itl1=1000
.temp 25
.param vdd=0.7
