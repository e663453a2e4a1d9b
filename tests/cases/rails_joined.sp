* A cell for fathom_leak's tests whose output is pulled down and, through an NMOS, up: with A = 1
* both devices conduct and Y is joined to VDD and VSS at once; with A = 0 Y floats.
.subckt RAILS_JOINED VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M1 VDD N_M1_g Y VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
x_PM_RAILS_JOINED%A vss A N_M0_g N_M1_g PM_RAILS_JOINED%A
.ends

.subckt PM_RAILS_JOINED%A vss 1 2 3
r1 1 4 12.5 $layer=M1
+ $X=0.1 $Y=0.2
r2 4 2 3.0
r3 4 3 3.0
c1 4 vss 0.01f
.ends
