/* grazespan_sg13g2_buf_8_fast_1p32V_m40C: written by `graze liberty sg13g2 fast_1p32V_m40C sg13g2_buf_8`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_buf_8_fast_1p32V_m40C") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions ("fast_1p32V_m40C") {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : "fast_1p32V_m40C";
  voltage_map ("VDD", 1.32);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_buf_8_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
    index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
  }
  cell ("sg13g2_buf_8") {
    area : 23.5872;
    cell_footprint : "buf";
    pin ("A") {
      direction : input;
      capacitance : 0.0103037;
      rise_capacitance : 0.0103027;
      fall_capacitance : 0.0103048;
    }
    pin ("X") {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.026563, 0.0270997, 0.0286635, 0.0327554, 0.0429089, 0.0712273, 0.160517, 0.449685", \
          "0.0290566, 0.0295908, 0.0311511, 0.0352361, 0.0453802, 0.0737103, 0.163003, 0.452176", \
          "0.0349327, 0.0354655, 0.037023, 0.0410802, 0.0511745, 0.0795185, 0.16884, 0.458061", \
          "0.0478702, 0.0484227, 0.0500118, 0.0540703, 0.0640886, 0.0924083, 0.181805, 0.471069", \
          "0.0679026, 0.0685571, 0.0704734, 0.0753583, 0.086298, 0.114729, 0.203947, 0.493198", \
          "0.0962895, 0.0970461, 0.0993249, 0.105331, 0.118417, 0.147671, 0.236677, 0.525572", \
          "0.136702, 0.137537, 0.140132, 0.147367, 0.163902, 0.196821, 0.285466, 0.573986", \
          "0.194499, 0.195393, 0.198257, 0.206657, 0.227395, 0.269072, 0.361264, 0.65054" \
          );
        }
        rise_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.00785886, 0.00821705, 0.00933496, 0.0128152, 0.024211, 0.0634926, 0.193806, 0.617938", \
          "0.0078545, 0.00821914, 0.00935082, 0.012819, 0.0242119, 0.0634935, 0.193809, 0.617921", \
          "0.00785454, 0.00821658, 0.00934005, 0.0128408, 0.0242282, 0.0634765, 0.193775, 0.617867", \
          "0.0088732, 0.009185, 0.01021, 0.0134301, 0.024449, 0.0635208, 0.193815, 0.617926", \
          "0.0127095, 0.0130682, 0.0141393, 0.0172532, 0.0270158, 0.0641913, 0.193822, 0.617833", \
          "0.0190325, 0.0193883, 0.0205436, 0.0239484, 0.0330263, 0.0666839, 0.194501, 0.617866", \
          "0.0295457, 0.0298644, 0.0309965, 0.0347572, 0.0446655, 0.0739319, 0.196455, 0.618681", \
          "0.047298, 0.047571, 0.048612, 0.052525, 0.064382, 0.092871, 0.204706, 0.621937" \
          );
        }
        cell_fall ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0306709, 0.0312174, 0.0328154, 0.0369475, 0.0466571, 0.0713707, 0.146402, 0.388538", \
          "0.0330058, 0.0335496, 0.0351435, 0.0392643, 0.0489668, 0.0736854, 0.148721, 0.390854", \
          "0.0385692, 0.0391135, 0.0406986, 0.0447953, 0.0544648, 0.079204, 0.154253, 0.396402", \
          "0.0511935, 0.0517264, 0.0532875, 0.0573395, 0.0669664, 0.0917423, 0.166872, 0.409047", \
          "0.0709341, 0.0715567, 0.0733877, 0.0781188, 0.0886648, 0.114014, 0.189024, 0.431152", \
          "0.0972471, 0.0979632, 0.100111, 0.105757, 0.118187, 0.144879, 0.220169, 0.461938", \
          "0.131485, 0.132285, 0.134714, 0.141454, 0.156817, 0.187216, 0.262938, 0.504658", \
          "0.173965, 0.17483, 0.177547, 0.185417, 0.204519, 0.24267, 0.323324, 0.566296" \
          );
        }
        fall_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0084215, 0.0087578, 0.00979688, 0.0128397, 0.0220692, 0.0526143, 0.155524, 0.492315", \
          "0.00842315, 0.00875558, 0.00979923, 0.0128333, 0.0220705, 0.0526261, 0.155551, 0.492337", \
          "0.00842356, 0.00876038, 0.00980347, 0.012862, 0.0221002, 0.0526246, 0.155573, 0.492346", \
          "0.0090069, 0.0093243, 0.0103039, 0.0132281, 0.0222934, 0.0526907, 0.155581, 0.492262", \
          "0.0129725, 0.0132731, 0.0142511, 0.0170198, 0.0252016, 0.0538585, 0.155632, 0.492344", \
          "0.0194867, 0.0197881, 0.0207695, 0.0236385, 0.0313649, 0.0575044, 0.156986, 0.492409", \
          "0.0300042, 0.0302911, 0.0312675, 0.0343387, 0.0425645, 0.0658195, 0.159843, 0.493816", \
          "0.047416, 0.047679, 0.048586, 0.051994, 0.06146, 0.084427, 0.170149, 0.498091" \
          );
        }
      }
    }
  }
}
