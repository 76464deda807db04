/* a kit Liberty whose header has an unreadable line 9 */
library (nokit_header) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.6;
  input_threshold_pct_rise : ;
  input_threshold_pct_fall : 50;
  cell ("nokit_inv_1") {
    area : 1;
  }
}
