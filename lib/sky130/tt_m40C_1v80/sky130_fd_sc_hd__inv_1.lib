/* grazespan_sky130_fd_sc_hd__inv_1_tt_m40C_1v80: written by `graze liberty sky130 tt_m40C_1v80 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_m40C_1v80") {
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
  nom_voltage : 1.8;
  operating_conditions ("tt_m40C_1v80") {
    process : 1;
    temperature : -40;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_m40C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536000000;
    cell_footprint : "sky130_fd_sc_hd__inv";
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.00236783;
      rise_capacitance : 0.00236811;
      fall_capacitance : 0.00236755;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
          values ( \
          "0.0251013, 0.0276552, 0.0301672, 0.0354422, 0.0406245, 0.0515441, 0.0623458, 0.0852925, 0.108123, 0.156917, 0.205634, 0.309817, 0.414045, 0.637036, 0.860031", \
          "0.0273766, 0.0299203, 0.0324384, 0.0377479, 0.042981, 0.0540177, 0.0649142, 0.0880102, 0.110937, 0.159843, 0.208627, 0.312879, 0.417145, 0.640181, 0.863184", \
          "0.0339215, 0.0364019, 0.0388656, 0.0441036, 0.0492999, 0.0603286, 0.0712635, 0.0944713, 0.117502, 0.166577, 0.215468, 0.319844, 0.42418, 0.647294, 0.870333", \
          "0.0500632, 0.0524598, 0.0548535, 0.0599666, 0.0650654, 0.0759503, 0.0867983, 0.109942, 0.132987, 0.182161, 0.231154, 0.33571, 0.440152, 0.6634, 0.886511", \
          "0.0812293, 0.0850107, 0.0885187, 0.0953334, 0.101442, 0.112828, 0.123527, 0.146451, 0.169364, 0.218414, 0.267395, 0.372022, 0.476561, 0.699982, 0.923205", \
          "0.135399, 0.141537, 0.147206, 0.158148, 0.167866, 0.185903, 0.201408, 0.229465, 0.25321, 0.301924, 0.350701, 0.455118, 0.55958, 0.783024, 1.00634", \
          "0.185869, 0.194173, 0.201823, 0.216557, 0.229603, 0.253697, 0.274283, 0.311221, 0.342141, 0.397082, 0.445694, 0.549822, 0.654137, 0.877405, 1.10064", \
          "0.230614, 0.24078, 0.25016, 0.268193, 0.284131, 0.313519, 0.33855, 0.383283, 0.420506, 0.486194, 0.540661, 0.644871, 0.748997, 0.972076, 1.19518", \
          "0.320293, 0.334033, 0.346715, 0.371111, 0.39268, 0.432371, 0.466104, 0.526113, 0.575756, 0.662647, 0.733944, 0.858557, 0.964048, 1.18657, 1.4094", \
          "0.400911, 0.417652, 0.433105, 0.462896, 0.489272, 0.537836, 0.579109, 0.652375, 0.71287, 0.81833, 0.904399, 1.05377, 1.17633, 1.40173, 1.62421" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
          values ( \
          "0.0215625, 0.0248286, 0.0280877, 0.0350686, 0.0420507, 0.0569961, 0.0719373, 0.103925, 0.135911, 0.204444, 0.272968, 0.419623, 0.566391, 0.88044, 1.19454", \
          "0.0215654, 0.0248304, 0.0280931, 0.0350721, 0.0420536, 0.0569955, 0.0719325, 0.103931, 0.135914, 0.204442, 0.272977, 0.419614, 0.566397, 0.88045, 1.19453", \
          "0.0215703, 0.0248328, 0.0280922, 0.0350757, 0.0420557, 0.056996, 0.0719397, 0.103935, 0.135915, 0.204442, 0.272964, 0.419632, 0.56639, 0.880466, 1.19454", \
          "0.024008, 0.0266913, 0.0294914, 0.035748, 0.0422717, 0.0570025, 0.0719435, 0.103937, 0.135919, 0.204447, 0.272981, 0.419619, 0.566378, 0.880471, 1.19451", \
          "0.0369243, 0.0394683, 0.0418752, 0.0462987, 0.0511882, 0.062842, 0.0755402, 0.104855, 0.135926, 0.204442, 0.27298, 0.419637, 0.566409, 0.880458, 1.19452", \
          "0.0613639, 0.0649286, 0.0682659, 0.0748326, 0.0808062, 0.0922611, 0.102425, 0.12447, 0.149618, 0.209475, 0.274071, 0.419649, 0.566412, 0.880466, 1.19457", \
          "0.0848323, 0.0894682, 0.0937617, 0.102079, 0.109534, 0.123662, 0.13609, 0.159448, 0.180333, 0.230981, 0.288188, 0.422658, 0.566431, 0.880525, 1.19458", \
          "0.105733, 0.111333, 0.116477, 0.126425, 0.135271, 0.151841, 0.166289, 0.19298, 0.216287, 0.261686, 0.312529, 0.436231, 0.57156, 0.880544, 1.19459", \
          "0.147204, 0.154768, 0.16173, 0.175014, 0.186756, 0.208344, 0.226901, 0.260594, 0.289348, 0.342021, 0.387777, 0.490791, 0.609462, 0.891538, 1.1952", \
          "0.183611, 0.192945, 0.201521, 0.217879, 0.232217, 0.258508, 0.28088, 0.320892, 0.354668, 0.415575, 0.467655, 0.565069, 0.669454, 0.92722, 1.21177" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
          values ( \
          "0.0109269, 0.0118091, 0.01268, 0.0145155, 0.0163298, 0.0201848, 0.0240164, 0.0321889, 0.0403435, 0.0578024, 0.075245, 0.112565, 0.149908, 0.229822, 0.309716", \
          "0.0131817, 0.0140807, 0.0149678, 0.0168333, 0.0186713, 0.0225563, 0.0264026, 0.0345985, 0.0427684, 0.0602419, 0.0776931, 0.115023, 0.152367, 0.232284, 0.312173", \
          "0.0181231, 0.0192361, 0.0202655, 0.0222375, 0.0240882, 0.0280015, 0.0318702, 0.0400942, 0.0482807, 0.0657654, 0.0832323, 0.120573, 0.157922, 0.237854, 0.317768", \
          "0.0249371, 0.0266853, 0.0283105, 0.0314652, 0.034291, 0.0395905, 0.0441812, 0.0526716, 0.0608424, 0.0783281, 0.0958038, 0.133152, 0.170508, 0.250443, 0.330361", \
          "0.0331151, 0.0358721, 0.0384271, 0.0433979, 0.0478424, 0.0561483, 0.0633321, 0.0763606, 0.0873671, 0.107089, 0.124499, 0.161742, 0.199066, 0.278969, 0.358867", \
          "0.0399224, 0.0443725, 0.0484822, 0.0564293, 0.0635005, 0.0766502, 0.0879647, 0.108399, 0.125573, 0.156083, 0.181467, 0.22628, 0.264196, 0.343727, 0.423454", \
          "0.0397433, 0.0457572, 0.051309, 0.0619878, 0.0714608, 0.0889814, 0.103985, 0.130934, 0.153494, 0.193398, 0.226465, 0.284563, 0.332637, 0.417668, 0.497066", \
          "0.0352737, 0.0426835, 0.0495101, 0.0626128, 0.0741974, 0.0955437, 0.113755, 0.146342, 0.173519, 0.221424, 0.260998, 0.330329, 0.387523, 0.487843, 0.571083", \
          "0.0162566, 0.026465, 0.0358093, 0.0537357, 0.0695246, 0.0984865, 0.12305, 0.166693, 0.202847, 0.266225, 0.318295, 0.409005, 0.483484, 0.61351, 0.720553", \
          "-0.010157, 0.002431, 0.014058, 0.03622, 0.055734, 0.091417, 0.121571, 0.174975, 0.219027, 0.295843, 0.358653, 0.467683, 0.556859, 0.712087, 0.839343" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.0757, 0.1032");
          values ( \
          "0.00718166, 0.00826, 0.00933607, 0.0116459, 0.0139545, 0.0189014, 0.0238562, 0.0344588, 0.0450403, 0.0677522, 0.090443, 0.138967, 0.187635, 0.291649, 0.395652", \
          "0.0071811, 0.00825698, 0.00933633, 0.0116466, 0.0139556, 0.0189012, 0.0238443, 0.0344457, 0.0450424, 0.0677507, 0.0904446, 0.13902, 0.187644, 0.291664, 0.395611", \
          "0.00929034, 0.0100593, 0.010876, 0.0127389, 0.0147132, 0.019218, 0.0239224, 0.0344544, 0.0450479, 0.0677222, 0.0904532, 0.139029, 0.187624, 0.291669, 0.395711", \
          "0.0150318, 0.0161419, 0.0171952, 0.0192468, 0.0211345, 0.0246664, 0.0282891, 0.0369156, 0.0462711, 0.0678494, 0.0904517, 0.138986, 0.187607, 0.291692, 0.395724", \
          "0.025228, 0.0268671, 0.0284123, 0.0314181, 0.0341305, 0.0392801, 0.043822, 0.0522424, 0.0595423, 0.0764707, 0.095525, 0.140096, 0.187666, 0.291614, 0.395725", \
          "0.0437885, 0.0462735, 0.0485757, 0.0530632, 0.0570886, 0.0646845, 0.0713228, 0.0835499, 0.0940422, 0.113145, 0.129451, 0.163571, 0.202651, 0.295771, 0.395922", \
          "0.0619623, 0.0651681, 0.0681123, 0.0738556, 0.0789874, 0.0886232, 0.0970328, 0.112471, 0.125677, 0.149577, 0.169898, 0.206576, 0.239047, 0.319282, 0.40936", \
          "0.0786411, 0.0824437, 0.0859783, 0.0927799, 0.0988344, 0.110182, 0.120034, 0.138088, 0.153534, 0.181456, 0.205101, 0.247697, 0.283722, 0.354806, 0.435869", \
          "0.113059, 0.118136, 0.122799, 0.131731, 0.139604, 0.154159, 0.166773, 0.189712, 0.209255, 0.244525, 0.274344, 0.327808, 0.372871, 0.453965, 0.523171", \
          "0.144582, 0.1508, 0.156535, 0.167404, 0.176892, 0.194376, 0.209311, 0.236363, 0.259294, 0.300608, 0.335468, 0.397924, 0.450511, 0.544635, 0.623922" \
          );
        }
      }
    }
  }
}
