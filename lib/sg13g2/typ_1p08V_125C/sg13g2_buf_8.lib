/* grazespan_sg13g2_buf_8_typ_1p08V_125C: written by `graze liberty sg13g2 typ_1p08V_125C sg13g2_buf_8`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_buf_8_typ_1p08V_125C") {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions ("typ_1p08V_125C") {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : "typ_1p08V_125C";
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
      capacitance : 0.00956292;
      rise_capacitance : 0.00956222;
      fall_capacitance : 0.00956361;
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
          "0.0479939, 0.0490016, 0.0519362, 0.059615, 0.0788482, 0.133321, 0.305901, 0.865193", \
          "0.0504909, 0.0514977, 0.0544321, 0.0621137, 0.0813447, 0.135831, 0.308407, 0.8677", \
          "0.0563881, 0.0573945, 0.0603262, 0.0679802, 0.0871702, 0.141685, 0.31428, 0.873587", \
          "0.0702664, 0.0712692, 0.0741778, 0.0817635, 0.100846, 0.155381, 0.328087, 0.887435", \
          "0.0995056, 0.100586, 0.1037, 0.111621, 0.130723, 0.185132, 0.357909, 0.917337", \
          "0.143085, 0.144435, 0.148336, 0.158209, 0.179877, 0.234732, 0.406943, 0.966215", \
          "0.204573, 0.206159, 0.210956, 0.223506, 0.250566, 0.308347, 0.479974, 1.0383", \
          "0.291709, 0.293513, 0.299049, 0.314456, 0.349658, 0.417935, 0.590512, 1.1481" \
          );
        }
        rise_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0146626, 0.0153365, 0.0174282, 0.0239946, 0.0459138, 0.121468, 0.371364, 1.18429", \
          "0.0146642, 0.0153354, 0.0174293, 0.0239957, 0.0459223, 0.121467, 0.371362, 1.18432", \
          "0.0146755, 0.0153402, 0.0174354, 0.0240146, 0.0459294, 0.12146, 0.371377, 1.18435", \
          "0.0146993, 0.0153768, 0.0174904, 0.0240896, 0.0459804, 0.121476, 0.371379, 1.18434", \
          "0.018049, 0.0186427, 0.0204974, 0.0262587, 0.0467774, 0.121547, 0.371363, 1.18432", \
          "0.0272225, 0.0278549, 0.0298351, 0.0355394, 0.0534581, 0.123467, 0.371473, 1.18437", \
          "0.0424726, 0.0431249, 0.0452814, 0.0517365, 0.0686855, 0.130601, 0.373379, 1.18445", \
          "0.067611, 0.068256, 0.07045, 0.077779, 0.097265, 0.151153, 0.379867, 1.18671" \
          );
        }
        cell_fall ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0554656, 0.0564995, 0.0595224, 0.06737, 0.0859722, 0.134214, 0.282153, 0.760144", \
          "0.0578036, 0.0588356, 0.061855, 0.0696971, 0.0883054, 0.136553, 0.284495, 0.762481", \
          "0.0633775, 0.064408, 0.0674182, 0.075235, 0.0938126, 0.142078, 0.290029, 0.768024", \
          "0.0765095, 0.0775346, 0.0805257, 0.0882818, 0.106796, 0.155096, 0.303123, 0.781132", \
          "0.104892, 0.105951, 0.109044, 0.116913, 0.135445, 0.18381, 0.33192, 0.810008", \
          "0.146501, 0.147763, 0.151455, 0.1609, 0.181775, 0.231546, 0.379357, 0.857177", \
          "0.200751, 0.202249, 0.206685, 0.218367, 0.243643, 0.296859, 0.445007, 0.922032", \
          "0.268392, 0.270074, 0.275264, 0.28953, 0.321748, 0.384398, 0.535301, 1.01208" \
          );
        }
        fall_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0160114, 0.016661, 0.0186414, 0.0244992, 0.0424965, 0.102425, 0.303717, 0.960999", \
          "0.0160144, 0.0166584, 0.0186421, 0.0245045, 0.042501, 0.102434, 0.30372, 0.960986", \
          "0.0160198, 0.0166675, 0.0186464, 0.0245087, 0.0425129, 0.102434, 0.303706, 0.960975", \
          "0.0160385, 0.016684, 0.0186861, 0.0245827, 0.042574, 0.102447, 0.303712, 0.961024", \
          "0.0185832, 0.0191432, 0.0209126, 0.0262499, 0.0433392, 0.102598, 0.303724, 0.961003", \
          "0.0275858, 0.0281648, 0.0300195, 0.0352503, 0.0505941, 0.105892, 0.304042, 0.960944", \
          "0.0427318, 0.0433132, 0.0452668, 0.050868, 0.0653232, 0.114757, 0.307468, 0.961616", \
          "0.067499, 0.068, 0.07019, 0.076576, 0.092484, 0.1364, 0.316298, 0.965174" \
          );
        }
      }
    }
  }
}
