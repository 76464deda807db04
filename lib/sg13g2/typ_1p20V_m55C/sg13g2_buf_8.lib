/* grazespan_sg13g2_buf_8_typ_1p20V_m55C: written by `graze liberty sg13g2 typ_1p20V_m55C sg13g2_buf_8`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_buf_8_typ_1p20V_m55C") {
  /* model extrapolation: typ_1p20V_m55C lies at -55 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.2;
  operating_conditions ("typ_1p20V_m55C") {
    process : 1;
    temperature : -55;
    voltage : 1.2;
  }
  default_operating_conditions : "typ_1p20V_m55C";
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
      capacitance : 0.00974258;
      rise_capacitance : 0.00974142;
      fall_capacitance : 0.00974375;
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
          "0.0378568, 0.0385994, 0.0407558, 0.0463777, 0.060664, 0.101836, 0.232719, 0.656998", \
          "0.0407106, 0.0414529, 0.0436029, 0.0492301, 0.0635081, 0.104694, 0.235572, 0.659876", \
          "0.0473463, 0.0480887, 0.0502375, 0.0558383, 0.0700781, 0.111284, 0.242193, 0.666494", \
          "0.0627378, 0.0634735, 0.0656021, 0.0711482, 0.0852946, 0.126531, 0.257539, 0.681895", \
          "0.0941359, 0.0949741, 0.0973664, 0.10334, 0.117669, 0.158746, 0.289821, 0.714238", \
          "0.142638, 0.143777, 0.147011, 0.154783, 0.171198, 0.21254, 0.343115, 0.767338", \
          "0.212891, 0.214387, 0.218753, 0.229554, 0.251065, 0.294805, 0.424514, 0.847928", \
          "0.31225, 0.314009, 0.31941, 0.333719, 0.363543, 0.416638, 0.545454, 0.967358" \
          );
        }
        rise_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0105376, 0.0110111, 0.0125277, 0.0174075, 0.0340095, 0.0911035, 0.279107, 0.890475", \
          "0.010544, 0.0110197, 0.0125333, 0.0174167, 0.0340163, 0.0911004, 0.279082, 0.890448", \
          "0.0105399, 0.0110122, 0.0125405, 0.0174231, 0.0340283, 0.0911069, 0.279097, 0.89049", \
          "0.0105741, 0.0110621, 0.0125855, 0.0175047, 0.0340595, 0.0911, 0.279097, 0.89043", \
          "0.0138322, 0.0142281, 0.0154849, 0.0197034, 0.0349414, 0.0911623, 0.279115, 0.890461", \
          "0.0220877, 0.0224942, 0.023795, 0.0276288, 0.0405028, 0.0929064, 0.279329, 0.890452", \
          "0.0363896, 0.0368777, 0.0384642, 0.0428746, 0.0542912, 0.0990238, 0.281052, 0.890776", \
          "0.059456, 0.059971, 0.061808, 0.067439, 0.080592, 0.117021, 0.285488, 0.892687" \
          );
        }
        cell_fall ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0450677, 0.0458635, 0.0481654, 0.0540561, 0.0678691, 0.103501, 0.212416, 0.564093", \
          "0.0476983, 0.048492, 0.0507898, 0.0566753, 0.0704915, 0.10613, 0.215046, 0.566726", \
          "0.0538881, 0.054681, 0.0569702, 0.062828, 0.0766183, 0.112269, 0.2212, 0.572892", \
          "0.068292, 0.0690789, 0.0713479, 0.0771513, 0.0908899, 0.126596, 0.235604, 0.587321", \
          "0.0983331, 0.0991877, 0.101622, 0.107725, 0.121727, 0.157533, 0.266632, 0.618416", \
          "0.143609, 0.144713, 0.147854, 0.155406, 0.171408, 0.208527, 0.317593, 0.669088", \
          "0.204907, 0.206354, 0.210552, 0.220822, 0.241089, 0.281391, 0.390538, 0.741576", \
          "0.28241, 0.284113, 0.289349, 0.303085, 0.330816, 0.37967, 0.490058, 0.839728" \
          );
        }
        fall_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0118903, 0.0123496, 0.0137838, 0.0180897, 0.0312712, 0.0745882, 0.219411, 0.692363", \
          "0.0118937, 0.0123549, 0.0137863, 0.0180924, 0.0312717, 0.0745897, 0.219414, 0.692346", \
          "0.0118879, 0.0123602, 0.0137938, 0.0181069, 0.0312858, 0.0745938, 0.219401, 0.692297", \
          "0.0119061, 0.0123744, 0.0138308, 0.0181636, 0.0313375, 0.0746064, 0.219422, 0.692327", \
          "0.0144581, 0.0148611, 0.0161247, 0.019985, 0.0322669, 0.0747815, 0.219432, 0.692379", \
          "0.0223462, 0.022748, 0.0239707, 0.0274978, 0.0384254, 0.0780813, 0.220036, 0.692384", \
          "0.0363245, 0.0368014, 0.0382427, 0.0420524, 0.0517144, 0.0861124, 0.223325, 0.693298", \
          "0.058916, 0.059396, 0.061045, 0.066008, 0.076649, 0.105457, 0.230245, 0.69656" \
          );
        }
      }
    }
  }
}
