/* a made-up kit header for the conditions study */
library (made_up_SIMPLE_RVT_TT) {
  /* Models written by Liberate 18.1.0.293 from Cadence Design Systems, Inc. on Fri Nov 27 12:35:42 MST 2020 */
  comment : "";
  leakage_power_unit : "1pW";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  default_cell_leakage_power : 0;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.087;
  }
}
