/* A Liberty header for fathom_leak's tests with every unit except leakage_power_unit. */
library (fathom_leak_test_no_leakage_unit) {
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  nom_voltage : 0.7;
  cell (TEST_CELL) {
    /* found after the first cell group, so not part of the header */
    leakage_power_unit : "1pW";
  }
}
