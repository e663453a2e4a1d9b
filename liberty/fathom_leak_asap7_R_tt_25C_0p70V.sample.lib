/* Sample: written by `make sample` (python -m fathom_leak.cli sample), which keeps only NAND3xp33_ASAP7_75t_R of fathom_leak_asap7_R_tt_25C_0p70V.lib as `make lib` wrote it. */
/* Written by fathom-leak (make lib) from its own ngspice runs of the kit's netlists and 7nm_TT.pm; leakage_power is the power of all sources, VDD and the input drivers. */
library (fathom_leak_asap7_R_tt_25C_0p70V) {
  comment : "Written by fathom-leak (make lib) from its own ngspice runs of the kit's netlists and 7nm_TT.pm; leakage_power is the power of all sources, VDD and the input drivers.";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P70V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P70V_25C;
  default_cell_leakage_power : 0;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  cell (NAND3xp33_ASAP7_75t_R) {
    area : 0.0729;
    cell_leakage_power : 33.3527;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "!A & !B & !C";
      value : 19.1037;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 22.9472;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 22.1287;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 37.5982;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 20.3522;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 34.0042;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 31.9094;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 78.7782;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.508438;
      rise_capacitance : 0.508433;
      fall_capacitance : 0.508443;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.458125;
      rise_capacitance : 0.463234;
      fall_capacitance : 0.453015;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.471038;
      rise_capacitance : 0.47677;
      fall_capacitance : 0.465306;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!A) | (!B) | (!C)";
    }
  }
}
