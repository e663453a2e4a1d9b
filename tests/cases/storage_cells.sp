* Made-up cells for the storage test of fathom_leak.logic: a cross-coupled inverter pair, which
* holds either value; a tie cell's cross-coupled pair, which settles one way; and a NAND2.

.subckt CROSS VSS VDD Q QB
M0 Q QB VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M1 Q QB VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M2 QB Q VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M3 QB Q VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
.ends

.subckt TIEH VSS VDD H
M0 VSS H N2 VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M1 H N2 VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
.ends

.subckt NAND2 VSS VDD A B Y
M0 Y A N1 VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M1 N1 B VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M2 Y A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M3 Y B VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
.ends
