/* A minimal Liberty header for fathom_leak's tests: every unit that read_liberty_header needs,
   in units other than the kit's (nW, pf) so the conversions are exercised. */
library (fathom_leak_test_header) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 0.75;
  /* leakage_power_unit : "1W"; a commented-out attribute is not read */
  cell (TEST_CELL) {
    leakage_power_unit : "1mW";
  }
}
