/* Sample: written by `make sample` (python -m fathom_leak.cli sample), which keeps only NAND3xp33_ASAP7_75t_R of fathom_leak_asap7_R_tt_25C_0p70V.lib as `make lib` wrote it. */
/* Written by fathom-leak (make lib) from its own ngspice runs of the kit's netlists and 7nm_TT.pm; leakage_power is the power of all sources, VDD and the input drivers. commit d2021eb; ngspice 45, python 3.11.7, numpy 2.4.6, scipy 1.17.1, scikit-learn 1.9.1, matplotlib 3.11.2. */
library (fathom_leak_asap7_R_tt_25C_0p70V) {
  comment : "Written by fathom-leak (make lib) from its own ngspice runs of the kit's netlists and 7nm_TT.pm; leakage_power is the power of all sources, VDD and the input drivers. commit d2021eb; ngspice 45, python 3.11.7, numpy 2.4.6, scipy 1.17.1, scikit-learn 1.9.1, matplotlib 3.11.2.";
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
}
