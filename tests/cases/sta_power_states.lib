/* A test input of fathom_leak.sta_power: hand-picked leakage per state, no timing. */
library (fathom_leak_test_sta_power) {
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
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    /* far from every state, so a fallback to it shows */
    cell_leakage_power : 1000;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "!A";
      value : 12.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 15.75;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
    }
  }
  cell (XOR2xp5_ASAP7_75t_R) {
    area : 0.10206;
    cell_leakage_power : 1000;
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
      value : 20.125;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 23.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 26.375;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 31.0625;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.6;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(A & !B) | (!A & B)";
    }
  }
  cell (MAJIxp5_ASAP7_75t_R) {
    area : 0.08748;
    cell_leakage_power : 1000;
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
      value : 40.25;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 43.625;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 47.375;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 52.875;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 58.125;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 61.25;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 66.75;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 72.5;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.6;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.6;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!((A & B) | (A & C) | (B & C))";
    }
  }
}
