/* grazespan_sg13g2_buf_8_typ_1p08V_27C: written by `graze liberty sg13g2 typ_1p08V_27C sg13g2_buf_8`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_buf_8_typ_1p08V_27C") {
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
  nom_temperature : 27;
  nom_voltage : 1.08;
  operating_conditions ("typ_1p08V_27C") {
    process : 1;
    temperature : 27;
    voltage : 1.08;
  }
  default_operating_conditions : "typ_1p08V_27C";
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
      capacitance : 0.00955704;
      rise_capacitance : 0.00955639;
      fall_capacitance : 0.00955769;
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
          "0.0475025, 0.0484743, 0.0512864, 0.0586381, 0.0773712, 0.131482, 0.30353, 0.86131", \
          "0.0503204, 0.0512892, 0.0540995, 0.0614536, 0.0801928, 0.134315, 0.306368, 0.864141", \
          "0.0568819, 0.0578502, 0.0606559, 0.0679859, 0.086688, 0.140843, 0.312905, 0.870692", \
          "0.0721168, 0.0730802, 0.0758666, 0.083136, 0.101733, 0.155922, 0.328096, 0.885914", \
          "0.10545, 0.106467, 0.10938, 0.116747, 0.135258, 0.189394, 0.361709, 0.919632", \
          "0.159101, 0.160464, 0.164324, 0.173663, 0.194115, 0.248293, 0.420114, 0.977945", \
          "0.236944, 0.238766, 0.244059, 0.256977, 0.282897, 0.33893, 0.509942, 1.06682", \
          "0.346357, 0.348568, 0.355258, 0.372703, 0.408608, 0.473977, 0.643549, 1.19901" \
          );
        }
        rise_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0136446, 0.0142616, 0.0162611, 0.0227138, 0.0445565, 0.119296, 0.365241, 1.16499", \
          "0.0136458, 0.0142689, 0.0162678, 0.0227129, 0.044558, 0.119295, 0.365252, 1.16502", \
          "0.013652, 0.0142722, 0.016276, 0.0227217, 0.0445673, 0.119303, 0.365249, 1.16501", \
          "0.0136681, 0.0142934, 0.0163056, 0.0227855, 0.0445983, 0.119311, 0.365252, 1.16502", \
          "0.0159705, 0.0164928, 0.018199, 0.0240042, 0.0449569, 0.119333, 0.365253, 1.16503", \
          "0.0250508, 0.0255793, 0.0272588, 0.0323378, 0.0501279, 0.120569, 0.365275, 1.16498", \
          "0.0411953, 0.0418428, 0.0438706, 0.0493606, 0.0645452, 0.126498, 0.366831, 1.16506", \
          "0.067747, 0.068486, 0.070849, 0.077927, 0.094282, 0.144681, 0.37152, 1.16691" \
          );
        }
        cell_fall ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.057139, 0.0581567, 0.0610989, 0.0686198, 0.0862289, 0.131698, 0.270918, 0.720534", \
          "0.0597522, 0.0607678, 0.0637052, 0.0712246, 0.0888443, 0.134319, 0.27354, 0.72315", \
          "0.0659208, 0.0669338, 0.0698631, 0.0773551, 0.0949462, 0.140444, 0.279666, 0.729281", \
          "0.0803279, 0.081338, 0.0842491, 0.091685, 0.10922, 0.154757, 0.294036, 0.743687", \
          "0.112667, 0.113677, 0.116582, 0.123992, 0.141536, 0.187188, 0.326592, 0.776311", \
          "0.165354, 0.166659, 0.170366, 0.179398, 0.198933, 0.245769, 0.38488, 0.834437", \
          "0.238038, 0.239732, 0.244665, 0.256709, 0.280914, 0.330962, 0.470454, 0.919107", \
          "0.331626, 0.333675, 0.339924, 0.356072, 0.388741, 0.447777, 0.588153, 1.03586" \
          );
        }
        fall_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0154548, 0.016044, 0.0178717, 0.023356, 0.0402118, 0.0958659, 0.282183, 0.890624", \
          "0.0154534, 0.0160414, 0.0178708, 0.0233601, 0.0402124, 0.0958629, 0.282176, 0.890626", \
          "0.0154538, 0.0160454, 0.0178749, 0.0233681, 0.0402289, 0.0958629, 0.282197, 0.890615", \
          "0.0154706, 0.0160589, 0.0179022, 0.0234208, 0.0402776, 0.0958833, 0.282196, 0.890568", \
          "0.0167626, 0.0172898, 0.018963, 0.0241459, 0.0406306, 0.0959471, 0.282195, 0.890606", \
          "0.0256477, 0.0261477, 0.0277153, 0.0322496, 0.0466695, 0.0984934, 0.282358, 0.890585", \
          "0.0417163, 0.0422965, 0.0440139, 0.0487008, 0.0611903, 0.107191, 0.285684, 0.891026", \
          "0.068067, 0.068661, 0.070686, 0.076539, 0.089545, 0.127937, 0.293251, 0.894487" \
          );
        }
      }
    }
  }
}
