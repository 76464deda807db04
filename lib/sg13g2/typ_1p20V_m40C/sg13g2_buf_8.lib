/* grazespan_sg13g2_buf_8_typ_1p20V_m40C: written by `graze liberty sg13g2 typ_1p20V_m40C sg13g2_buf_8`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_buf_8_typ_1p20V_m40C") {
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
  nom_voltage : 1.2;
  operating_conditions ("typ_1p20V_m40C") {
    process : 1;
    temperature : -40;
    voltage : 1.2;
  }
  default_operating_conditions : "typ_1p20V_m40C";
  voltage_map ("VDD", 1.2);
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
      capacitance : 0.00972904;
      rise_capacitance : 0.009728;
      fall_capacitance : 0.00973008;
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
          "0.0377801, 0.0385315, 0.0407091, 0.0464026, 0.0609064, 0.10278, 0.235929, 0.667561", \
          "0.0405913, 0.0413427, 0.0435165, 0.0492116, 0.0637102, 0.1056, 0.238752, 0.67038", \
          "0.0471396, 0.0478897, 0.0500609, 0.0557294, 0.0701871, 0.112102, 0.245271, 0.676912", \
          "0.0623264, 0.0630705, 0.0652172, 0.0708303, 0.0851919, 0.127134, 0.260416, 0.692099", \
          "0.0929643, 0.0938183, 0.0962451, 0.102309, 0.116881, 0.158643, 0.291996, 0.723726", \
          "0.139735, 0.140881, 0.144151, 0.152028, 0.168689, 0.210714, 0.343565, 0.775142", \
          "0.206941, 0.208431, 0.212773, 0.223619, 0.24535, 0.289739, 0.421708, 0.852501", \
          "0.30174, 0.303464, 0.308777, 0.322946, 0.352855, 0.406466, 0.537512, 0.966857" \
          );
        }
        rise_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0106208, 0.0110988, 0.0126419, 0.0176137, 0.0345454, 0.0927145, 0.284209, 0.906948", \
          "0.0106236, 0.0111008, 0.0126328, 0.0176089, 0.0345413, 0.0927162, 0.284204, 0.906932", \
          "0.010618, 0.0110931, 0.0126416, 0.0176306, 0.0345578, 0.0927202, 0.284201, 0.906947", \
          "0.0106642, 0.0111529, 0.0127033, 0.0177065, 0.0345985, 0.0927254, 0.284192, 0.906919", \
          "0.0140417, 0.0144452, 0.0157389, 0.0200278, 0.0355333, 0.0927924, 0.284209, 0.906955", \
          "0.0222416, 0.0226713, 0.0240413, 0.0279785, 0.0410968, 0.0945518, 0.284423, 0.906923", \
          "0.0362996, 0.0368017, 0.0384559, 0.0430801, 0.0548367, 0.100544, 0.286095, 0.90727", \
          "0.058901, 0.059417, 0.061275, 0.067042, 0.080713, 0.118161, 0.290359, 0.909013" \
          );
        }
        cell_fall ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0452869, 0.0460865, 0.0484007, 0.0543219, 0.0681898, 0.103861, 0.212758, 0.564345", \
          "0.0478829, 0.0486805, 0.0509896, 0.0569056, 0.0707775, 0.106455, 0.215351, 0.566946", \
          "0.0540079, 0.0548038, 0.0571057, 0.0629932, 0.0768381, 0.112528, 0.221441, 0.573035", \
          "0.0682823, 0.0690725, 0.0713557, 0.0771888, 0.0909835, 0.126727, 0.235716, 0.587337", \
          "0.0979799, 0.0988415, 0.101291, 0.107435, 0.121502, 0.157354, 0.266423, 0.618099", \
          "0.14238, 0.143487, 0.146636, 0.154253, 0.170349, 0.207562, 0.316605, 0.668", \
          "0.202191, 0.203595, 0.20772, 0.217964, 0.238345, 0.278832, 0.387947, 0.738909", \
          "0.277905, 0.279563, 0.284653, 0.298121, 0.325775, 0.374831, 0.485338, 0.834957" \
          );
        }
        fall_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0120008, 0.0124627, 0.0138986, 0.0181955, 0.0313583, 0.0746251, 0.219441, 0.692574", \
          "0.012003, 0.0124676, 0.0139031, 0.018204, 0.031355, 0.0746107, 0.219436, 0.692572", \
          "0.0119987, 0.0124709, 0.0139014, 0.018216, 0.0313688, 0.0746234, 0.219457, 0.692545", \
          "0.012024, 0.0124927, 0.0139465, 0.0182812, 0.031423, 0.0746432, 0.219456, 0.692607", \
          "0.0146565, 0.0150599, 0.0163259, 0.0201708, 0.0324041, 0.0748308, 0.219485, 0.692579", \
          "0.0226138, 0.0230219, 0.0242769, 0.0278128, 0.0387088, 0.0782062, 0.220124, 0.692661", \
          "0.0364974, 0.0369722, 0.0384528, 0.0423298, 0.0520542, 0.0863921, 0.223421, 0.693499", \
          "0.05891, 0.059415, 0.061009, 0.065889, 0.076755, 0.105729, 0.230305, 0.696783" \
          );
        }
      }
    }
  }
}
