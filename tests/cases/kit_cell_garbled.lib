/* a kit Liberty whose header reads and whose cell has an unreadable line 20 */
library (nokit_cell) {
  delay_model : table_lookup;
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.6;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  cell ("nokit_inv_1") {
    area : 1;
    pin ("A") {
      direction : input;
      capacitance 0.002;
    }
  }
}
