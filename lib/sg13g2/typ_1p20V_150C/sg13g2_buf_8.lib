/* grazespan_sg13g2_buf_8_typ_1p20V_150C: written by `graze liberty sg13g2 typ_1p20V_150C sg13g2_buf_8`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_buf_8_typ_1p20V_150C") {
  /* model extrapolation: typ_1p20V_150C lies at 150 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_temperature : 150;
  nom_voltage : 1.2;
  operating_conditions ("typ_1p20V_150C") {
    process : 1;
    temperature : 150;
    voltage : 1.2;
  }
  default_operating_conditions : "typ_1p20V_150C";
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
      capacitance : 0.00968467;
      rise_capacitance : 0.00968392;
      fall_capacitance : 0.00968542;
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
          "0.0404862, 0.0413243, 0.0437905, 0.0503162, 0.0666751, 0.112752, 0.258514, 0.730826", \
          "0.0427463, 0.0435835, 0.0460472, 0.0525715, 0.0689283, 0.115011, 0.260775, 0.733086", \
          "0.0481646, 0.0490014, 0.0514622, 0.0579615, 0.0742708, 0.120374, 0.266163, 0.738481", \
          "0.0610083, 0.0618358, 0.0642604, 0.0706708, 0.0868551, 0.132949, 0.27883, 0.751196", \
          "0.0848265, 0.0857586, 0.0884648, 0.0954977, 0.112219, 0.158092, 0.303922, 0.77632", \
          "0.118367, 0.11944, 0.12263, 0.131064, 0.150159, 0.196839, 0.34214, 0.814277", \
          "0.165637, 0.166828, 0.17051, 0.180612, 0.203928, 0.254174, 0.399192, 0.870659", \
          "0.232451, 0.233755, 0.237885, 0.249742, 0.278716, 0.33891, 0.487748, 0.9601" \
          );
        }
        rise_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0127037, 0.0132858, 0.0151038, 0.0207327, 0.039368, 0.103893, 0.318041, 1.01483", \
          "0.0127097, 0.0132889, 0.0151094, 0.0207451, 0.0393665, 0.103903, 0.31803, 1.01477", \
          "0.0127197, 0.0132938, 0.0151039, 0.0207521, 0.039383, 0.103896, 0.318045, 1.0148", \
          "0.0128339, 0.0134134, 0.0152653, 0.020919, 0.0394825, 0.103918, 0.31804, 1.01481", \
          "0.0172213, 0.0177403, 0.0194269, 0.024519, 0.0413491, 0.104137, 0.318041, 1.01481", \
          "0.0252519, 0.0257901, 0.0275469, 0.0328226, 0.0482625, 0.106783, 0.318409, 1.01484", \
          "0.0387172, 0.0392045, 0.0409725, 0.0466339, 0.0623776, 0.114526, 0.320629, 1.01525", \
          "0.061458, 0.061981, 0.063673, 0.069524, 0.087251, 0.135923, 0.330074, 1.01845" \
          );
        }
        cell_fall ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0460709, 0.0469255, 0.049451, 0.0561396, 0.0721731, 0.113673, 0.240669, 0.65098", \
          "0.0482041, 0.0490559, 0.0515756, 0.0582568, 0.0742907, 0.115796, 0.242801, 0.653105", \
          "0.0533582, 0.054207, 0.0567194, 0.0633695, 0.07937, 0.120893, 0.247916, 0.658231", \
          "0.0655759, 0.0664182, 0.0689018, 0.0754785, 0.0914022, 0.132958, 0.260053, 0.670402", \
          "0.0890114, 0.0898968, 0.0925388, 0.0995034, 0.115924, 0.157524, 0.284582, 0.694949", \
          "0.120729, 0.121749, 0.124772, 0.13281, 0.151226, 0.194388, 0.321403, 0.731336", \
          "0.162386, 0.163532, 0.166979, 0.176441, 0.198329, 0.245231, 0.372696, 0.782225", \
          "0.214732, 0.215996, 0.219904, 0.230997, 0.257864, 0.313758, 0.446908, 0.85822" \
          );
        }
        fall_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0137002, 0.0142468, 0.01596, 0.0210477, 0.0364829, 0.0879767, 0.261511, 0.828811", \
          "0.0136988, 0.0142477, 0.0159646, 0.0210473, 0.0364867, 0.0879771, 0.261536, 0.828863", \
          "0.013702, 0.0142544, 0.0159771, 0.0210661, 0.0365008, 0.0879807, 0.261541, 0.828791", \
          "0.0137496, 0.0143179, 0.0160654, 0.0211887, 0.0365935, 0.0880008, 0.261545, 0.82885", \
          "0.017606, 0.0181223, 0.0197257, 0.0244228, 0.0385835, 0.0884381, 0.26153, 0.828848", \
          "0.0255893, 0.0261275, 0.0276768, 0.0324296, 0.0457473, 0.0924194, 0.262368, 0.828834", \
          "0.0388939, 0.039421, 0.0410281, 0.045969, 0.0593028, 0.101405, 0.265765, 0.829678", \
          "0.061192, 0.061637, 0.063379, 0.068773, 0.083628, 0.12375, 0.278051, 0.834484" \
          );
        }
      }
    }
  }
}
