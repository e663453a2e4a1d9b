* Small cells for fathom_leak's tests, each with one fault that read_cell must name.
* The line numbers of the faulty lines are asserted in tests/test_netlist.py.

.subckt NO_NFIN VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 $X=0.1
M1 Y A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
.ends

.subckt MISSING_TERMINAL VSS VDD A Y
M0 Y A VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M1 Y A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
.ends

.subckt BAD_LENGTH VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=twenty W=2.7e-08 nfin=1
M1 Y A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
.ends

.subckt BAD_MODEL VSS VDD A Y
M0 Y A VSS VSS nfet_rvt L=2e-08 W=2.7e-08 nfin=1
M1 Y A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
.ends

.subckt UNDEFINED_INSTANCE VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M1 Y N_M0_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
x_PM_UNDEFINED_INSTANCE%A vss A N_M0_g PM_NOT_IN_FILE
.ends

.subckt PM_WIRE vss 1 2
r1 1 2 10.5 $layer=M1
.ends

.subckt NODE_COUNT VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M1 Y N_M0_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
x_PM_NODE_COUNT%A vss A N_M0_g N_extra
+ PM_WIRE
.ends
