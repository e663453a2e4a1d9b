/* Copied by `make sample` (python -m fathom_leak.cli sample) from fathom_leak_asap7_R_tt_25C_0p70V.lib as `make lib` wrote it; signoff's rebuilt check holds it against each new build. */
/* Written by fathom-leak (make lib) from its own ngspice runs of the kit's netlists and 7nm_TT.pm; leakage_power is the power of all sources, VDD and the input drivers. commit 8b42f73; ngspice 45, python 3.11.7, numpy 2.4.6, scipy 1.17.1, scikit-learn 1.9.1, matplotlib 3.11.2. */
library (fathom_leak_asap7_R_tt_25C_0p70V) {
  comment : "Written by fathom-leak (make lib) from its own ngspice runs of the kit's netlists and 7nm_TT.pm; leakage_power is the power of all sources, VDD and the input drivers. commit 8b42f73; ngspice 45, python 3.11.7, numpy 2.4.6, scipy 1.17.1, scikit-learn 1.9.1, matplotlib 3.11.2.";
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
    cell_leakage_power : 33.3423;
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
      value : 19.0954;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 22.9397;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 22.1228;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 37.58;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 20.3436;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 33.985;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 31.8919;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 78.7799;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A & !B & !C";
      pg_current (VDD) {
        value : 2.72791e-08;
      }
      pg_current (VSS) {
        value : -2.48501e-08;
      }
      gate_leakage (A) {
        input_low_value : -1.49006e-09;
      }
      gate_leakage (B) {
        input_low_value : -4.73745e-10;
      }
      gate_leakage (C) {
        input_low_value : -4.65262e-10;
      }
    }
    leakage_current () {
      when : "!A & !B & C";
      pg_current (VDD) {
        value : 3.11166e-08;
      }
      pg_current (VSS) {
        value : -3.08157e-08;
      }
      gate_leakage (A) {
        input_low_value : -1.48708e-09;
      }
      gate_leakage (B) {
        input_low_value : -4.68214e-10;
      }
      gate_leakage (C) {
        input_high_value : 1.65443e-09;
      }
    }
    leakage_current () {
      when : "!A & B & !C";
      pg_current (VDD) {
        value : 3.02438e-08;
      }
      pg_current (VSS) {
        value : -2.96475e-08;
      }
      gate_leakage (A) {
        input_low_value : -1.48772e-09;
      }
      gate_leakage (B) {
        input_high_value : 1.36014e-09;
      }
      gate_leakage (C) {
        input_low_value : -4.68749e-10;
      }
    }
    leakage_current () {
      when : "!A & B & C";
      pg_current (VDD) {
        value : 5.03768e-08;
      }
      pg_current (VSS) {
        value : -5.22041e-08;
      }
      gate_leakage (A) {
        input_low_value : -1.48158e-09;
      }
      gate_leakage (B) {
        input_high_value : 1.65442e-09;
      }
      gate_leakage (C) {
        input_high_value : 1.65442e-09;
      }
    }
    leakage_current () {
      when : "A & !B & !C";
      pg_current (VDD) {
        value : 2.90579e-08;
      }
      pg_current (VSS) {
        value : -2.72258e-08;
      }
      gate_leakage (A) {
        input_high_value : 4.42856e-12;
      }
      gate_leakage (B) {
        input_low_value : -1.36839e-09;
      }
      gate_leakage (C) {
        input_low_value : -4.68137e-10;
      }
    }
    leakage_current () {
      when : "A & !B & C";
      pg_current (VDD) {
        value : 4.68898e-08;
      }
      pg_current (VSS) {
        value : -4.72251e-08;
      }
      gate_leakage (A) {
        input_high_value : 5.80389e-12;
      }
      gate_leakage (B) {
        input_low_value : -1.32485e-09;
      }
      gate_leakage (C) {
        input_high_value : 1.65442e-09;
      }
    }
    leakage_current () {
      when : "A & B & !C";
      pg_current (VDD) {
        value : 4.55407e-08;
      }
      pg_current (VSS) {
        value : -4.42908e-08;
      }
      gate_leakage (A) {
        input_high_value : 5.72385e-12;
      }
      gate_leakage (B) {
        input_high_value : 1.34719e-11;
      }
      gate_leakage (C) {
        input_low_value : -1.26909e-09;
      }
    }
    leakage_current () {
      when : "A & B & C";
      pg_current (VDD) {
        value : 1.07517e-07;
      }
      pg_current (VSS) {
        value : -1.12543e-07;
      }
      gate_leakage (A) {
        input_high_value : 1.67512e-09;
      }
      gate_leakage (B) {
        input_high_value : 1.67512e-09;
      }
      gate_leakage (C) {
        input_high_value : 1.67512e-09;
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.508295;
      rise_capacitance : 0.508232;
      fall_capacitance : 0.508358;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.458039;
      rise_capacitance : 0.463055;
      fall_capacitance : 0.453023;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.470933;
      rise_capacitance : 0.476656;
      fall_capacitance : 0.46521;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!A) | (!B) | (!C)";
    }
  }
  cell (BUFx8_ASAP7_75t_R) {
    area : 0.17496;
    cell_leakage_power : 346.438;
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
      value : 357.722;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 335.155;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A";
      pg_current (VDD) {
        value : 5.11031e-07;
      }
      pg_current (VSS) {
        value : -5.08747e-07;
      }
      gate_leakage (A) {
        input_low_value : -2.28391e-09;
      }
    }
    leakage_current () {
      when : "A";
      pg_current (VDD) {
        value : 4.76545e-07;
      }
      pg_current (VSS) {
        value : -4.78792e-07;
      }
      gate_leakage (A) {
        input_high_value : 2.2473e-09;
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.839683;
      rise_capacitance : 0.839684;
      fall_capacitance : 0.839683;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
    }
  }
  cell (AOI22xp5_ASAP7_75t_R) {
    area : 0.08748;
    cell_leakage_power : 65.0166;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "!A1 & !A2 & !B2 & !B1";
      value : 44.2107;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & !A2 & !B2 & B1";
      value : 58.6921;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & !A2 & B2 & !B1";
      value : 55.0964;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & !A2 & B2 & B1";
      value : 78.5781;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & !B2 & !B1";
      value : 55.0976;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & !B2 & B1";
      value : 69.5723;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & B2 & !B1";
      value : 65.9774;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & B2 & B1";
      value : 79.2559;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & !B2 & !B1";
      value : 58.6913;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & !B2 & B1";
      value : 73.1678;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & B2 & !B1";
      value : 69.5716;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & B2 & B1";
      value : 79.2559;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & !B2 & !B1";
      value : 74.9297;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & !B2 & B1";
      value : 74.9393;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & B2 & !B1";
      value : 74.9392;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & B2 & B1";
      value : 28.2902;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A1 & !A2 & !B2 & !B1";
      pg_current (VDD) {
        value : 6.31582e-08;
      }
      pg_current (VSS) {
        value : -5.83221e-08;
      }
      gate_leakage (A1) {
        input_low_value : -6.99571e-10;
      }
      gate_leakage (A2) {
        input_low_value : -1.71844e-09;
      }
      gate_leakage (B2) {
        input_low_value : -1.71844e-09;
      }
      gate_leakage (B1) {
        input_low_value : -6.99571e-10;
      }
    }
    leakage_current () {
      when : "!A1 & !A2 & !B2 & B1";
      pg_current (VDD) {
        value : 8.21914e-08;
      }
      pg_current (VSS) {
        value : -7.97149e-08;
      }
      gate_leakage (A1) {
        input_low_value : -6.99573e-10;
      }
      gate_leakage (A2) {
        input_low_value : -1.71844e-09;
      }
      gate_leakage (B2) {
        input_low_value : -1.71293e-09;
      }
      gate_leakage (B1) {
        input_high_value : 1.65442e-09;
      }
    }
    leakage_current () {
      when : "!A1 & !A2 & B2 & !B1";
      pg_current (VDD) {
        value : 7.87034e-08;
      }
      pg_current (VSS) {
        value : -7.4735e-08;
      }
      gate_leakage (A1) {
        input_low_value : -6.99573e-10;
      }
      gate_leakage (A2) {
        input_low_value : -1.71844e-09;
      }
      gate_leakage (B2) {
        input_high_value : 5.80465e-12;
      }
      gate_leakage (B1) {
        input_low_value : -1.55619e-09;
      }
    }
    leakage_current () {
      when : "!A1 & !A2 & B2 & B1";
      pg_current (VDD) {
        value : 1.08883e-07;
      }
      pg_current (VSS) {
        value : -1.10866e-07;
      }
      gate_leakage (A1) {
        input_low_value : -6.94065e-10;
      }
      gate_leakage (A2) {
        input_low_value : -6.94065e-10;
      }
      gate_leakage (B2) {
        input_high_value : 1.68547e-09;
      }
      gate_leakage (B1) {
        input_high_value : 1.68547e-09;
      }
    }
    leakage_current () {
      when : "!A1 & A2 & !B2 & !B1";
      pg_current (VDD) {
        value : 7.8705e-08;
      }
      pg_current (VSS) {
        value : -7.47365e-08;
      }
      gate_leakage (A1) {
        input_low_value : -1.55634e-09;
      }
      gate_leakage (A2) {
        input_high_value : 5.79916e-12;
      }
      gate_leakage (B2) {
        input_low_value : -1.71844e-09;
      }
      gate_leakage (B1) {
        input_low_value : -6.99569e-10;
      }
    }
    leakage_current () {
      when : "!A1 & A2 & !B2 & B1";
      pg_current (VDD) {
        value : 9.77288e-08;
      }
      pg_current (VSS) {
        value : -9.61198e-08;
      }
      gate_leakage (A1) {
        input_low_value : -1.55631e-09;
      }
      gate_leakage (A2) {
        input_high_value : 5.80171e-12;
      }
      gate_leakage (B2) {
        input_low_value : -1.71293e-09;
      }
      gate_leakage (B1) {
        input_high_value : 1.65442e-09;
      }
    }
    leakage_current () {
      when : "!A1 & A2 & B2 & !B1";
      pg_current (VDD) {
        value : 9.42418e-08;
      }
      pg_current (VSS) {
        value : -9.11409e-08;
      }
      gate_leakage (A1) {
        input_low_value : -1.55627e-09;
      }
      gate_leakage (A2) {
        input_high_value : 5.80388e-12;
      }
      gate_leakage (B2) {
        input_high_value : 5.8031e-12;
      }
      gate_leakage (B1) {
        input_low_value : -1.55623e-09;
      }
    }
    leakage_current () {
      when : "!A1 & A2 & B2 & B1";
      pg_current (VDD) {
        value : 1.08197e-07;
      }
      pg_current (VSS) {
        value : -1.12529e-07;
      }
      gate_leakage (A1) {
        input_low_value : -6.94065e-10;
      }
      gate_leakage (A2) {
        input_high_value : 1.65443e-09;
      }
      gate_leakage (B2) {
        input_high_value : 1.68547e-09;
      }
      gate_leakage (B1) {
        input_high_value : 1.68547e-09;
      }
    }
    leakage_current () {
      when : "A1 & !A2 & !B2 & !B1";
      pg_current (VDD) {
        value : 8.21903e-08;
      }
      pg_current (VSS) {
        value : -7.97138e-08;
      }
      gate_leakage (A1) {
        input_high_value : 1.65442e-09;
      }
      gate_leakage (A2) {
        input_low_value : -1.71293e-09;
      }
      gate_leakage (B2) {
        input_low_value : -1.71844e-09;
      }
      gate_leakage (B1) {
        input_low_value : -6.99572e-10;
      }
    }
    leakage_current () {
      when : "A1 & !A2 & !B2 & B1";
      pg_current (VDD) {
        value : 1.01217e-07;
      }
      pg_current (VSS) {
        value : -1.011e-07;
      }
      gate_leakage (A1) {
        input_high_value : 1.65442e-09;
      }
      gate_leakage (A2) {
        input_low_value : -1.71293e-09;
      }
      gate_leakage (B2) {
        input_low_value : -1.71293e-09;
      }
      gate_leakage (B1) {
        input_high_value : 1.65442e-09;
      }
    }
    leakage_current () {
      when : "A1 & !A2 & B2 & !B1";
      pg_current (VDD) {
        value : 9.77278e-08;
      }
      pg_current (VSS) {
        value : -9.61187e-08;
      }
      gate_leakage (A1) {
        input_high_value : 1.65442e-09;
      }
      gate_leakage (A2) {
        input_low_value : -1.71293e-09;
      }
      gate_leakage (B2) {
        input_high_value : 5.79839e-12;
      }
      gate_leakage (B1) {
        input_low_value : -1.55641e-09;
      }
    }
    leakage_current () {
      when : "A1 & !A2 & B2 & B1";
      pg_current (VDD) {
        value : 1.08197e-07;
      }
      pg_current (VSS) {
        value : -1.12529e-07;
      }
      gate_leakage (A1) {
        input_high_value : 1.65443e-09;
      }
      gate_leakage (A2) {
        input_low_value : -6.94065e-10;
      }
      gate_leakage (B2) {
        input_high_value : 1.68547e-09;
      }
      gate_leakage (B1) {
        input_high_value : 1.68547e-09;
      }
    }
    leakage_current () {
      when : "A1 & A2 & !B2 & !B1";
      pg_current (VDD) {
        value : 1.03676e-07;
      }
      pg_current (VSS) {
        value : -1.07033e-07;
      }
      gate_leakage (A1) {
        input_high_value : 1.6833e-09;
      }
      gate_leakage (A2) {
        input_high_value : 1.6833e-09;
      }
      gate_leakage (B2) {
        input_low_value : -4.90814e-12;
      }
      gate_leakage (B1) {
        input_low_value : -4.90814e-12;
      }
    }
    leakage_current () {
      when : "A1 & A2 & !B2 & B1";
      pg_current (VDD) {
        value : 1.01978e-07;
      }
      pg_current (VSS) {
        value : -1.07049e-07;
      }
      gate_leakage (A1) {
        input_high_value : 1.68242e-09;
      }
      gate_leakage (A2) {
        input_high_value : 1.68242e-09;
      }
      gate_leakage (B2) {
        input_low_value : -7.53415e-12;
      }
      gate_leakage (B1) {
        input_high_value : 1.71347e-09;
      }
    }
    leakage_current () {
      when : "A1 & A2 & B2 & !B1";
      pg_current (VDD) {
        value : 1.01978e-07;
      }
      pg_current (VSS) {
        value : -1.07049e-07;
      }
      gate_leakage (A1) {
        input_high_value : 1.68242e-09;
      }
      gate_leakage (A2) {
        input_high_value : 1.68242e-09;
      }
      gate_leakage (B2) {
        input_high_value : 1.71347e-09;
      }
      gate_leakage (B1) {
        input_low_value : -7.53397e-12;
      }
    }
    leakage_current () {
      when : "A1 & A2 & B2 & B1";
      pg_current (VDD) {
        value : 3.37192e-08;
      }
      pg_current (VSS) {
        value : -4.04146e-08;
      }
      gate_leakage (A1) {
        input_high_value : 1.65832e-09;
      }
      gate_leakage (A2) {
        input_high_value : 1.65832e-09;
      }
      gate_leakage (B2) {
        input_high_value : 1.68937e-09;
      }
      gate_leakage (B1) {
        input_high_value : 1.68937e-09;
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.500938;
      rise_capacitance : 0.50383;
      fall_capacitance : 0.498046;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.537866;
      rise_capacitance : 0.537826;
      fall_capacitance : 0.537906;
    }
    pin (B2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.57444;
      rise_capacitance : 0.574371;
      fall_capacitance : 0.574509;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.537954;
      rise_capacitance : 0.540972;
      fall_capacitance : 0.534936;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!A1 & !B2) | (!A1 & !B1) | (!A2 & !B2) | (!A2 & !B1)";
    }
  }
  cell (XOR2xp5_ASAP7_75t_R) {
    area : 0.13122;
    cell_leakage_power : 97.7145;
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
      value : 87.3312;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 107.318;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 109.089;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 87.1206;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A & !B";
      pg_current (VDD) {
        value : 1.24759e-07;
      }
      pg_current (VSS) {
        value : -1.20624e-07;
      }
      gate_leakage (A) {
        input_low_value : -2.06738e-09;
      }
      gate_leakage (B) {
        input_low_value : -2.06738e-09;
      }
    }
    leakage_current () {
      when : "!A & B";
      pg_current (VDD) {
        value : 1.52171e-07;
      }
      pg_current (VSS) {
        value : -1.5106e-07;
      }
      gate_leakage (A) {
        input_low_value : -2.25024e-09;
      }
      gate_leakage (B) {
        input_high_value : 1.1398e-09;
      }
    }
    leakage_current () {
      when : "A & !B";
      pg_current (VDD) {
        value : 1.53055e-07;
      }
      pg_current (VSS) {
        value : -1.54123e-07;
      }
      gate_leakage (A) {
        input_high_value : 2.78625e-09;
      }
      gate_leakage (B) {
        input_low_value : -1.71784e-09;
      }
    }
    leakage_current () {
      when : "A & B";
      pg_current (VDD) {
        value : 1.18848e-07;
      }
      pg_current (VSS) {
        value : -1.24458e-07;
      }
      gate_leakage (A) {
        input_high_value : 2.78927e-09;
      }
      gate_leakage (B) {
        input_high_value : 2.82031e-09;
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.96137;
      rise_capacitance : 0.964727;
      fall_capacitance : 0.958013;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.812994;
      rise_capacitance : 0.808427;
      fall_capacitance : 0.817561;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!A & B) | (A & !B)";
    }
  }
  cell (MAJIxp5_ASAP7_75t_R) {
    area : 0.10206;
    cell_leakage_power : 69.9226;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "!B & !C & !A";
      value : 48.3406;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!B & !C & A";
      value : 86.2088;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!B & C & !A";
      value : 73.6536;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!B & C & A";
      value : 77.9109;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "B & !C & !A";
      value : 70.0577;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "B & !C & A";
      value : 79.7362;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "B & C & !A";
      value : 87.7977;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "B & C & A";
      value : 35.6753;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!B & !C & !A";
      pg_current (VDD) {
        value : 6.9058e-08;
      }
      pg_current (VSS) {
        value : -6.3529e-08;
      }
      gate_leakage (B) {
        input_low_value : -2.41583e-09;
      }
      gate_leakage (C) {
        input_low_value : -1.39697e-09;
      }
      gate_leakage (A) {
        input_low_value : -1.71626e-09;
      }
    }
    leakage_current () {
      when : "!B & !C & A";
      pg_current (VDD) {
        value : 1.23148e-07;
      }
      pg_current (VSS) {
        value : -1.17736e-07;
      }
      gate_leakage (B) {
        input_low_value : -3.21889e-09;
      }
      gate_leakage (C) {
        input_low_value : -2.20002e-09;
      }
      gate_leakage (A) {
        input_high_value : 7.74859e-12;
      }
    }
    leakage_current () {
      when : "!B & C & !A";
      pg_current (VDD) {
        value : 1.01911e-07;
      }
      pg_current (VSS) {
        value : -1.011e-07;
      }
      gate_leakage (B) {
        input_low_value : -2.407e-09;
      }
      gate_leakage (C) {
        input_high_value : 3.30885e-09;
      }
      gate_leakage (A) {
        input_low_value : -1.71293e-09;
      }
    }
    leakage_current () {
      when : "!B & C & A";
      pg_current (VDD) {
        value : 1.06278e-07;
      }
      pg_current (VSS) {
        value : -1.10602e-07;
      }
      gate_leakage (B) {
        input_low_value : -6.98975e-10;
      }
      gate_leakage (C) {
        input_high_value : 3.33773e-09;
      }
      gate_leakage (A) {
        input_high_value : 1.68547e-09;
      }
    }
    leakage_current () {
      when : "B & !C & !A";
      pg_current (VDD) {
        value : 9.84221e-08;
      }
      pg_current (VSS) {
        value : -9.61189e-08;
      }
      gate_leakage (B) {
        input_high_value : 1.66022e-09;
      }
      gate_leakage (C) {
        input_low_value : -2.25049e-09;
      }
      gate_leakage (A) {
        input_low_value : -1.71293e-09;
      }
    }
    leakage_current () {
      when : "B & !C & A";
      pg_current (VDD) {
        value : 1.08883e-07;
      }
      pg_current (VSS) {
        value : -1.12521e-07;
      }
      gate_leakage (B) {
        input_high_value : 3.3399e-09;
      }
      gate_leakage (C) {
        input_low_value : -1.38813e-09;
      }
      gate_leakage (A) {
        input_high_value : 1.68547e-09;
      }
    }
    leakage_current () {
      when : "B & C & !A";
      pg_current (VDD) {
        value : 1.18713e-07;
      }
      pg_current (VSS) {
        value : -1.25418e-07;
      }
      gate_leakage (B) {
        input_high_value : 3.37181e-09;
      }
      gate_leakage (C) {
        input_high_value : 3.34077e-09;
      }
      gate_leakage (A) {
        input_low_value : -7.53234e-12;
      }
    }
    leakage_current () {
      when : "B & C & A";
      pg_current (VDD) {
        value : 4.2615e-08;
      }
      pg_current (VSS) {
        value : -5.09648e-08;
      }
      gate_leakage (B) {
        input_high_value : 3.34637e-09;
      }
      gate_leakage (C) {
        input_high_value : 3.31532e-09;
      }
      gate_leakage (A) {
        input_high_value : 1.68805e-09;
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.0828;
      rise_capacitance : 1.09713;
      fall_capacitance : 1.06848;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.933252;
      rise_capacitance : 0.947438;
      fall_capacitance : 0.919067;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.586071;
      rise_capacitance : 0.586058;
      fall_capacitance : 0.586085;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!B & !C) | (!B & !A) | (!C & !A)";
    }
  }
  cell (FAx1_ASAP7_75t_R) {
    area : 0.20412;
    cell_leakage_power : 156.211;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "!A & !B & !CI";
      value : 162.331;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & CI";
      value : 166.914;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !CI";
      value : 147.868;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & CI";
      value : 152.11;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !CI";
      value : 152.518;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & CI";
      value : 148.192;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !CI";
      value : 164.038;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & CI";
      value : 155.716;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A & !B & !CI";
      pg_current (VDD) {
        value : 2.31902e-07;
      }
      pg_current (VSS) {
        value : -2.18849e-07;
      }
      gate_leakage (A) {
        input_low_value : -3.56899e-09;
      }
      gate_leakage (B) {
        input_low_value : -4.57939e-09;
      }
      gate_leakage (CI) {
        input_low_value : -4.90459e-09;
      }
    }
    leakage_current () {
      when : "!A & !B & CI";
      pg_current (VDD) {
        value : 2.35101e-07;
      }
      pg_current (VSS) {
        value : -2.30254e-07;
      }
      gate_leakage (A) {
        input_low_value : -3.58807e-09;
      }
      gate_leakage (B) {
        input_low_value : -4.60693e-09;
      }
      gate_leakage (CI) {
        input_high_value : 3.34765e-09;
      }
    }
    leakage_current () {
      when : "!A & B & !CI";
      pg_current (VDD) {
        value : 2.06243e-07;
      }
      pg_current (VSS) {
        value : -2.05871e-07;
      }
      gate_leakage (A) {
        input_low_value : -2.95676e-09;
      }
      gate_leakage (B) {
        input_high_value : 4.9971e-09;
      }
      gate_leakage (CI) {
        input_low_value : -2.41185e-09;
      }
    }
    leakage_current () {
      when : "!A & B & CI";
      pg_current (VDD) {
        value : 2.07305e-07;
      }
      pg_current (VSS) {
        value : -2.13662e-07;
      }
      gate_leakage (A) {
        input_low_value : -3.63785e-09;
      }
      gate_leakage (B) {
        input_high_value : 6.64878e-09;
      }
      gate_leakage (CI) {
        input_high_value : 3.34573e-09;
      }
    }
    leakage_current () {
      when : "A & !B & !CI";
      pg_current (VDD) {
        value : 2.11249e-07;
      }
      pg_current (VSS) {
        value : -2.11675e-07;
      }
      gate_leakage (A) {
        input_high_value : 6.6336e-09;
      }
      gate_leakage (B) {
        input_low_value : -3.79527e-09;
      }
      gate_leakage (CI) {
        input_low_value : -2.41205e-09;
      }
    }
    leakage_current () {
      when : "A & !B & CI";
      pg_current (VDD) {
        value : 2.03352e-07;
      }
      pg_current (VSS) {
        value : -2.0881e-07;
      }
      gate_leakage (A) {
        input_high_value : 5.00563e-09;
      }
      gate_leakage (B) {
        input_low_value : -2.89335e-09;
      }
      gate_leakage (CI) {
        input_high_value : 3.34562e-09;
      }
    }
    leakage_current () {
      when : "A & B & !CI";
      pg_current (VDD) {
        value : 2.21009e-07;
      }
      pg_current (VSS) {
        value : -2.31925e-07;
      }
      gate_leakage (A) {
        input_high_value : 6.64956e-09;
      }
      gate_leakage (B) {
        input_high_value : 6.6806e-09;
      }
      gate_leakage (CI) {
        input_low_value : -2.41453e-09;
      }
    }
    leakage_current () {
      when : "A & B & CI";
      pg_current (VDD) {
        value : 2.04047e-07;
      }
      pg_current (VSS) {
        value : -2.22451e-07;
      }
      gate_leakage (A) {
        input_high_value : 6.65884e-09;
      }
      gate_leakage (B) {
        input_high_value : 6.68457e-09;
      }
      gate_leakage (CI) {
        input_high_value : 5.06074e-09;
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.70914;
      rise_capacitance : 1.72856;
      fall_capacitance : 1.68972;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.76674;
      rise_capacitance : 1.7801;
      fall_capacitance : 1.75338;
    }
    pin (CI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.47031;
      rise_capacitance : 1.46852;
      fall_capacitance : 1.4721;
    }
    pin (CON) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!A & !B) | (!A & !CI) | (!B & !CI)";
    }
    pin (SN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!A & !B & !CI) | (!A & B & CI) | (A & !B & CI) | (A & B & !CI)";
    }
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 37.1184;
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
      value : 35.4259;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 38.8109;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A";
      pg_current (VDD) {
        value : 5.06084e-08;
      }
      pg_current (VSS) {
        value : -4.88954e-08;
      }
      gate_leakage (A) {
        input_low_value : -1.71293e-09;
      }
    }
    leakage_current () {
      when : "A";
      pg_current (VDD) {
        value : 5.37587e-08;
      }
      pg_current (VSS) {
        value : -5.54442e-08;
      }
      gate_leakage (A) {
        input_high_value : 1.68547e-09;
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.614876;
      rise_capacitance : 0.615093;
      fall_capacitance : 0.614659;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 35.8874;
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
      value : 21.7811;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 32.8267;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 36.4219;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 52.5199;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A & !B";
      pg_current (VDD) {
        value : 3.11159e-08;
      }
      pg_current (VSS) {
        value : -2.91606e-08;
      }
      gate_leakage (A) {
        input_low_value : -4.68218e-10;
      }
      gate_leakage (B) {
        input_low_value : -1.48709e-09;
      }
    }
    leakage_current () {
      when : "!A & B";
      pg_current (VDD) {
        value : 4.68895e-08;
      }
      pg_current (VSS) {
        value : -4.55704e-08;
      }
      gate_leakage (A) {
        input_low_value : -1.32496e-09;
      }
      gate_leakage (B) {
        input_high_value : 5.80171e-12;
      }
    }
    leakage_current () {
      when : "A & !B";
      pg_current (VDD) {
        value : 5.03769e-08;
      }
      pg_current (VSS) {
        value : -5.05498e-08;
      }
      gate_leakage (A) {
        input_high_value : 1.65442e-09;
      }
      gate_leakage (B) {
        input_low_value : -1.48158e-09;
      }
    }
    leakage_current () {
      when : "A & B";
      pg_current (VDD) {
        value : 7.16783e-08;
      }
      pg_current (VSS) {
        value : -7.50285e-08;
      }
      gate_leakage (A) {
        input_high_value : 1.67512e-09;
      }
      gate_leakage (B) {
        input_high_value : 1.67512e-09;
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.483884;
      rise_capacitance : 0.488994;
      fall_capacitance : 0.478773;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.515107;
      rise_capacitance : 0.515;
      fall_capacitance : 0.515215;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!A) | (!B)";
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 20.752;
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
      value : 23.9411;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 25.8067;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 24.5905;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 8.66987;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A & !B";
      pg_current (VDD) {
        value : 3.42016e-08;
      }
      pg_current (VSS) {
        value : -3.2597e-08;
      }
      gate_leakage (A) {
        input_low_value : -8.02333e-10;
      }
      gate_leakage (B) {
        input_low_value : -8.02333e-10;
      }
    }
    leakage_current () {
      when : "!A & B";
      pg_current (VDD) {
        value : 3.62945e-08;
      }
      pg_current (VSS) {
        value : -3.6404e-08;
      }
      gate_leakage (A) {
        input_low_value : -4.6271e-10;
      }
      gate_leakage (B) {
        input_high_value : 5.72173e-10;
      }
    }
    leakage_current () {
      when : "A & !B";
      pg_current (VDD) {
        value : 3.45585e-08;
      }
      pg_current (VSS) {
        value : -3.5126e-08;
      }
      gate_leakage (A) {
        input_high_value : 5.70728e-10;
      }
      gate_leakage (B) {
        input_low_value : -3.27158e-12;
      }
    }
    leakage_current () {
      when : "A & B";
      pg_current (VDD) {
        value : 1.12567e-08;
      }
      pg_current (VSS) {
        value : -1.23855e-08;
      }
      gate_leakage (A) {
        input_high_value : 5.54071e-10;
      }
      gate_leakage (B) {
        input_high_value : 5.74767e-10;
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.327816;
      rise_capacitance : 0.327814;
      fall_capacitance : 0.327818;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.35642;
      rise_capacitance : 0.356396;
      fall_capacitance : 0.356445;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A & !B";
    }
  }
}
