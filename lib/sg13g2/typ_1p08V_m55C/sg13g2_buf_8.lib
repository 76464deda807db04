/* grazespan_sg13g2_buf_8_typ_1p08V_m55C: written by `graze liberty sg13g2 typ_1p08V_m55C sg13g2_buf_8`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_buf_8_typ_1p08V_m55C") {
  /* model extrapolation: typ_1p08V_m55C lies at -55 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_temperature : -55;
  nom_voltage : 1.08;
  operating_conditions ("typ_1p08V_m55C") {
    process : 1;
    temperature : -55;
    voltage : 1.08;
  }
  default_operating_conditions : "typ_1p08V_m55C";
  voltage_map ("VDD", 1.08);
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
      capacitance : 0.00960315;
      rise_capacitance : 0.00960231;
      fall_capacitance : 0.00960398;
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
          "0.0487867, 0.0497254, 0.0524376, 0.0594753, 0.0773234, 0.128792, 0.29249, 0.82323", \
          "0.0518363, 0.0527741, 0.0554837, 0.0625221, 0.0803754, 0.131867, 0.295554, 0.826289", \
          "0.0589071, 0.0598432, 0.062549, 0.0695685, 0.087391, 0.138917, 0.302607, 0.833355", \
          "0.0752471, 0.0761803, 0.0788708, 0.0858401, 0.103563, 0.155107, 0.318908, 0.849669", \
          "0.112126, 0.113062, 0.115747, 0.122687, 0.140327, 0.191854, 0.355803, 0.886662", \
          "0.176919, 0.178183, 0.181751, 0.190365, 0.20948, 0.260903, 0.424432, 0.955281", \
          "0.277113, 0.278954, 0.2841, 0.296277, 0.320406, 0.373368, 0.536026, 1.06583", \
          "0.424257, 0.426741, 0.434044, 0.451898, 0.486507, 0.548334, 0.709188, 1.23732" \
          );
        }
        rise_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0133359, 0.0139139, 0.0157738, 0.0218484, 0.0424555, 0.11297, 0.345079, 1.09987", \
          "0.0133463, 0.0139088, 0.0157769, 0.0218439, 0.0424558, 0.112978, 0.34508, 1.09987", \
          "0.0133452, 0.013923, 0.0157847, 0.0218533, 0.0424593, 0.112979, 0.34507, 1.09988", \
          "0.0133618, 0.0139384, 0.0158131, 0.0218981, 0.04249, 0.112979, 0.345089, 1.09986", \
          "0.0145138, 0.0150214, 0.0167159, 0.0224608, 0.0426614, 0.113003, 0.345088, 1.09987", \
          "0.023158, 0.0235873, 0.0250274, 0.0297726, 0.0469623, 0.113889, 0.345101, 1.09987", \
          "0.0398791, 0.0403831, 0.0419348, 0.04648, 0.0604735, 0.119537, 0.346472, 1.09987", \
          "0.069598, 0.070227, 0.072226, 0.077886, 0.091634, 0.137921, 0.351476, 1.10164" \
          );
        }
        cell_fall ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0574441, 0.0584514, 0.0613567, 0.0687703, 0.0862132, 0.131871, 0.272458, 0.7266", \
          "0.060268, 0.0612751, 0.0641775, 0.0715899, 0.0890433, 0.134713, 0.275296, 0.729439", \
          "0.066869, 0.0678722, 0.0707674, 0.0781537, 0.095583, 0.141276, 0.281863, 0.736013", \
          "0.0821748, 0.0831737, 0.0860508, 0.0933776, 0.110748, 0.156491, 0.297127, 0.7513", \
          "0.11682, 0.117804, 0.120654, 0.127944, 0.145327, 0.191192, 0.331966, 0.786219", \
          "0.17764, 0.178893, 0.182452, 0.191107, 0.210112, 0.256881, 0.397367, 0.851525", \
          "0.267729, 0.269477, 0.274452, 0.286131, 0.309388, 0.358792, 0.499615, 0.952744", \
          "0.390921, 0.393457, 0.400579, 0.417559, 0.449844, 0.507654, 0.648594, 1.10075" \
          );
        }
        fall_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0150696, 0.0156484, 0.0174721, 0.0230078, 0.0401146, 0.0963055, 0.28332, 0.893253", \
          "0.0150691, 0.0156507, 0.0174719, 0.0230112, 0.040114, 0.096303, 0.283323, 0.893244", \
          "0.0150742, 0.0156549, 0.0174765, 0.0230186, 0.040117, 0.0963101, 0.283321, 0.893249", \
          "0.0150803, 0.0156667, 0.0175001, 0.0230662, 0.0401585, 0.0963118, 0.283335, 0.893238", \
          "0.0157139, 0.0162552, 0.018002, 0.0234644, 0.0403613, 0.0963531, 0.283338, 0.893273", \
          "0.0236789, 0.0241564, 0.0256411, 0.03028, 0.0452667, 0.0982003, 0.283402, 0.893222", \
          "0.0395996, 0.0400457, 0.0415485, 0.04579, 0.0585229, 0.10604, 0.286325, 0.893487", \
          "0.067926, 0.068534, 0.070459, 0.075372, 0.08723, 0.126071, 0.293884, 0.897071" \
          );
        }
      }
    }
  }
}
