* A small inverter subcircuit for fathom_leak's tests, cut off before its .ends.
.subckt TRUNC_INV VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M1 Y A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
