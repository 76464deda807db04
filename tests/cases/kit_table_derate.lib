/* kit_table_derate: a test case written for tests/test_inversion.py with made-up numbers. Its slews are the 10% to 90% time over a derate of 0.5, its units are 1 ps and 1 fF, and its template names the load first. The cell has a cell_rise table and no cell_fall table. */
library ("kit_table_derate") {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 0.5;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  lu_table_template ("load_first_2x3") {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell ("derate_inv") {
    area : 1.0;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise ("load_first_2x3") {
          index_1 ("2, 10");
          index_2 ("50, 150, 400");
          values ("20, 31, 55", \
                  "44, 57, 83");
        }
      }
    }
  }
}
