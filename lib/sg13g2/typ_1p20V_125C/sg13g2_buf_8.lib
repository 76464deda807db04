/* grazespan_sg13g2_buf_8_typ_1p20V_125C: written by `graze liberty sg13g2 typ_1p20V_125C sg13g2_buf_8`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_buf_8_typ_1p20V_125C") {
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
  nom_voltage : 1.2;
  operating_conditions ("typ_1p20V_125C") {
    process : 1;
    temperature : 125;
    voltage : 1.2;
  }
  default_operating_conditions : "typ_1p20V_125C";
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
      capacitance : 0.00967825;
      rise_capacitance : 0.00967742;
      fall_capacitance : 0.00967908;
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
          "0.0399774, 0.0408124, 0.0432589, 0.0497028, 0.0659116, 0.11185, 0.257356, 0.728863", \
          "0.0423121, 0.0431461, 0.0455879, 0.0520341, 0.0682318, 0.114186, 0.259688, 0.731203", \
          "0.0478727, 0.048706, 0.0511474, 0.0575651, 0.0737208, 0.119692, 0.265226, 0.736742", \
          "0.0609815, 0.0618036, 0.0642124, 0.0705476, 0.0865854, 0.132555, 0.278181, 0.749739", \
          "0.0853929, 0.0863221, 0.0890338, 0.0960026, 0.112544, 0.158298, 0.303905, 0.775513", \
          "0.119785, 0.120885, 0.124137, 0.132597, 0.151514, 0.197955, 0.343042, 0.814395", \
          "0.167992, 0.169229, 0.172989, 0.183283, 0.206577, 0.256294, 0.400911, 0.871578", \
          "0.23552, 0.236861, 0.241122, 0.253246, 0.282545, 0.342145, 0.489574, 0.960439" \
          );
        }
        rise_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0123702, 0.0129409, 0.0147346, 0.0203175, 0.0389072, 0.103248, 0.316285, 1.00939", \
          "0.0123632, 0.0129369, 0.0147281, 0.0203158, 0.0389138, 0.103251, 0.316289, 1.0094", \
          "0.0123778, 0.0129418, 0.0147366, 0.0203352, 0.0389337, 0.103255, 0.316297, 1.00936", \
          "0.0124877, 0.0130674, 0.0148737, 0.0204938, 0.0390133, 0.103264, 0.316304, 1.00937", \
          "0.0167497, 0.0172869, 0.0189381, 0.0239527, 0.0407341, 0.103454, 0.316308, 1.00942", \
          "0.0247172, 0.025258, 0.0269773, 0.0321725, 0.0474042, 0.105886, 0.316642, 1.00944", \
          "0.037938, 0.0384568, 0.0402318, 0.0459401, 0.0612663, 0.113015, 0.31863, 1.00981", \
          "0.060223, 0.060745, 0.062415, 0.06856, 0.086067, 0.133479, 0.326599, 1.01254" \
          );
        }
        cell_fall ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0461104, 0.0469619, 0.049474, 0.0560681, 0.0717623, 0.112229, 0.235874, 0.635264", \
          "0.0483081, 0.0491588, 0.0516638, 0.0582501, 0.0739451, 0.11442, 0.238069, 0.637462", \
          "0.0536052, 0.0544528, 0.0569501, 0.0635072, 0.0791692, 0.119661, 0.243327, 0.642726", \
          "0.0661323, 0.0669722, 0.0694455, 0.0759343, 0.0915274, 0.132054, 0.255796, 0.655236", \
          "0.0905199, 0.0914188, 0.0940561, 0.100939, 0.117004, 0.157587, 0.281323, 0.680794", \
          "0.123898, 0.124927, 0.127993, 0.136032, 0.154174, 0.196331, 0.320041, 0.719098", \
          "0.16795, 0.169122, 0.172637, 0.182217, 0.203969, 0.249768, 0.373765, 0.772454", \
          "0.224181, 0.225457, 0.229437, 0.240738, 0.267687, 0.322502, 0.451273, 0.850809" \
          );
        }
        fall_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0134418, 0.0139872, 0.015663, 0.0205905, 0.0355742, 0.0854591, 0.25353, 0.803091", \
          "0.0134542, 0.0139916, 0.0156571, 0.0205859, 0.0355722, 0.0854637, 0.253552, 0.803103", \
          "0.0134593, 0.013995, 0.0156686, 0.0206089, 0.0355978, 0.0854678, 0.253558, 0.803101", \
          "0.0134932, 0.0140426, 0.015748, 0.0207192, 0.0356811, 0.0854812, 0.253554, 0.803109", \
          "0.0171902, 0.0176888, 0.0192439, 0.0237808, 0.0375025, 0.0858735, 0.253553, 0.803114", \
          "0.0251729, 0.0256898, 0.0272554, 0.0317975, 0.0446316, 0.0898215, 0.254348, 0.803095", \
          "0.0384203, 0.0388735, 0.0404532, 0.0453291, 0.0580832, 0.0985188, 0.257605, 0.803968", \
          "0.060406, 0.060905, 0.062323, 0.067616, 0.082159, 0.119968, 0.268483, 0.808086" \
          );
        }
      }
    }
  }
}
