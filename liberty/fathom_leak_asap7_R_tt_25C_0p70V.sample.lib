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
    cell_leakage_power : 33.3283;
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
      value : 19.0885;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 22.9272;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 22.1038;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 37.5683;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 20.3351;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 33.9744;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 31.8757;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 78.7536;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.50842;
      rise_capacitance : 0.508391;
      fall_capacitance : 0.508449;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.458102;
      rise_capacitance : 0.463204;
      fall_capacitance : 0.453001;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.470987;
      rise_capacitance : 0.476723;
      fall_capacitance : 0.465251;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!A) | (!B) | (!C)";
    }
  }
}
