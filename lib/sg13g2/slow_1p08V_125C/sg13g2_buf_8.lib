/* grazespan_sg13g2_buf_8_slow_1p08V_125C: written by `graze liberty sg13g2 slow_1p08V_125C sg13g2_buf_8`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_buf_8_slow_1p08V_125C") {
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
  operating_conditions ("slow_1p08V_125C") {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : "slow_1p08V_125C";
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
      capacitance : 0.00911407;
      rise_capacitance : 0.00911382;
      fall_capacitance : 0.00911431;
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
          "0.0600494, 0.0612734, 0.0648195, 0.0741018, 0.0978941, 0.167051, 0.387256, 1.10131", \
          "0.0627119, 0.0639348, 0.0674758, 0.076767, 0.100564, 0.169743, 0.389936, 1.10398", \
          "0.0689368, 0.0701569, 0.0736989, 0.0829669, 0.106729, 0.175931, 0.396144, 1.11018", \
          "0.0834584, 0.0846771, 0.0882073, 0.0974219, 0.121074, 0.190302, 0.410612, 1.12469", \
          "0.116667, 0.117872, 0.121368, 0.130499, 0.154016, 0.223233, 0.44372, 1.15789", \
          "0.17321, 0.174795, 0.179331, 0.190422, 0.215532, 0.284524, 0.504685, 1.21887", \
          "0.254538, 0.256664, 0.262793, 0.277844, 0.308595, 0.379086, 0.598284, 1.31151", \
          "0.367592, 0.370195, 0.377999, 0.398269, 0.440087, 0.519223, 0.736749, 1.44836" \
          );
        }
        rise_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0174256, 0.0182114, 0.0207358, 0.0288726, 0.0566938, 0.152248, 0.466679, 1.48903", \
          "0.0174301, 0.0182111, 0.0207407, 0.0288816, 0.0566927, 0.152253, 0.466679, 1.48903", \
          "0.0174306, 0.0182161, 0.0207426, 0.0288945, 0.0567002, 0.152254, 0.466675, 1.489", \
          "0.0174375, 0.0182421, 0.0207701, 0.0289394, 0.0567217, 0.152252, 0.466683, 1.48904", \
          "0.0186047, 0.0193407, 0.0216824, 0.0295165, 0.0569214, 0.152274, 0.466681, 1.48903", \
          "0.0284174, 0.0291113, 0.0312236, 0.0378106, 0.0614571, 0.15306, 0.466699, 1.48908", \
          "0.0457799, 0.0466038, 0.04913, 0.0559722, 0.0759464, 0.15861, 0.467883, 1.48907", \
          "0.074409, 0.075289, 0.078273, 0.086976, 0.107473, 0.175746, 0.472544, 1.49049" \
          );
        }
        cell_fall ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0694217, 0.0707055, 0.0744414, 0.0840967, 0.10711, 0.167808, 0.355485, 0.962403", \
          "0.071972, 0.073255, 0.0769883, 0.0866423, 0.109674, 0.170378, 0.358054, 0.964974", \
          "0.0780126, 0.079293, 0.0830164, 0.0926485, 0.115653, 0.176376, 0.364058, 0.970976", \
          "0.0921566, 0.0934335, 0.0971405, 0.106715, 0.129664, 0.190412, 0.378151, 0.985086", \
          "0.124641, 0.125899, 0.129554, 0.139032, 0.161926, 0.222815, 0.410688, 1.01771", \
          "0.182093, 0.183616, 0.187997, 0.198888, 0.223424, 0.28496, 0.47261, 1.07958", \
          "0.262153, 0.264098, 0.269782, 0.283836, 0.313109, 0.377624, 0.5655, 1.17129", \
          "0.36671, 0.369099, 0.376288, 0.394836, 0.433162, 0.506186, 0.69392, 1.29904" \
          );
        }
        fall_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0193414, 0.020109, 0.0224934, 0.0296774, 0.0520382, 0.126664, 0.376401, 1.19114", \
          "0.0193379, 0.0201099, 0.0224915, 0.029682, 0.0520389, 0.126657, 0.376403, 1.19111", \
          "0.0193401, 0.020114, 0.0224963, 0.0296882, 0.0520457, 0.126663, 0.376397, 1.19112", \
          "0.0193506, 0.0201224, 0.0225173, 0.0297309, 0.0520833, 0.126664, 0.376401, 1.19109", \
          "0.0197857, 0.0205578, 0.0229275, 0.0301069, 0.0522953, 0.126709, 0.376405, 1.19114", \
          "0.0288659, 0.0295441, 0.0315782, 0.0376849, 0.0574227, 0.128227, 0.376443, 1.19113", \
          "0.0461638, 0.046874, 0.0490983, 0.0551207, 0.0722721, 0.136507, 0.378821, 1.19113", \
          "0.074794, 0.075612, 0.078059, 0.085374, 0.102083, 0.156331, 0.385795, 1.19394" \
          );
        }
      }
    }
  }
}
