/* grazespan_sg13g2_inv_4_typ_1p20V_27C: written by `graze liberty sg13g2 typ_1p20V_27C sg13g2_inv_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_inv_4_typ_1p20V_27C") {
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
  nom_voltage : 1.2;
  operating_conditions ("typ_1p20V_27C") {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : "typ_1p20V_27C";
  voltage_map ("VDD", 1.2);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_inv_4_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.8967");
  }
  cell ("sg13g2_inv_4") {
    area : 10.8864;
    cell_footprint : "inv";
    pin ("A") {
      direction : input;
      capacitance : 0.0126572;
      rise_capacitance : 0.0126554;
      fall_capacitance : 0.012659;
    }
    pin ("Y") {
      direction : output;
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.8967");
          values ( \
          "0.00904101, 0.00988492, 0.0121886, 0.0183226, 0.0267733, 0.035078, 0.0590594, 0.0829607, 0.152591, 0.222256, 0.628169", \
          "0.0115738, 0.0123449, 0.0145526, 0.0206714, 0.0292112, 0.0375766, 0.0616511, 0.0855908, 0.155263, 0.224948, 0.630892", \
          "0.0164269, 0.0175777, 0.0204158, 0.0264925, 0.0350093, 0.0434096, 0.0675855, 0.0915856, 0.161342, 0.231056, 0.637051", \
          "0.0223242, 0.0241769, 0.0287738, 0.038586, 0.0487074, 0.0570551, 0.081229, 0.105271, 0.17511, 0.244866, 0.650949", \
          "0.026508, 0.028931, 0.0349896, 0.048079, 0.0616557, 0.072213, 0.096874, 0.120903, 0.190764, 0.26054, 0.666667", \
          "0.0295768, 0.0324403, 0.039649, 0.0554134, 0.0718875, 0.0847033, 0.112619, 0.136629, 0.20648, 0.276257, 0.6824", \
          "0.0345464, 0.0381667, 0.0473649, 0.0678425, 0.0896587, 0.106758, 0.144024, 0.17209, 0.242098, 0.311862, 0.717944", \
          "0.0380397, 0.0422644, 0.05302, 0.0771655, 0.103244, 0.123878, 0.169068, 0.203083, 0.27782, 0.347568, 0.753584", \
          "0.0432978, 0.048572, 0.0620573, 0.0926205, 0.126162, 0.1531, 0.212989, 0.258387, 0.355247, 0.428411, 0.834326", \
          "0.0466186, 0.0526856, 0.0682992, 0.103884, 0.143251, 0.175113, 0.246784, 0.301657, 0.419127, 0.506427, 0.91517", \
          "0.0506393, 0.0580686, 0.0773223, 0.121663, 0.17124, 0.211753, 0.304141, 0.376086, 0.532218, 0.648664, 1.09802", \
          "0.052101, 0.060566, 0.082588, 0.133729, 0.191301, 0.238553, 0.347176, 0.432582, 0.620168, 0.761236, 1.28088" \
          );
        }
        rise_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.8967");
          values ( \
          "0.00538584, 0.0063405, 0.00912939, 0.0172646, 0.0291506, 0.0410365, 0.0756732, 0.110315, 0.211378, 0.31254, 0.902103", \
          "0.00540744, 0.00634848, 0.00912505, 0.0172668, 0.0291506, 0.0410372, 0.0756768, 0.110317, 0.211379, 0.312528, 0.90206", \
          "0.00928596, 0.0096989, 0.0113346, 0.0178182, 0.0291507, 0.0410328, 0.0756772, 0.11031, 0.211373, 0.312542, 0.902074", \
          "0.0153011, 0.0164166, 0.019177, 0.0250548, 0.0332515, 0.0430629, 0.0756794, 0.110318, 0.21137, 0.312541, 0.902096", \
          "0.0207062, 0.0222, 0.025915, 0.0338307, 0.0421655, 0.0500537, 0.0784074, 0.110703, 0.211378, 0.312544, 0.902103", \
          "0.0253051, 0.0271258, 0.0316402, 0.0412763, 0.0513248, 0.0592912, 0.0841577, 0.113785, 0.211388, 0.312531, 0.902071", \
          "0.0341818, 0.0365758, 0.0425525, 0.0554935, 0.0688475, 0.0792662, 0.102856, 0.127573, 0.2147, 0.312547, 0.902113", \
          "0.0419639, 0.0447955, 0.0519364, 0.067553, 0.0838397, 0.0964435, 0.124177, 0.146572, 0.224791, 0.316025, 0.902103", \
          "0.0575443, 0.0611278, 0.0702942, 0.0906511, 0.112331, 0.129284, 0.165975, 0.193763, 0.261468, 0.340054, 0.902075", \
          "0.0715505, 0.0757834, 0.0865066, 0.110599, 0.136555, 0.157091, 0.201788, 0.235263, 0.30817, 0.377061, 0.903012", \
          "0.100723, 0.105898, 0.119284, 0.149895, 0.18348, 0.210313, 0.269942, 0.314808, 0.410266, 0.482495, 0.937546", \
          "0.128052, 0.133925, 0.149215, 0.184879, 0.224417, 0.256309, 0.327824, 0.382371, 0.498241, 0.584413, 1.0042" \
          );
        }
        cell_fall ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.8967");
          values ( \
          "0.00831334, 0.00899646, 0.0108602, 0.0157379, 0.0224474, 0.029046, 0.0481288, 0.0671511, 0.122587, 0.178055, 0.501267", \
          "0.0108806, 0.0115248, 0.0133363, 0.018272, 0.0250753, 0.0317269, 0.0508812, 0.0699351, 0.125401, 0.180878, 0.504102", \
          "0.0157137, 0.0167096, 0.0191727, 0.0243825, 0.0312168, 0.0379162, 0.0571486, 0.07625, 0.131778, 0.187282, 0.510545", \
          "0.0222173, 0.0238441, 0.0278836, 0.0364869, 0.0453459, 0.052261, 0.0715363, 0.0906659, 0.146208, 0.201757, 0.525062", \
          "0.0271423, 0.0293062, 0.0347012, 0.0462775, 0.0582173, 0.0674491, 0.0879755, 0.107105, 0.162675, 0.218161, 0.541498", \
          "0.0309244, 0.0335246, 0.0400155, 0.0540738, 0.0686441, 0.0799123, 0.104329, 0.12363, 0.179192, 0.234693, 0.557959", \
          "0.0374258, 0.0407737, 0.049224, 0.0677807, 0.0872931, 0.102462, 0.135287, 0.159847, 0.216599, 0.272073, 0.595108", \
          "0.0424024, 0.0463451, 0.056343, 0.0784982, 0.102039, 0.120478, 0.16052, 0.190433, 0.254148, 0.309561, 0.632442", \
          "0.0509515, 0.0559231, 0.0686333, 0.0971561, 0.127927, 0.152334, 0.205975, 0.246239, 0.331434, 0.394483, 0.717171", \
          "0.0574322, 0.0632475, 0.0780801, 0.111602, 0.148117, 0.177311, 0.242071, 0.291078, 0.394954, 0.471553, 0.801986", \
          "0.0685552, 0.0757499, 0.0942845, 0.136589, 0.183242, 0.220918, 0.305669, 0.370742, 0.510168, 0.613137, 0.994001", \
          "0.077052, 0.085298, 0.106661, 0.15582, 0.21041, 0.254817, 0.355492, 0.433499, 0.602366, 0.72787, 1.18411" \
          );
        }
        fall_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.8967");
          values ( \
          "0.00386529, 0.00458327, 0.00666491, 0.0127117, 0.0215455, 0.0303777, 0.0561125, 0.0818566, 0.156952, 0.232117, 0.670181", \
          "0.00399026, 0.00459194, 0.00666296, 0.0127146, 0.0215444, 0.0303756, 0.0561081, 0.0818507, 0.156952, 0.232125, 0.670205", \
          "0.00710859, 0.00766218, 0.00890837, 0.0134375, 0.021545, 0.0303722, 0.0561168, 0.0818592, 0.156954, 0.232125, 0.670189", \
          "0.0126755, 0.0135667, 0.0157739, 0.0205284, 0.0261293, 0.0329342, 0.0562945, 0.0818496, 0.156957, 0.232107, 0.670191", \
          "0.0178379, 0.0190704, 0.0220716, 0.0283588, 0.0349414, 0.0403205, 0.0598469, 0.0828859, 0.156948, 0.232113, 0.670224", \
          "0.0223203, 0.0238397, 0.0275593, 0.0352881, 0.0431762, 0.0493914, 0.0661475, 0.0867865, 0.156978, 0.23213, 0.670193", \
          "0.0310804, 0.033138, 0.038223, 0.048808, 0.0594501, 0.0676202, 0.0856792, 0.101841, 0.16247, 0.232712, 0.670188", \
          "0.0388093, 0.0413055, 0.0474795, 0.0605051, 0.0736345, 0.0836343, 0.105232, 0.121878, 0.174245, 0.238521, 0.670176", \
          "0.0542648, 0.0576071, 0.0657665, 0.0832616, 0.101182, 0.114846, 0.14394, 0.165574, 0.213723, 0.266301, 0.67027", \
          "0.0683276, 0.0722298, 0.081998, 0.103116, 0.124997, 0.141824, 0.177645, 0.204032, 0.260323, 0.306132, 0.674876", \
          "0.0975132, 0.10242, 0.114877, 0.142498, 0.171606, 0.194265, 0.243105, 0.27913, 0.354145, 0.409888, 0.719854", \
          "0.124742, 0.130365, 0.144979, 0.177687, 0.212582, 0.240065, 0.299759, 0.344069, 0.436348, 0.503581, 0.79431" \
          );
        }
      }
    }
  }
}
