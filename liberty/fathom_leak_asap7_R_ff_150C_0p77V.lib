/* Copied by `make sample` (python -m fathom_leak.cli sample) from fathom_leak_asap7_R_ff_150C_0p77V.lib as `make lib` wrote it; signoff's rebuilt check holds it against each new build. */
/* Written by fathom-leak (make lib) from its own ngspice runs of the kit's netlists and 7nm_FF.pm; leakage_power is the power of all sources, VDD and the input drivers. commit 8b42f73; ngspice 45, python 3.11.7, numpy 2.4.6, scipy 1.17.1, scikit-learn 1.9.1, matplotlib 3.11.2. 150 C lies past the device models' -40..125 C: the stack fits there, and the direct ngspice runs that judge them, extrapolate the models. */
/* 150 C lies outside -40..125 C: an extrapolation of the device models. */
library (fathom_leak_asap7_R_ff_150C_0p77V) {
  comment : "Written by fathom-leak (make lib) from its own ngspice runs of the kit's netlists and 7nm_FF.pm; leakage_power is the power of all sources, VDD and the input drivers. commit 8b42f73; ngspice 45, python 3.11.7, numpy 2.4.6, scipy 1.17.1, scikit-learn 1.9.1, matplotlib 3.11.2. 150 C lies past the device models' -40..125 C: the stack fits there, and the direct ngspice runs that judge them, extrapolate the models. Extrapolated temperature.";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.77);
  voltage_map (VSS, 0);
  nom_process : 1;
  nom_temperature : 150;
  nom_voltage : 0.77;
  operating_conditions (PVT_0P77V_150C) {
    process : 1;
    temperature : 150;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_150C;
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
    cell_leakage_power : 4824.51;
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
      value : 924.467;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 1480.29;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 1477.17;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 3829.94;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 1467.54;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 3740.58;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 3695.06;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 21981;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A & !B & !C";
      pg_current (VDD) {
        value : 1.20061e-06;
      }
      pg_current (VSS) {
        value : -1.19461e-06;
      }
      gate_leakage (A) {
        input_low_value : -4.44502e-09;
      }
      gate_leakage (B) {
        input_low_value : -7.91271e-10;
      }
      gate_leakage (C) {
        input_low_value : -7.60838e-10;
      }
    }
    leakage_current () {
      when : "!A & !B & C";
      pg_current (VDD) {
        value : 1.91648e-06;
      }
      pg_current (VSS) {
        value : -1.91725e-06;
      }
      gate_leakage (A) {
        input_low_value : -4.43387e-09;
      }
      gate_leakage (B) {
        input_low_value : -7.70979e-10;
      }
      gate_leakage (C) {
        input_high_value : 5.98142e-09;
      }
    }
    leakage_current () {
      when : "!A & B & !C";
      pg_current (VDD) {
        value : 1.91358e-06;
      }
      pg_current (VSS) {
        value : -1.91319e-06;
      }
      gate_leakage (A) {
        input_low_value : -4.4339e-09;
      }
      gate_leakage (B) {
        input_high_value : 4.82201e-09;
      }
      gate_leakage (C) {
        input_low_value : -7.71009e-10;
      }
    }
    leakage_current () {
      when : "!A & B & C";
      pg_current (VDD) {
        value : 4.96199e-06;
      }
      pg_current (VSS) {
        value : -4.96954e-06;
      }
      gate_leakage (A) {
        input_low_value : -4.4146e-09;
      }
      gate_leakage (B) {
        input_high_value : 5.98101e-09;
      }
      gate_leakage (C) {
        input_high_value : 5.98132e-09;
      }
    }
    leakage_current () {
      when : "A & !B & !C";
      pg_current (VDD) {
        value : 1.90589e-06;
      }
      pg_current (VSS) {
        value : -1.90101e-06;
      }
      gate_leakage (A) {
        input_high_value : 8.26029e-12;
      }
      gate_leakage (B) {
        input_low_value : -4.12165e-09;
      }
      gate_leakage (C) {
        input_low_value : -7.70815e-10;
      }
    }
    leakage_current () {
      when : "A & !B & C";
      pg_current (VDD) {
        value : 4.85189e-06;
      }
      pg_current (VSS) {
        value : -4.85406e-06;
      }
      gate_leakage (A) {
        input_high_value : 1.52833e-11;
      }
      gate_leakage (B) {
        input_low_value : -3.82825e-09;
      }
      gate_leakage (C) {
        input_high_value : 5.98133e-09;
      }
    }
    leakage_current () {
      when : "A & B & !C";
      pg_current (VDD) {
        value : 4.79873e-06;
      }
      pg_current (VSS) {
        value : -4.79521e-06;
      }
      gate_leakage (A) {
        input_high_value : 1.51895e-11;
      }
      gate_leakage (B) {
        input_high_value : 3.6665e-11;
      }
      gate_leakage (C) {
        input_low_value : -3.57508e-09;
      }
    }
    leakage_current () {
      when : "A & B & C";
      pg_current (VDD) {
        value : 2.85286e-05;
      }
      pg_current (VSS) {
        value : -2.85467e-05;
      }
      gate_leakage (A) {
        input_high_value : 6.0426e-09;
      }
      gate_leakage (B) {
        input_high_value : 6.0426e-09;
      }
      gate_leakage (C) {
        input_high_value : 6.0426e-09;
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.566444;
      rise_capacitance : 0.566345;
      fall_capacitance : 0.566542;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.51997;
      rise_capacitance : 0.521389;
      fall_capacitance : 0.518551;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.532611;
      rise_capacitance : 0.534953;
      fall_capacitance : 0.530268;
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
    cell_leakage_power : 69118.1;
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
      value : 93002.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 45233.6;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A";
      pg_current (VDD) {
        value : 0.000120783;
      }
      pg_current (VSS) {
        value : -0.000120776;
      }
      gate_leakage (A) {
        input_low_value : -6.38725e-09;
      }
    }
    leakage_current () {
      when : "A";
      pg_current (VDD) {
        value : 5.87369e-05;
      }
      pg_current (VSS) {
        value : -5.87449e-05;
      }
      gate_leakage (A) {
        input_high_value : 8.09756e-09;
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.935454;
      rise_capacitance : 0.935422;
      fall_capacitance : 0.935485;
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
    cell_leakage_power : 11885.4;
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
      value : 2952.81;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & !A2 & !B2 & B1";
      value : 5302.83;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & !A2 & B2 & !B1";
      value : 5213.41;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & !A2 & B2 & B1";
      value : 21958;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & !B2 & !B1";
      value : 5213.39;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & !B2 & B1";
      value : 7563.65;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & B2 & !B1";
      value : 7474.24;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & B2 & B1";
      value : 21941.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & !B2 & !B1";
      value : 5302.81;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & !B2 & B1";
      value : 7653.07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & B2 & !B1";
      value : 7563.65;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & B2 & B1";
      value : 21941.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & !B2 & !B1";
      value : 21140.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & !B2 & B1";
      value : 20761;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & B2 & !B1";
      value : 20761;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & B2 & B1";
      value : 7423.05;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A1 & !A2 & !B2 & !B1";
      pg_current (VDD) {
        value : 3.83482e-06;
      }
      pg_current (VSS) {
        value : -3.82291e-06;
      }
      gate_leakage (A1) {
        input_low_value : -1.14682e-09;
      }
      gate_leakage (A2) {
        input_low_value : -4.80972e-09;
      }
      gate_leakage (B2) {
        input_low_value : -4.80972e-09;
      }
      gate_leakage (B1) {
        input_low_value : -1.14682e-09;
      }
    }
    leakage_current () {
      when : "!A1 & !A2 & !B2 & B1";
      pg_current (VDD) {
        value : 6.88081e-06;
      }
      pg_current (VSS) {
        value : -6.87604e-06;
      }
      gate_leakage (A1) {
        input_low_value : -1.14682e-09;
      }
      gate_leakage (A2) {
        input_low_value : -4.80972e-09;
      }
      gate_leakage (B2) {
        input_low_value : -4.79045e-09;
      }
      gate_leakage (B1) {
        input_high_value : 5.98132e-09;
      }
    }
    leakage_current () {
      when : "!A1 & !A2 & B2 & !B1";
      pg_current (VDD) {
        value : 6.77064e-06;
      }
      pg_current (VSS) {
        value : -6.7605e-06;
      }
      gate_leakage (A1) {
        input_low_value : -1.14682e-09;
      }
      gate_leakage (A2) {
        input_low_value : -4.80972e-09;
      }
      gate_leakage (B2) {
        input_high_value : 1.52882e-11;
      }
      gate_leakage (B1) {
        input_low_value : -4.20387e-09;
      }
    }
    leakage_current () {
      when : "!A1 & !A2 & B2 & B1";
      pg_current (VDD) {
        value : 2.85048e-05;
      }
      pg_current (VSS) {
        value : -2.85147e-05;
      }
      gate_leakage (A1) {
        input_low_value : -1.12761e-09;
      }
      gate_leakage (A2) {
        input_low_value : -1.12761e-09;
      }
      gate_leakage (B2) {
        input_high_value : 6.07318e-09;
      }
      gate_leakage (B1) {
        input_high_value : 6.07318e-09;
      }
    }
    leakage_current () {
      when : "!A1 & A2 & !B2 & !B1";
      pg_current (VDD) {
        value : 6.77063e-06;
      }
      pg_current (VSS) {
        value : -6.76048e-06;
      }
      gate_leakage (A1) {
        input_low_value : -4.20402e-09;
      }
      gate_leakage (A2) {
        input_high_value : 1.52852e-11;
      }
      gate_leakage (B2) {
        input_low_value : -4.80972e-09;
      }
      gate_leakage (B1) {
        input_low_value : -1.14682e-09;
      }
    }
    leakage_current () {
      when : "!A1 & A2 & !B2 & B1";
      pg_current (VDD) {
        value : 9.81693e-06;
      }
      pg_current (VSS) {
        value : -9.81393e-06;
      }
      gate_leakage (A1) {
        input_low_value : -4.204e-09;
      }
      gate_leakage (A2) {
        input_high_value : 1.52854e-11;
      }
      gate_leakage (B2) {
        input_low_value : -4.79045e-09;
      }
      gate_leakage (B1) {
        input_high_value : 5.98132e-09;
      }
    }
    leakage_current () {
      when : "!A1 & A2 & B2 & !B1";
      pg_current (VDD) {
        value : 9.70677e-06;
      }
      pg_current (VSS) {
        value : -9.69839e-06;
      }
      gate_leakage (A1) {
        input_low_value : -4.20398e-09;
      }
      gate_leakage (A2) {
        input_high_value : 1.52857e-11;
      }
      gate_leakage (B2) {
        input_high_value : 1.52855e-11;
      }
      gate_leakage (B1) {
        input_low_value : -4.20398e-09;
      }
    }
    leakage_current () {
      when : "!A1 & A2 & B2 & B1";
      pg_current (VDD) {
        value : 2.84777e-05;
      }
      pg_current (VSS) {
        value : -2.84947e-05;
      }
      gate_leakage (A1) {
        input_low_value : -1.12768e-09;
      }
      gate_leakage (A2) {
        input_high_value : 5.98148e-09;
      }
      gate_leakage (B2) {
        input_high_value : 6.0732e-09;
      }
      gate_leakage (B1) {
        input_high_value : 6.0732e-09;
      }
    }
    leakage_current () {
      when : "A1 & !A2 & !B2 & !B1";
      pg_current (VDD) {
        value : 6.88079e-06;
      }
      pg_current (VSS) {
        value : -6.87602e-06;
      }
      gate_leakage (A1) {
        input_high_value : 5.98132e-09;
      }
      gate_leakage (A2) {
        input_low_value : -4.79045e-09;
      }
      gate_leakage (B2) {
        input_low_value : -4.80972e-09;
      }
      gate_leakage (B1) {
        input_low_value : -1.14682e-09;
      }
    }
    leakage_current () {
      when : "A1 & !A2 & !B2 & B1";
      pg_current (VDD) {
        value : 9.92709e-06;
      }
      pg_current (VSS) {
        value : -9.92947e-06;
      }
      gate_leakage (A1) {
        input_high_value : 5.98132e-09;
      }
      gate_leakage (A2) {
        input_low_value : -4.79045e-09;
      }
      gate_leakage (B2) {
        input_low_value : -4.79045e-09;
      }
      gate_leakage (B1) {
        input_high_value : 5.98132e-09;
      }
    }
    leakage_current () {
      when : "A1 & !A2 & B2 & !B1";
      pg_current (VDD) {
        value : 9.81693e-06;
      }
      pg_current (VSS) {
        value : -9.81393e-06;
      }
      gate_leakage (A1) {
        input_high_value : 5.98132e-09;
      }
      gate_leakage (A2) {
        input_low_value : -4.79045e-09;
      }
      gate_leakage (B2) {
        input_high_value : 1.52855e-11;
      }
      gate_leakage (B1) {
        input_low_value : -4.20399e-09;
      }
    }
    leakage_current () {
      when : "A1 & !A2 & B2 & B1";
      pg_current (VDD) {
        value : 2.84777e-05;
      }
      pg_current (VSS) {
        value : -2.84947e-05;
      }
      gate_leakage (A1) {
        input_high_value : 5.98148e-09;
      }
      gate_leakage (A2) {
        input_low_value : -1.12768e-09;
      }
      gate_leakage (B2) {
        input_high_value : 6.0732e-09;
      }
      gate_leakage (B1) {
        input_high_value : 6.0732e-09;
      }
    }
    leakage_current () {
      when : "A1 & A2 & !B2 & !B1";
      pg_current (VDD) {
        value : 2.74429e-05;
      }
      pg_current (VSS) {
        value : -2.7455e-05;
      }
      gate_leakage (A1) {
        input_high_value : 6.06423e-09;
      }
      gate_leakage (A2) {
        input_high_value : 6.06423e-09;
      }
      gate_leakage (B2) {
        input_low_value : -2.0651e-11;
      }
      gate_leakage (B1) {
        input_low_value : -2.0651e-11;
      }
    }
    leakage_current () {
      when : "A1 & A2 & !B2 & B1";
      pg_current (VDD) {
        value : 2.6944e-05;
      }
      pg_current (VSS) {
        value : -2.69623e-05;
      }
      gate_leakage (A1) {
        input_high_value : 6.06062e-09;
      }
      gate_leakage (A2) {
        input_high_value : 6.06062e-09;
      }
      gate_leakage (B2) {
        input_low_value : -3.31067e-11;
      }
      gate_leakage (B1) {
        input_high_value : 6.15145e-09;
      }
    }
    leakage_current () {
      when : "A1 & A2 & B2 & !B1";
      pg_current (VDD) {
        value : 2.6944e-05;
      }
      pg_current (VSS) {
        value : -2.69623e-05;
      }
      gate_leakage (A1) {
        input_high_value : 6.06062e-09;
      }
      gate_leakage (A2) {
        input_high_value : 6.06062e-09;
      }
      gate_leakage (B2) {
        input_high_value : 6.15145e-09;
      }
      gate_leakage (B1) {
        input_low_value : -3.31062e-11;
      }
    }
    leakage_current () {
      when : "A1 & A2 & B2 & B1";
      pg_current (VDD) {
        value : 9.61615e-06;
      }
      pg_current (VSS) {
        value : -9.64032e-06;
      }
      gate_leakage (A1) {
        input_high_value : 5.99627e-09;
      }
      gate_leakage (A2) {
        input_high_value : 5.99627e-09;
      }
      gate_leakage (B2) {
        input_high_value : 6.08768e-09;
      }
      gate_leakage (B1) {
        input_high_value : 6.08768e-09;
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.580405;
      rise_capacitance : 0.580996;
      fall_capacitance : 0.579814;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.614809;
      rise_capacitance : 0.61472;
      fall_capacitance : 0.614899;
    }
    pin (B2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.646015;
      rise_capacitance : 0.645884;
      fall_capacitance : 0.646147;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.61201;
      rise_capacitance : 0.61254;
      fall_capacitance : 0.61148;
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
    cell_leakage_power : 19325.5;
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
      value : 16082.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 18537.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 18218;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 24463.8;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A & !B";
      pg_current (VDD) {
        value : 2.08865e-05;
      }
      pg_current (VSS) {
        value : -2.08771e-05;
      }
      gate_leakage (A) {
        input_low_value : -4.69705e-09;
      }
      gate_leakage (B) {
        input_low_value : -4.69705e-09;
      }
    }
    leakage_current () {
      when : "!A & B";
      pg_current (VDD) {
        value : 2.40705e-05;
      }
      pg_current (VSS) {
        value : -2.40693e-05;
      }
      gate_leakage (A) {
        input_low_value : -5.3316e-09;
      }
      gate_leakage (B) {
        input_high_value : 4.09464e-09;
      }
    }
    leakage_current () {
      when : "A & !B";
      pg_current (VDD) {
        value : 2.36497e-05;
      }
      pg_current (VSS) {
        value : -2.36549e-05;
      }
      gate_leakage (A) {
        input_high_value : 1.00517e-08;
      }
      gate_leakage (B) {
        input_low_value : -4.8111e-09;
      }
    }
    leakage_current () {
      when : "A & B";
      pg_current (VDD) {
        value : 3.1751e-05;
      }
      pg_current (VSS) {
        value : -3.17712e-05;
      }
      gate_leakage (A) {
        input_high_value : 1.00631e-08;
      }
      gate_leakage (B) {
        input_high_value : 1.01545e-08;
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.10069;
      rise_capacitance : 1.10153;
      fall_capacitance : 1.09985;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.910468;
      rise_capacitance : 0.90355;
      fall_capacitance : 0.917386;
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
    cell_leakage_power : 13118;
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
      value : 3600.75;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!B & !C & A";
      value : 8866.84;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!B & C & !A";
      value : 7653.94;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!B & C & A";
      value : 21553.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "B & !C & !A";
      value : 7564.51;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "B & !C & A";
      value : 21962.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "B & C & !A";
      value : 24470.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "B & C & A";
      value : 9271.14;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!B & !C & !A";
      pg_current (VDD) {
        value : 4.6763e-06;
      }
      pg_current (VSS) {
        value : -4.66327e-06;
      }
      gate_leakage (B) {
        input_low_value : -5.94867e-09;
      }
      gate_leakage (C) {
        input_low_value : -2.28578e-09;
      }
      gate_leakage (A) {
        input_low_value : -4.80185e-09;
      }
    }
    leakage_current () {
      when : "!B & !C & A";
      pg_current (VDD) {
        value : 1.15153e-05;
      }
      pg_current (VSS) {
        value : -1.15015e-05;
      }
      gate_leakage (B) {
        input_low_value : -8.76048e-09;
      }
      gate_leakage (C) {
        input_low_value : -5.09759e-09;
      }
      gate_leakage (A) {
        input_high_value : 2.14766e-11;
      }
    }
    leakage_current () {
      when : "!B & C & !A";
      pg_current (VDD) {
        value : 9.92822e-06;
      }
      pg_current (VSS) {
        value : -9.92947e-06;
      }
      gate_leakage (B) {
        input_low_value : -5.91799e-09;
      }
      gate_leakage (C) {
        input_high_value : 1.19626e-08;
      }
      gate_leakage (A) {
        input_low_value : -4.79045e-09;
      }
    }
    leakage_current () {
      when : "!B & C & A";
      pg_current (VDD) {
        value : 2.79738e-05;
      }
      pg_current (VSS) {
        value : -2.79908e-05;
      }
      gate_leakage (B) {
        input_low_value : -1.14827e-09;
      }
      gate_leakage (C) {
        input_high_value : 1.20457e-08;
      }
      gate_leakage (A) {
        input_high_value : 6.07318e-09;
      }
    }
    leakage_current () {
      when : "B & !C & !A";
      pg_current (VDD) {
        value : 9.81805e-06;
      }
      pg_current (VSS) {
        value : -9.81392e-06;
      }
      gate_leakage (B) {
        input_high_value : 5.99661e-09;
      }
      gate_leakage (C) {
        input_low_value : -5.33159e-09;
      }
      gate_leakage (A) {
        input_low_value : -4.79045e-09;
      }
    }
    leakage_current () {
      when : "B & !C & A";
      pg_current (VDD) {
        value : 2.85048e-05;
      }
      pg_current (VSS) {
        value : -2.85207e-05;
      }
      gate_leakage (B) {
        input_high_value : 1.20547e-08;
      }
      gate_leakage (C) {
        input_low_value : -2.25523e-09;
      }
      gate_leakage (A) {
        input_high_value : 6.07318e-09;
      }
    }
    leakage_current () {
      when : "B & C & !A";
      pg_current (VDD) {
        value : 3.17553e-05;
      }
      pg_current (VSS) {
        value : -3.17794e-05;
      }
      gate_leakage (B) {
        input_high_value : 1.21483e-08;
      }
      gate_leakage (C) {
        input_high_value : 1.20569e-08;
      }
      gate_leakage (A) {
        input_low_value : -3.31061e-11;
      }
    }
    leakage_current () {
      when : "B & C & A";
      pg_current (VDD) {
        value : 1.20103e-05;
      }
      pg_current (VSS) {
        value : -1.20404e-05;
      }
      gate_leakage (B) {
        input_high_value : 1.2079e-08;
      }
      gate_leakage (C) {
        input_high_value : 1.19876e-08;
      }
      gate_leakage (A) {
        input_high_value : 6.08286e-09;
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.23317;
      rise_capacitance : 1.23865;
      fall_capacitance : 1.22769;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.08962;
      rise_capacitance : 1.09518;
      fall_capacitance : 1.08405;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.657881;
      rise_capacitance : 0.657899;
      fall_capacitance : 0.657863;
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
    cell_leakage_power : 29692;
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
      value : 15528.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & CI";
      value : 30826.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !CI";
      value : 28936;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & CI";
      value : 29536;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !CI";
      value : 29205.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & CI";
      value : 29081.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !CI";
      value : 32137.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & CI";
      value : 42285.4;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A & !B & !CI";
      pg_current (VDD) {
        value : 2.01667e-05;
      }
      pg_current (VSS) {
        value : -2.01351e-05;
      }
      gate_leakage (A) {
        input_low_value : -7.24637e-09;
      }
      gate_leakage (B) {
        input_low_value : -1.08788e-08;
      }
      gate_leakage (CI) {
        input_low_value : -1.34162e-08;
      }
    }
    leakage_current () {
      when : "!A & !B & CI";
      pg_current (VDD) {
        value : 4.00219e-05;
      }
      pg_current (VSS) {
        value : -4.00156e-05;
      }
      gate_leakage (A) {
        input_low_value : -7.35291e-09;
      }
      gate_leakage (B) {
        input_low_value : -1.10157e-08;
      }
      gate_leakage (CI) {
        input_high_value : 1.20762e-08;
      }
    }
    leakage_current () {
      when : "!A & B & !CI";
      pg_current (VDD) {
        value : 3.75611e-05;
      }
      pg_current (VSS) {
        value : -3.75667e-05;
      }
      gate_leakage (A) {
        input_low_value : -6.51268e-09;
      }
      gate_leakage (B) {
        input_high_value : 1.80388e-08;
      }
      gate_leakage (CI) {
        input_low_value : -5.9384e-09;
      }
    }
    leakage_current () {
      when : "!A & B & CI";
      pg_current (VDD) {
        value : 3.83223e-05;
      }
      pg_current (VSS) {
        value : -3.83508e-05;
      }
      gate_leakage (A) {
        input_low_value : -7.58678e-09;
      }
      gate_leakage (B) {
        input_high_value : 2.40174e-08;
      }
      gate_leakage (CI) {
        input_high_value : 1.20699e-08;
      }
    }
    leakage_current () {
      when : "A & !B & !CI";
      pg_current (VDD) {
        value : 3.79051e-05;
      }
      pg_current (VSS) {
        value : -3.7915e-05;
      }
      gate_leakage (A) {
        input_high_value : 2.40071e-08;
      }
      gate_leakage (B) {
        input_low_value : -8.17523e-09;
      }
      gate_leakage (CI) {
        input_low_value : -5.94072e-09;
      }
    }
    leakage_current () {
      when : "A & !B & CI";
      pg_current (VDD) {
        value : 3.77382e-05;
      }
      pg_current (VSS) {
        value : -3.77621e-05;
      }
      gate_leakage (A) {
        input_high_value : 1.80638e-08;
      }
      gate_leakage (B) {
        input_low_value : -6.22675e-09;
      }
      gate_leakage (CI) {
        input_high_value : 1.20698e-08;
      }
    }
    leakage_current () {
      when : "A & B & !CI";
      pg_current (VDD) {
        value : 4.16883e-05;
      }
      pg_current (VSS) {
        value : -4.17305e-05;
      }
      gate_leakage (A) {
        input_high_value : 2.40193e-08;
      }
      gate_leakage (B) {
        input_high_value : 2.4111e-08;
      }
      gate_leakage (CI) {
        input_low_value : -5.9511e-09;
      }
    }
    leakage_current () {
      when : "A & B & CI";
      pg_current (VDD) {
        value : 5.48497e-05;
      }
      pg_current (VSS) {
        value : -5.49161e-05;
      }
      gate_leakage (A) {
        input_high_value : 2.40551e-08;
      }
      gate_leakage (B) {
        input_high_value : 2.41265e-08;
      }
      gate_leakage (CI) {
        input_high_value : 1.82342e-08;
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.97872;
      rise_capacitance : 1.98785;
      fall_capacitance : 1.96958;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.02992;
      rise_capacitance : 2.02903;
      fall_capacitance : 2.03081;
    }
    pin (CI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.65715;
      rise_capacitance : 1.64221;
      fall_capacitance : 1.67208;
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
    cell_leakage_power : 7405.52;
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
      value : 3822.84;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 10988.2;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A";
      pg_current (VDD) {
        value : 4.96472e-06;
      }
      pg_current (VSS) {
        value : -4.95993e-06;
      }
      gate_leakage (A) {
        input_low_value : -4.79044e-09;
      }
    }
    leakage_current () {
      when : "A";
      pg_current (VDD) {
        value : 1.42643e-05;
      }
      pg_current (VSS) {
        value : -1.42704e-05;
      }
      gate_leakage (A) {
        input_high_value : 6.07317e-09;
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.687424;
      rise_capacitance : 0.687595;
      fall_capacitance : 0.687253;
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
    cell_leakage_power : 5923.23;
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
      value : 1475.83;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 3736.83;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 3826.25;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 14654;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A & !B";
      pg_current (VDD) {
        value : 1.91666e-06;
      }
      pg_current (VSS) {
        value : -1.91146e-06;
      }
      gate_leakage (A) {
        input_low_value : -7.70975e-10;
      }
      gate_leakage (B) {
        input_low_value : -4.43387e-09;
      }
    }
    leakage_current () {
      when : "!A & B";
      pg_current (VDD) {
        value : 4.85301e-06;
      }
      pg_current (VSS) {
        value : -4.8492e-06;
      }
      gate_leakage (A) {
        input_low_value : -3.82815e-09;
      }
      gate_leakage (B) {
        input_high_value : 1.52854e-11;
      }
    }
    leakage_current () {
      when : "A & !B";
      pg_current (VDD) {
        value : 4.96317e-06;
      }
      pg_current (VSS) {
        value : -4.96473e-06;
      }
      gate_leakage (A) {
        input_high_value : 5.98132e-09;
      }
      gate_leakage (B) {
        input_low_value : -4.4146e-09;
      }
    }
    leakage_current () {
      when : "A & B";
      pg_current (VDD) {
        value : 1.90191e-05;
      }
      pg_current (VSS) {
        value : -1.90312e-05;
      }
      gate_leakage (A) {
        input_high_value : 6.0426e-09;
      }
      gate_leakage (B) {
        input_high_value : 6.0426e-09;
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.545825;
      rise_capacitance : 0.547339;
      fall_capacitance : 0.544312;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.573304;
      rise_capacitance : 0.573074;
      fall_capacitance : 0.573533;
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
    cell_leakage_power : 4845.8;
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
      value : 2549.14;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 7317.81;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 7045.25;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 2471.02;
      related_pg_pin : VDD;
    }
    leakage_current () {
      when : "!A & !B";
      pg_current (VDD) {
        value : 3.31057e-06;
      }
      pg_current (VSS) {
        value : -3.30662e-06;
      }
      gate_leakage (A) {
        input_low_value : -1.97266e-09;
      }
      gate_leakage (B) {
        input_low_value : -1.97266e-09;
      }
    }
    leakage_current () {
      when : "!A & B";
      pg_current (VDD) {
        value : 9.5016e-06;
      }
      pg_current (VSS) {
        value : -9.5029e-06;
      }
      gate_leakage (A) {
        input_low_value : -7.51743e-10;
      }
      gate_leakage (B) {
        input_high_value : 2.05496e-09;
      }
    }
    leakage_current () {
      when : "A & !B";
      pg_current (VDD) {
        value : 9.14763e-06;
      }
      pg_current (VSS) {
        value : -9.14966e-06;
      }
      gate_leakage (A) {
        input_high_value : 2.04899e-09;
      }
      gate_leakage (B) {
        input_low_value : -1.37672e-11;
      }
    }
    leakage_current () {
      when : "A & B";
      pg_current (VDD) {
        value : 3.20505e-06;
      }
      pg_current (VSS) {
        value : -3.20911e-06;
      }
      gate_leakage (A) {
        input_high_value : 2.00369e-09;
      }
      gate_leakage (B) {
        input_high_value : 2.06463e-09;
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.370736;
      rise_capacitance : 0.370701;
      fall_capacitance : 0.370772;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.3938;
      rise_capacitance : 0.39383;
      fall_capacitance : 0.39377;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A & !B";
    }
  }
}
