/* A test case of tests/test_kit_compare.py: our side of the kit comparison, one NAND2. */
library (fathom_leak_asap7_R_tt_25C_0p70V) {
  comment : "A test case of tests/test_kit_compare.py: our side of the kit comparison, one NAND2.";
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
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.08748;
    cell_leakage_power : 56.25;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "!A & !B";
      value : 60;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 30;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 45;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 90;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.6;
      rise_capacitance : 0.6;
      fall_capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!A) | (!B)";
    }
  }
}
