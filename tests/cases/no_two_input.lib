/* no_two_input: a test case written for tests/test_mapping.py with made-up numbers, not a characterised library. It holds an inverter and a buffer but no two-input gate. */
library ("no_two_input") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.05");
  }
  cell ("test_inv") {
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
        cell_rise ("delay_2x2") {
          values ("0.02, 0.2", \
                  "0.06, 0.24");
        }
        rise_transition ("delay_2x2") {
          values ("0.03, 0.3", \
                  "0.09, 0.36");
        }
        cell_fall ("delay_2x2") {
          values ("0.015, 0.15", \
                  "0.045, 0.18");
        }
        fall_transition ("delay_2x2") {
          values ("0.02, 0.2", \
                  "0.06, 0.24");
        }
      }
    }
  }
  cell ("test_buf") {
    area : 1.5;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise ("delay_2x2") {
          values ("0.03, 0.3", \
                  "0.09, 0.36");
        }
        rise_transition ("delay_2x2") {
          values ("0.045, 0.45", \
                  "0.135, 0.54");
        }
        cell_fall ("delay_2x2") {
          values ("0.0225, 0.225", \
                  "0.0675, 0.27");
        }
        fall_transition ("delay_2x2") {
          values ("0.03, 0.3", \
                  "0.09, 0.36");
        }
      }
    }
  }
}
