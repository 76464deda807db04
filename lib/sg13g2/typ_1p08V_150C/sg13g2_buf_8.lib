/* grazespan_sg13g2_buf_8_typ_1p08V_150C: written by `graze liberty sg13g2 typ_1p08V_150C sg13g2_buf_8`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_buf_8_typ_1p08V_150C") {
  /* model extrapolation: typ_1p08V_150C lies at 150 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.08;
  operating_conditions ("typ_1p08V_150C") {
    process : 1;
    temperature : 150;
    voltage : 1.08;
  }
  default_operating_conditions : "typ_1p08V_150C";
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
      capacitance : 0.00957389;
      rise_capacitance : 0.00957315;
      fall_capacitance : 0.00957463;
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
          "0.0482218, 0.0492358, 0.0521885, 0.0599276, 0.0792043, 0.133423, 0.304968, 0.860823", \
          "0.0506361, 0.0516453, 0.0545954, 0.062335, 0.0816097, 0.13585, 0.307388, 0.863254", \
          "0.0563634, 0.0573727, 0.0603203, 0.0680324, 0.0872724, 0.141528, 0.313085, 0.868939", \
          "0.0699134, 0.0709157, 0.0738417, 0.0814836, 0.100611, 0.154887, 0.326551, 0.882458", \
          "0.0982473, 0.0993275, 0.102457, 0.110467, 0.129654, 0.183785, 0.355498, 0.911483", \
          "0.140023, 0.141343, 0.145184, 0.155047, 0.176902, 0.231617, 0.40273, 0.958539", \
          "0.199172, 0.200706, 0.205313, 0.217584, 0.244653, 0.302678, 0.473302, 1.02817", \
          "0.28379, 0.285489, 0.290747, 0.305614, 0.340266, 0.409041, 0.581729, 1.13627" \
          );
        }
        rise_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0149776, 0.015645, 0.0177553, 0.0243287, 0.0461171, 0.121333, 0.370686, 1.18197", \
          "0.014976, 0.0156494, 0.0177673, 0.0243358, 0.0461244, 0.12134, 0.370688, 1.18199", \
          "0.014981, 0.0156608, 0.0177683, 0.0243519, 0.0461357, 0.121338, 0.370678, 1.18194", \
          "0.0150239, 0.015695, 0.017834, 0.0244455, 0.0461942, 0.121349, 0.370688, 1.182", \
          "0.0185858, 0.0191737, 0.0210645, 0.0268396, 0.0471506, 0.121437, 0.370675, 1.18199", \
          "0.0277479, 0.028375, 0.030404, 0.0362905, 0.0541766, 0.123577, 0.370803, 1.18195", \
          "0.0429808, 0.04362, 0.0457778, 0.0523183, 0.0696457, 0.131222, 0.37286, 1.18219", \
          "0.068364, 0.068967, 0.071113, 0.078366, 0.098137, 0.152817, 0.380578, 1.18459" \
          );
        }
        cell_fall ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0549308, 0.0559629, 0.0589921, 0.0669148, 0.0858087, 0.134968, 0.285921, 0.773704", \
          "0.0571952, 0.0582246, 0.0612497, 0.0691665, 0.0880665, 0.137233, 0.288187, 0.77597", \
          "0.0626058, 0.0636334, 0.0666496, 0.0745404, 0.0934084, 0.142594, 0.293554, 0.78135", \
          "0.0753846, 0.0764066, 0.0794024, 0.0872293, 0.106028, 0.155251, 0.306288, 0.79411", \
          "0.102599, 0.103656, 0.106758, 0.114764, 0.133595, 0.18285, 0.333954, 0.821844", \
          "0.141501, 0.142742, 0.146382, 0.155836, 0.177024, 0.227716, 0.378518, 0.866104", \
          "0.191743, 0.193163, 0.19749, 0.208948, 0.234376, 0.288571, 0.439748, 0.926586", \
          "0.253405, 0.255021, 0.259982, 0.273808, 0.305769, 0.369537, 0.524371, 1.0115" \
          );
        }
        fall_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0161794, 0.0168324, 0.0188622, 0.0248571, 0.043266, 0.104725, 0.311182, 0.98536", \
          "0.0161786, 0.0168334, 0.0188626, 0.0248626, 0.0432727, 0.104716, 0.311189, 0.985359", \
          "0.0161813, 0.0168382, 0.0188641, 0.0248779, 0.0432875, 0.104725, 0.311192, 0.985349", \
          "0.0162011, 0.0168596, 0.0189131, 0.02495, 0.0433558, 0.10474, 0.31118, 0.985324", \
          "0.0190644, 0.0196434, 0.0214783, 0.0269182, 0.0442846, 0.104916, 0.311199, 0.985307", \
          "0.0280003, 0.0286339, 0.0305302, 0.0359515, 0.0517154, 0.108357, 0.311561, 0.985346", \
          "0.0429834, 0.0436011, 0.045564, 0.0514021, 0.0664656, 0.117342, 0.314965, 0.985926", \
          "0.067766, 0.068314, 0.070467, 0.076966, 0.093593, 0.139603, 0.32501, 0.989794" \
          );
        }
      }
    }
  }
}
