/* nokit: a small library whose line 7 lacks the colon of its attribute */
library (nokit_library) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage 1.8;
  nom_temperature : 25;
}
