/* Copied by `make sample` (python -m fathom_leak.cli sample) from fathom_leak_asap7_R_tt_25C_0p70V.lib as `make lib` wrote it; signoff's rebuilt check holds it against each new build. */
/* Written by fathom-leak (make lib) from its own ngspice runs of the kit's netlists and 7nm_TT.pm; leakage_power is the power of all sources, VDD and the input drivers. commit dc15d40 (with uncommitted changes); ngspice 45, python 3.11.7, numpy 2.4.6, scipy 1.17.1, scikit-learn 1.9.1, matplotlib 3.11.2. */
library (fathom_leak_asap7_R_tt_25C_0p70V) {
  comment : "Written by fathom-leak (make lib) from its own ngspice runs of the kit's netlists and 7nm_TT.pm; leakage_power is the power of all sources, VDD and the input drivers. commit dc15d40 (with uncommitted changes); ngspice 45, python 3.11.7, numpy 2.4.6, scipy 1.17.1, scikit-learn 1.9.1, matplotlib 3.11.2.";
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
    cell_leakage_power : 33.3507;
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
      value : 19.0963;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 22.941;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 22.1192;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 37.5943;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 20.3475;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 33.9973;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 31.9038;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 78.8067;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A & !B & !C";
      pg_current (VDD) {
        value : 2.72804e-08;
      }
      pg_current (VSS) {
        value : -2.48513e-08;
      }
      gate_leakage (A) {
        input_low_value : -1.49011e-09;
      }
      gate_leakage (B) {
        input_low_value : -4.73716e-10;
      }
      gate_leakage (C) {
        input_low_value : -4.65267e-10;
      }
    }
    leakage_current () {
      when : "!A & !B & C";
      pg_current (VDD) {
        value : 3.11183e-08;
      }
      pg_current (VSS) {
        value : -3.08174e-08;
      }
      gate_leakage (A) {
        input_low_value : -1.48716e-09;
      }
      gate_leakage (B) {
        input_low_value : -4.68228e-10;
      }
      gate_leakage (C) {
        input_high_value : 1.65455e-09;
      }
    }
    leakage_current () {
      when : "!A & B & !C";
      pg_current (VDD) {
        value : 3.02458e-08;
      }
      pg_current (VSS) {
        value : -2.9642e-08;
      }
      gate_leakage (A) {
        input_low_value : -1.48799e-09;
      }
      gate_leakage (B) {
        input_high_value : 1.35299e-09;
      }
      gate_leakage (C) {
        input_low_value : -4.68812e-10;
      }
    }
    leakage_current () {
      when : "!A & B & C";
      pg_current (VDD) {
        value : 5.0397e-08;
      }
      pg_current (VSS) {
        value : -5.22244e-08;
      }
      gate_leakage (A) {
        input_low_value : -1.48166e-09;
      }
      gate_leakage (B) {
        input_high_value : 1.65455e-09;
      }
      gate_leakage (C) {
        input_high_value : 1.65455e-09;
      }
    }
    leakage_current () {
      when : "A & !B & !C";
      pg_current (VDD) {
        value : 2.90635e-08;
      }
      pg_current (VSS) {
        value : -2.72312e-08;
      }
      gate_leakage (A) {
        input_high_value : 4.42623e-12;
      }
      gate_leakage (B) {
        input_low_value : -1.36859e-09;
      }
      gate_leakage (C) {
        input_low_value : -4.68137e-10;
      }
    }
    leakage_current () {
      when : "A & !B & C";
      pg_current (VDD) {
        value : 4.69072e-08;
      }
      pg_current (VSS) {
        value : -4.72426e-08;
      }
      gate_leakage (A) {
        input_high_value : 5.80419e-12;
      }
      gate_leakage (B) {
        input_low_value : -1.32497e-09;
      }
      gate_leakage (C) {
        input_high_value : 1.65455e-09;
      }
    }
    leakage_current () {
      when : "A & B & !C";
      pg_current (VDD) {
        value : 4.55576e-08;
      }
      pg_current (VSS) {
        value : -4.43077e-08;
      }
      gate_leakage (A) {
        input_high_value : 5.72572e-12;
      }
      gate_leakage (B) {
        input_high_value : 1.34765e-11;
      }
      gate_leakage (C) {
        input_low_value : -1.26912e-09;
      }
    }
    leakage_current () {
      when : "A & B & C";
      pg_current (VDD) {
        value : 1.07555e-07;
      }
      pg_current (VSS) {
        value : -1.12581e-07;
      }
      gate_leakage (A) {
        input_high_value : 1.67525e-09;
      }
      gate_leakage (B) {
        input_high_value : 1.67525e-09;
      }
      gate_leakage (C) {
        input_high_value : 1.67525e-09;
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
    cell_leakage_power : 346.566;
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
      value : 357.847;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 335.285;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A";
      pg_current (VDD) {
        value : 5.1121e-07;
      }
      pg_current (VSS) {
        value : -5.08926e-07;
      }
      gate_leakage (A) {
        input_low_value : -2.28402e-09;
      }
    }
    leakage_current () {
      when : "A";
      pg_current (VDD) {
        value : 4.76732e-07;
      }
      pg_current (VSS) {
        value : -4.78979e-07;
      }
      gate_leakage (A) {
        input_high_value : 2.24747e-09;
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
    cell_leakage_power : 65.0346;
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
      value : 44.2143;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & !A2 & !B2 & B1";
      value : 58.7093;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & !A2 & B2 & !B1";
      value : 55.1107;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & !A2 & B2 & B1";
      value : 78.5882;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & !B2 & !B1";
      value : 55.1132;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & !B2 & B1";
      value : 69.5988;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & B2 & !B1";
      value : 66.0023;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & B2 & B1";
      value : 79.2688;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & !B2 & !B1";
      value : 58.7075;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & !B2 & B1";
      value : 73.1961;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & B2 & !B1";
      value : 69.5983;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & B2 & B1";
      value : 79.2688;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & !B2 & !B1";
      value : 74.9564;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & !B2 & B1";
      value : 74.9642;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & B2 & !B1";
      value : 74.9637;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & B2 & B1";
      value : 28.2932;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A1 & !A2 & !B2 & !B1";
      pg_current (VDD) {
        value : 6.31632e-08;
      }
      pg_current (VSS) {
        value : -5.8327e-08;
      }
      gate_leakage (A1) {
        input_low_value : -6.99582e-10;
      }
      gate_leakage (A2) {
        input_low_value : -1.71852e-09;
      }
      gate_leakage (B2) {
        input_low_value : -1.71852e-09;
      }
      gate_leakage (B1) {
        input_low_value : -6.99578e-10;
      }
    }
    leakage_current () {
      when : "!A1 & !A2 & !B2 & B1";
      pg_current (VDD) {
        value : 8.22159e-08;
      }
      pg_current (VSS) {
        value : -7.97394e-08;
      }
      gate_leakage (A1) {
        input_low_value : -6.99578e-10;
      }
      gate_leakage (A2) {
        input_low_value : -1.71852e-09;
      }
      gate_leakage (B2) {
        input_low_value : -1.71302e-09;
      }
      gate_leakage (B1) {
        input_high_value : 1.65455e-09;
      }
    }
    leakage_current () {
      when : "!A1 & !A2 & B2 & !B1";
      pg_current (VDD) {
        value : 7.87238e-08;
      }
      pg_current (VSS) {
        value : -7.47548e-08;
      }
      gate_leakage (A1) {
        input_low_value : -6.99584e-10;
      }
      gate_leakage (A2) {
        input_low_value : -1.71852e-09;
      }
      gate_leakage (B2) {
        input_high_value : 5.79295e-12;
      }
      gate_leakage (B1) {
        input_low_value : -1.5567e-09;
      }
    }
    leakage_current () {
      when : "!A1 & !A2 & B2 & B1";
      pg_current (VDD) {
        value : 1.08898e-07;
      }
      pg_current (VSS) {
        value : -1.10881e-07;
      }
      gate_leakage (A1) {
        input_low_value : -6.94076e-10;
      }
      gate_leakage (A2) {
        input_low_value : -6.94076e-10;
      }
      gate_leakage (B2) {
        input_high_value : 1.6856e-09;
      }
      gate_leakage (B1) {
        input_high_value : 1.6856e-09;
      }
    }
    leakage_current () {
      when : "!A1 & A2 & !B2 & !B1";
      pg_current (VDD) {
        value : 7.87273e-08;
      }
      pg_current (VSS) {
        value : -7.47586e-08;
      }
      gate_leakage (A1) {
        input_low_value : -1.55638e-09;
      }
      gate_leakage (A2) {
        input_high_value : 5.80109e-12;
      }
      gate_leakage (B2) {
        input_low_value : -1.71852e-09;
      }
      gate_leakage (B1) {
        input_low_value : -6.99582e-10;
      }
    }
    leakage_current () {
      when : "!A1 & A2 & !B2 & B1";
      pg_current (VDD) {
        value : 9.77665e-08;
      }
      pg_current (VSS) {
        value : -9.61574e-08;
      }
      gate_leakage (A1) {
        input_low_value : -1.5564e-09;
      }
      gate_leakage (A2) {
        input_high_value : 5.80174e-12;
      }
      gate_leakage (B2) {
        input_low_value : -1.71302e-09;
      }
      gate_leakage (B1) {
        input_high_value : 1.65455e-09;
      }
    }
    leakage_current () {
      when : "!A1 & A2 & B2 & !B1";
      pg_current (VDD) {
        value : 9.42774e-08;
      }
      pg_current (VSS) {
        value : -9.11765e-08;
      }
      gate_leakage (A1) {
        input_low_value : -1.55623e-09;
      }
      gate_leakage (A2) {
        input_high_value : 5.80617e-12;
      }
      gate_leakage (B2) {
        input_high_value : 5.8036e-12;
      }
      gate_leakage (B1) {
        input_low_value : -1.55634e-09;
      }
    }
    leakage_current () {
      when : "!A1 & A2 & B2 & B1";
      pg_current (VDD) {
        value : 1.08215e-07;
      }
      pg_current (VSS) {
        value : -1.12547e-07;
      }
      gate_leakage (A1) {
        input_low_value : -6.94077e-10;
      }
      gate_leakage (A2) {
        input_high_value : 1.65455e-09;
      }
      gate_leakage (B2) {
        input_high_value : 1.6856e-09;
      }
      gate_leakage (B1) {
        input_high_value : 1.6856e-09;
      }
    }
    leakage_current () {
      when : "A1 & !A2 & !B2 & !B1";
      pg_current (VDD) {
        value : 8.22133e-08;
      }
      pg_current (VSS) {
        value : -7.97367e-08;
      }
      gate_leakage (A1) {
        input_high_value : 1.65455e-09;
      }
      gate_leakage (A2) {
        input_low_value : -1.71302e-09;
      }
      gate_leakage (B2) {
        input_low_value : -1.71852e-09;
      }
      gate_leakage (B1) {
        input_low_value : -6.99585e-10;
      }
    }
    leakage_current () {
      when : "A1 & !A2 & !B2 & B1";
      pg_current (VDD) {
        value : 1.01257e-07;
      }
      pg_current (VSS) {
        value : -1.0114e-07;
      }
      gate_leakage (A1) {
        input_high_value : 1.65455e-09;
      }
      gate_leakage (A2) {
        input_low_value : -1.71302e-09;
      }
      gate_leakage (B2) {
        input_low_value : -1.71302e-09;
      }
      gate_leakage (B1) {
        input_high_value : 1.65455e-09;
      }
    }
    leakage_current () {
      when : "A1 & !A2 & B2 & !B1";
      pg_current (VDD) {
        value : 9.77658e-08;
      }
      pg_current (VSS) {
        value : -9.61569e-08;
      }
      gate_leakage (A1) {
        input_high_value : 1.65455e-09;
      }
      gate_leakage (A2) {
        input_low_value : -1.71302e-09;
      }
      gate_leakage (B2) {
        input_high_value : 5.80401e-12;
      }
      gate_leakage (B1) {
        input_low_value : -1.55628e-09;
      }
    }
    leakage_current () {
      when : "A1 & !A2 & B2 & B1";
      pg_current (VDD) {
        value : 1.08215e-07;
      }
      pg_current (VSS) {
        value : -1.12547e-07;
      }
      gate_leakage (A1) {
        input_high_value : 1.65455e-09;
      }
      gate_leakage (A2) {
        input_low_value : -6.94077e-10;
      }
      gate_leakage (B2) {
        input_high_value : 1.6856e-09;
      }
      gate_leakage (B1) {
        input_high_value : 1.6856e-09;
      }
    }
    leakage_current () {
      when : "A1 & A2 & !B2 & !B1";
      pg_current (VDD) {
        value : 1.03714e-07;
      }
      pg_current (VSS) {
        value : -1.07071e-07;
      }
      gate_leakage (A1) {
        input_high_value : 1.68343e-09;
      }
      gate_leakage (A2) {
        input_high_value : 1.68343e-09;
      }
      gate_leakage (B2) {
        input_low_value : -4.9109e-12;
      }
      gate_leakage (B1) {
        input_low_value : -4.9109e-12;
      }
    }
    leakage_current () {
      when : "A1 & A2 & !B2 & B1";
      pg_current (VDD) {
        value : 1.02013e-07;
      }
      pg_current (VSS) {
        value : -1.07084e-07;
      }
      gate_leakage (A1) {
        input_high_value : 1.68255e-09;
      }
      gate_leakage (A2) {
        input_high_value : 1.68255e-09;
      }
      gate_leakage (B2) {
        input_low_value : -7.53323e-12;
      }
      gate_leakage (B1) {
        input_high_value : 1.7136e-09;
      }
    }
    leakage_current () {
      when : "A1 & A2 & B2 & !B1";
      pg_current (VDD) {
        value : 1.02012e-07;
      }
      pg_current (VSS) {
        value : -1.07084e-07;
      }
      gate_leakage (A1) {
        input_high_value : 1.68255e-09;
      }
      gate_leakage (A2) {
        input_high_value : 1.68255e-09;
      }
      gate_leakage (B2) {
        input_high_value : 1.7136e-09;
      }
      gate_leakage (B1) {
        input_low_value : -7.53239e-12;
      }
    }
    leakage_current () {
      when : "A1 & A2 & B2 & B1";
      pg_current (VDD) {
        value : 3.3723e-08;
      }
      pg_current (VSS) {
        value : -4.04189e-08;
      }
      gate_leakage (A1) {
        input_high_value : 1.65845e-09;
      }
      gate_leakage (A2) {
        input_high_value : 1.65845e-09;
      }
      gate_leakage (B2) {
        input_high_value : 1.68949e-09;
      }
      gate_leakage (B1) {
        input_high_value : 1.68949e-09;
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
    cell_leakage_power : 97.7516;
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
      value : 87.3565;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 107.348;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 109.131;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 87.1708;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A & !B";
      pg_current (VDD) {
        value : 1.24795e-07;
      }
      pg_current (VSS) {
        value : -1.2066e-07;
      }
      gate_leakage (A) {
        input_low_value : -2.06745e-09;
      }
      gate_leakage (B) {
        input_low_value : -2.06745e-09;
      }
    }
    leakage_current () {
      when : "!A & B";
      pg_current (VDD) {
        value : 1.52215e-07;
      }
      pg_current (VSS) {
        value : -1.51105e-07;
      }
      gate_leakage (A) {
        input_low_value : -2.25032e-09;
      }
      gate_leakage (B) {
        input_high_value : 1.13989e-09;
      }
    }
    leakage_current () {
      when : "A & !B";
      pg_current (VDD) {
        value : 1.53115e-07;
      }
      pg_current (VSS) {
        value : -1.54183e-07;
      }
      gate_leakage (A) {
        input_high_value : 2.78646e-09;
      }
      gate_leakage (B) {
        input_low_value : -1.71793e-09;
      }
    }
    leakage_current () {
      when : "A & B";
      pg_current (VDD) {
        value : 1.1892e-07;
      }
      pg_current (VSS) {
        value : -1.2453e-07;
      }
      gate_leakage (A) {
        input_high_value : 2.78947e-09;
      }
      gate_leakage (B) {
        input_high_value : 2.82052e-09;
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
    cell_leakage_power : 70.0353;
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
      value : 48.3479;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!B & !C & A";
      value : 86.2421;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!B & C & !A";
      value : 73.682;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!B & C & A";
      value : 77.9239;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "B & !C & !A";
      value : 70.0845;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "B & !C & A";
      value : 79.7464;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "B & C & !A";
      value : 88.564;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "B & C & A";
      value : 35.6918;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!B & !C & !A";
      pg_current (VDD) {
        value : 6.90684e-08;
      }
      pg_current (VSS) {
        value : -6.35391e-08;
      }
      gate_leakage (B) {
        input_low_value : -2.41592e-09;
      }
      gate_leakage (C) {
        input_low_value : -1.39698e-09;
      }
      gate_leakage (A) {
        input_low_value : -1.71634e-09;
      }
    }
    leakage_current () {
      when : "!B & !C & A";
      pg_current (VDD) {
        value : 1.23195e-07;
      }
      pg_current (VSS) {
        value : -1.17784e-07;
      }
      gate_leakage (B) {
        input_low_value : -3.21891e-09;
      }
      gate_leakage (C) {
        input_low_value : -2.19997e-09;
      }
      gate_leakage (A) {
        input_high_value : 7.75349e-12;
      }
    }
    leakage_current () {
      when : "!B & C & !A";
      pg_current (VDD) {
        value : 1.01951e-07;
      }
      pg_current (VSS) {
        value : -1.0114e-07;
      }
      gate_leakage (B) {
        input_low_value : -2.40709e-09;
      }
      gate_leakage (C) {
        input_high_value : 3.3091e-09;
      }
      gate_leakage (A) {
        input_low_value : -1.71302e-09;
      }
    }
    leakage_current () {
      when : "!B & C & A";
      pg_current (VDD) {
        value : 1.06296e-07;
      }
      pg_current (VSS) {
        value : -1.10621e-07;
      }
      gate_leakage (B) {
        input_low_value : -6.9899e-10;
      }
      gate_leakage (C) {
        input_high_value : 3.33798e-09;
      }
      gate_leakage (A) {
        input_high_value : 1.6856e-09;
      }
    }
    leakage_current () {
      when : "B & !C & !A";
      pg_current (VDD) {
        value : 9.84603e-08;
      }
      pg_current (VSS) {
        value : -9.61572e-08;
      }
      gate_leakage (B) {
        input_high_value : 1.66035e-09;
      }
      gate_leakage (C) {
        input_low_value : -2.25041e-09;
      }
      gate_leakage (A) {
        input_low_value : -1.71302e-09;
      }
    }
    leakage_current () {
      when : "B & !C & A";
      pg_current (VDD) {
        value : 1.08898e-07;
      }
      pg_current (VSS) {
        value : -1.12535e-07;
      }
      gate_leakage (B) {
        input_high_value : 3.34015e-09;
      }
      gate_leakage (C) {
        input_low_value : -1.38815e-09;
      }
      gate_leakage (A) {
        input_high_value : 1.6856e-09;
      }
    }
    leakage_current () {
      when : "B & C & !A";
      pg_current (VDD) {
        value : 1.19807e-07;
      }
      pg_current (VSS) {
        value : -1.26512e-07;
      }
      gate_leakage (B) {
        input_high_value : 3.37191e-09;
      }
      gate_leakage (C) {
        input_high_value : 3.34084e-09;
      }
      gate_leakage (A) {
        input_low_value : -7.53171e-12;
      }
    }
    leakage_current () {
      when : "B & C & A";
      pg_current (VDD) {
        value : 4.26379e-08;
      }
      pg_current (VSS) {
        value : -5.09883e-08;
      }
      gate_leakage (B) {
        input_high_value : 3.34662e-09;
      }
      gate_leakage (C) {
        input_high_value : 3.31558e-09;
      }
      gate_leakage (A) {
        input_high_value : 1.68818e-09;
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
    cell_leakage_power : 156.252;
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
      value : 162.377;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & CI";
      value : 166.961;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !CI";
      value : 147.904;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & CI";
      value : 152.158;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !CI";
      value : 152.556;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & CI";
      value : 148.227;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !CI";
      value : 163.997;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & CI";
      value : 155.832;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A & !B & !CI";
      pg_current (VDD) {
        value : 2.31967e-07;
      }
      pg_current (VSS) {
        value : -2.18913e-07;
      }
      gate_leakage (A) {
        input_low_value : -3.56907e-09;
      }
      gate_leakage (B) {
        input_low_value : -4.57953e-09;
      }
      gate_leakage (CI) {
        input_low_value : -4.90482e-09;
      }
    }
    leakage_current () {
      when : "!A & !B & CI";
      pg_current (VDD) {
        value : 2.35168e-07;
      }
      pg_current (VSS) {
        value : -2.30321e-07;
      }
      gate_leakage (A) {
        input_low_value : -3.588e-09;
      }
      gate_leakage (B) {
        input_low_value : -4.60694e-09;
      }
      gate_leakage (CI) {
        input_high_value : 3.34791e-09;
      }
    }
    leakage_current () {
      when : "!A & B & !CI";
      pg_current (VDD) {
        value : 2.06295e-07;
      }
      pg_current (VSS) {
        value : -2.05923e-07;
      }
      gate_leakage (A) {
        input_low_value : -2.95688e-09;
      }
      gate_leakage (B) {
        input_high_value : 4.99747e-09;
      }
      gate_leakage (CI) {
        input_low_value : -2.41195e-09;
      }
    }
    leakage_current () {
      when : "!A & B & CI";
      pg_current (VDD) {
        value : 2.07356e-07;
      }
      pg_current (VSS) {
        value : -2.13729e-07;
      }
      gate_leakage (A) {
        input_low_value : -3.63924e-09;
      }
      gate_leakage (B) {
        input_high_value : 6.65784e-09;
      }
      gate_leakage (CI) {
        input_high_value : 3.35454e-09;
      }
    }
    leakage_current () {
      when : "A & !B & !CI";
      pg_current (VDD) {
        value : 2.11305e-07;
      }
      pg_current (VSS) {
        value : -2.11718e-07;
      }
      gate_leakage (A) {
        input_high_value : 6.63282e-09;
      }
      gate_leakage (B) {
        input_low_value : -3.80154e-09;
      }
      gate_leakage (CI) {
        input_low_value : -2.4183e-09;
      }
    }
    leakage_current () {
      when : "A & !B & CI";
      pg_current (VDD) {
        value : 2.034e-07;
      }
      pg_current (VSS) {
        value : -2.08858e-07;
      }
      gate_leakage (A) {
        input_high_value : 5.00598e-09;
      }
      gate_leakage (B) {
        input_low_value : -2.89379e-09;
      }
      gate_leakage (CI) {
        input_high_value : 3.34586e-09;
      }
    }
    leakage_current () {
      when : "A & B & !CI";
      pg_current (VDD) {
        value : 2.20951e-07;
      }
      pg_current (VSS) {
        value : -2.31867e-07;
      }
      gate_leakage (A) {
        input_high_value : 6.65011e-09;
      }
      gate_leakage (B) {
        input_high_value : 6.68113e-09;
      }
      gate_leakage (CI) {
        input_low_value : -2.41462e-09;
      }
    }
    leakage_current () {
      when : "A & B & CI";
      pg_current (VDD) {
        value : 2.04212e-07;
      }
      pg_current (VSS) {
        value : -2.22617e-07;
      }
      gate_leakage (A) {
        input_high_value : 6.65915e-09;
      }
      gate_leakage (B) {
        input_high_value : 6.68506e-09;
      }
      gate_leakage (CI) {
        input_high_value : 5.0611e-09;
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
    cell_leakage_power : 37.1321;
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
      value : 35.44;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 38.8242;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A";
      pg_current (VDD) {
        value : 5.06285e-08;
      }
      pg_current (VSS) {
        value : -4.89155e-08;
      }
      gate_leakage (A) {
        input_low_value : -1.71302e-09;
      }
    }
    leakage_current () {
      when : "A";
      pg_current (VDD) {
        value : 5.37776e-08;
      }
      pg_current (VSS) {
        value : -5.54632e-08;
      }
      gate_leakage (A) {
        input_high_value : 1.6856e-09;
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
    cell_leakage_power : 35.899;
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
      value : 21.7829;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 32.8391;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 36.4361;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 52.5378;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A & !B";
      pg_current (VDD) {
        value : 3.11184e-08;
      }
      pg_current (VSS) {
        value : -2.9163e-08;
      }
      gate_leakage (A) {
        input_low_value : -4.68229e-10;
      }
      gate_leakage (B) {
        input_low_value : -1.48717e-09;
      }
    }
    leakage_current () {
      when : "!A & B";
      pg_current (VDD) {
        value : 4.69072e-08;
      }
      pg_current (VSS) {
        value : -4.5588e-08;
      }
      gate_leakage (A) {
        input_low_value : -1.32504e-09;
      }
      gate_leakage (B) {
        input_high_value : 5.80174e-12;
      }
    }
    leakage_current () {
      when : "A & !B";
      pg_current (VDD) {
        value : 5.03971e-08;
      }
      pg_current (VSS) {
        value : -5.057e-08;
      }
      gate_leakage (A) {
        input_high_value : 1.65455e-09;
      }
      gate_leakage (B) {
        input_low_value : -1.48166e-09;
      }
    }
    leakage_current () {
      when : "A & B";
      pg_current (VDD) {
        value : 7.17035e-08;
      }
      pg_current (VSS) {
        value : -7.5054e-08;
      }
      gate_leakage (A) {
        input_high_value : 1.67525e-09;
      }
      gate_leakage (B) {
        input_high_value : 1.67525e-09;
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
    cell_leakage_power : 20.7598;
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
      value : 23.9506;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 25.81;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 24.5986;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 8.68015;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A & !B";
      pg_current (VDD) {
        value : 3.42151e-08;
      }
      pg_current (VSS) {
        value : -3.26104e-08;
      }
      gate_leakage (A) {
        input_low_value : -8.02364e-10;
      }
      gate_leakage (B) {
        input_low_value : -8.02364e-10;
      }
    }
    leakage_current () {
      when : "!A & B";
      pg_current (VDD) {
        value : 3.62992e-08;
      }
      pg_current (VSS) {
        value : -3.64087e-08;
      }
      gate_leakage (A) {
        input_low_value : -4.62718e-10;
      }
      gate_leakage (B) {
        input_high_value : 5.72216e-10;
      }
    }
    leakage_current () {
      when : "A & !B";
      pg_current (VDD) {
        value : 3.45702e-08;
      }
      pg_current (VSS) {
        value : -3.51377e-08;
      }
      gate_leakage (A) {
        input_high_value : 5.70772e-10;
      }
      gate_leakage (B) {
        input_low_value : -3.27092e-12;
      }
    }
    leakage_current () {
      when : "A & B";
      pg_current (VDD) {
        value : 1.12713e-08;
      }
      pg_current (VSS) {
        value : -1.24002e-08;
      }
      gate_leakage (A) {
        input_high_value : 5.54105e-10;
      }
      gate_leakage (B) {
        input_high_value : 5.74807e-10;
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
