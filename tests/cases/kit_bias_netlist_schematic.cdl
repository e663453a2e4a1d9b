* made-up schematic cells for the kit_bias netlist tests, in CDL
.SUBCKT NAND2T A B VDD VSS Y
*.PININFO A:I B:I VDD:B VSS:B Y:O
MM3 net16 A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM2 Y B net16 VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 Y B VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM0 Y A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
.ENDS

.SUBCKT NAND2SWAPPED A B VDD VSS Y
MM3 net16 B VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM2 Y A net16 VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 Y B VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM0 Y A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
.ENDS

.SUBCKT INVT A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS

.SUBCKT INVLONG A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=81.0n l=24n nfin=3
MM1 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS
