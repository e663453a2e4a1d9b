* made-up schematic with a device that gives no fin count
.SUBCKT INVT A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n
MM1 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS
