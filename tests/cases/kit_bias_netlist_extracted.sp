* made-up extracted cells for the kit_bias netlist tests: devices joined through PM_ subcircuits

.subckt PM_NAND2T%Y vss 1 2 3 4
r1 1 2 5.0
r2 2 3 7.5
r3 3 4 2.5
c1 2 vss 0.01f
.ends

.subckt PM_NAND2T%6 vss 1 2 3
r1 1 2 10.0
r2 2 3 10.0
c1 3 vss 0.02f
.ends

.subckt NAND2T VSS VDD A B Y
M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d B N_M1_s VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.027
M2 N_M2_d A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.189
M3 VDD B N_M3_s VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.125 $Y=0.189
x_PM_NAND2T%6 vss N_M0_d N_M1_s N_6_1 PM_NAND2T%6
x_PM_NAND2T%Y vss Y N_M1_d N_M2_d N_M3_s PM_NAND2T%Y
cc_1 N_6_1 A 0.016873f
.ends

.subckt INVT VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M1 Y A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M2 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends
