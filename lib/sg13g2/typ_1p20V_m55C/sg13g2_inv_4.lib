/* grazespan_sg13g2_inv_4_typ_1p20V_m55C: written by `graze liberty sg13g2 typ_1p20V_m55C sg13g2_inv_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_inv_4_typ_1p20V_m55C") {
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
  lu_table_template ("sg13g2_inv_4_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
  }
  cell ("sg13g2_inv_4") {
    area : 10.8864;
    cell_footprint : "inv";
    pin ("A") {
      direction : input;
      capacitance : 0.0127306;
      rise_capacitance : 0.0127293;
      fall_capacitance : 0.0127319;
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
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00873693, 0.00952565, 0.0116765, 0.0145842, 0.017364, 0.0252139, 0.032933, 0.0552331, 0.0774568, 0.142208, 0.207003, 0.395771, 0.584518", \
          "0.0114268, 0.0121524, 0.0142128, 0.0171024, 0.019908, 0.027843, 0.035613, 0.0579959, 0.0802538, 0.145051, 0.209853, 0.398637, 0.587383", \
          "0.0166876, 0.0177677, 0.0204163, 0.0233402, 0.0260956, 0.0340184, 0.0418289, 0.0643058, 0.0866212, 0.151491, 0.216324, 0.405132, 0.593893", \
          "0.023533, 0.025328, 0.0297379, 0.034831, 0.0390112, 0.0484898, 0.0562601, 0.0787493, 0.101111, 0.166059, 0.230939, 0.41981, 0.608608", \
          "0.0285011, 0.030932, 0.0369138, 0.0438431, 0.0495223, 0.0623685, 0.0722744, 0.0952698, 0.117624, 0.182602, 0.247501, 0.436409, 0.625223", \
          "0.0321341, 0.0350772, 0.0423616, 0.0508458, 0.0578213, 0.0735798, 0.0856931, 0.111867, 0.134221, 0.1992, 0.264104, 0.453011, 0.641844", \
          "0.0379157, 0.0417572, 0.0513752, 0.06272, 0.0721272, 0.0935003, 0.109927, 0.145224, 0.171571, 0.236771, 0.301679, 0.490573, 0.679379", \
          "0.0419192, 0.0464712, 0.0579205, 0.0715507, 0.0829365, 0.109017, 0.129147, 0.172386, 0.204514, 0.274414, 0.339327, 0.52821, 0.716995", \
          "0.0477793, 0.0535548, 0.0682259, 0.0858651, 0.10078, 0.135426, 0.162518, 0.22108, 0.264554, 0.356074, 0.424508, 0.613416, 0.802183", \
          "0.0512272, 0.0579902, 0.075178, 0.0959869, 0.113651, 0.155101, 0.187862, 0.259325, 0.312585, 0.424476, 0.506693, 0.69867, 0.887413", \
          "0.0547988, 0.0632209, 0.0848295, 0.111142, 0.133678, 0.187126, 0.229958, 0.325012, 0.396811, 0.548283, 0.65915, 0.890961, 1.08011", \
          "0.055232, 0.064966, 0.089918, 0.120553, 0.146918, 0.209811, 0.260574, 0.374466, 0.461521, 0.646661, 0.782441, 1.06516, 1.27266" \
          );
        }
        rise_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00495917, 0.00585199, 0.00841704, 0.0121626, 0.0159161, 0.0268856, 0.0378556, 0.0698229, 0.101793, 0.195055, 0.288403, 0.560403, 0.832456", \
          "0.00498582, 0.00583958, 0.00841822, 0.0121675, 0.0159211, 0.0268872, 0.0378541, 0.0698237, 0.101788, 0.195057, 0.288411, 0.560433, 0.832419", \
          "0.00848575, 0.0089095, 0.0104143, 0.0132164, 0.0164213, 0.0268934, 0.0378575, 0.0698243, 0.101787, 0.195056, 0.288397, 0.560444, 0.832451", \
          "0.0144689, 0.0154537, 0.0179131, 0.0208634, 0.0232484, 0.0307323, 0.0397588, 0.0698319, 0.101788, 0.195048, 0.288408, 0.560431, 0.832457", \
          "0.0200823, 0.0214232, 0.0247158, 0.0285523, 0.0317651, 0.0392918, 0.0464328, 0.072434, 0.10217, 0.195047, 0.2884, 0.560424, 0.832457", \
          "0.0249034, 0.0265861, 0.0306565, 0.0353544, 0.0392093, 0.0481599, 0.0553456, 0.0779568, 0.105127, 0.195051, 0.288418, 0.560438, 0.83249", \
          "0.0341319, 0.0364447, 0.0421024, 0.04857, 0.0538227, 0.0656317, 0.0748724, 0.0960128, 0.118383, 0.198279, 0.288417, 0.560462, 0.832484", \
          "0.042056, 0.0448742, 0.051839, 0.0598938, 0.0664212, 0.0809554, 0.0920659, 0.116722, 0.136809, 0.208045, 0.291882, 0.560469, 0.832448", \
          "0.0575632, 0.0612977, 0.0706055, 0.081523, 0.0905115, 0.110636, 0.125804, 0.15818, 0.182871, 0.243518, 0.315088, 0.562125, 0.8325", \
          "0.0713215, 0.075764, 0.0868603, 0.100075, 0.111053, 0.135953, 0.154801, 0.194575, 0.224076, 0.289068, 0.350901, 0.576124, 0.833598", \
          "0.0992393, 0.10487, 0.119125, 0.13637, 0.15088, 0.184344, 0.210326, 0.265208, 0.305133, 0.389258, 0.453709, 0.640347, 0.867123", \
          "0.124966, 0.131431, 0.148046, 0.168344, 0.185612, 0.226017, 0.257683, 0.325706, 0.375227, 0.477658, 0.553794, 0.730793, 0.931662" \
          );
        }
        cell_fall ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00829612, 0.00896789, 0.0107861, 0.013213, 0.0155172, 0.0220103, 0.0283947, 0.0468545, 0.0652578, 0.118899, 0.172568, 0.328939, 0.485305", \
          "0.0110812, 0.0117129, 0.0134883, 0.0159346, 0.0182818, 0.0248684, 0.031302, 0.0498356, 0.0682662, 0.121931, 0.175613, 0.332004, 0.488379", \
          "0.016712, 0.017649, 0.0199547, 0.0225421, 0.0248749, 0.0315022, 0.0379911, 0.0566113, 0.0750907, 0.128812, 0.182511, 0.338913, 0.49529", \
          "0.0248421, 0.0264468, 0.0303672, 0.0348814, 0.0385635, 0.0468632, 0.053427, 0.0721057, 0.090625, 0.144393, 0.198112, 0.354551, 0.510943", \
          "0.0312373, 0.0334535, 0.0388814, 0.0451171, 0.0501959, 0.0615796, 0.0702738, 0.0897707, 0.108305, 0.162099, 0.215811, 0.37225, 0.528652", \
          "0.036223, 0.0389546, 0.0456724, 0.0534084, 0.0597173, 0.0738329, 0.0845686, 0.107507, 0.126057, 0.179865, 0.233582, 0.389976, 0.546376", \
          "0.0448743, 0.0485281, 0.057611, 0.0682013, 0.0768906, 0.0963674, 0.111152, 0.142502, 0.165608, 0.220054, 0.273786, 0.430099, 0.586431", \
          "0.0516161, 0.0559951, 0.0669668, 0.0798852, 0.090555, 0.114652, 0.13299, 0.17178, 0.200226, 0.260356, 0.314052, 0.470368, 0.626579", \
          "0.0634767, 0.0691094, 0.0833902, 0.100434, 0.114694, 0.1474, 0.172575, 0.226026, 0.265089, 0.346105, 0.405273, 0.56151, 0.717703", \
          "0.0728117, 0.0794574, 0.096307, 0.116585, 0.133681, 0.17333, 0.204199, 0.270282, 0.318665, 0.418692, 0.491136, 0.6527, 0.808854", \
          "0.0894455, 0.0978105, 0.119172, 0.145115, 0.167186, 0.219121, 0.260236, 0.349978, 0.416455, 0.554048, 0.653124, 0.857244, 1.015", \
          "0.102864, 0.112529, 0.137337, 0.167689, 0.193695, 0.255251, 0.30452, 0.413403, 0.495129, 0.665404, 0.787996, 1.03919, 1.22085" \
          );
        }
        fall_transition ("sg13g2_inv_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.09391, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001458, 0.004252, 0.008326, 0.0124, 0.02428, 0.03616, 0.07078, 0.1054, 0.2064, 0.3075, 0.6021, 0.8967");
          values ( \
          "0.00372622, 0.00441681, 0.00641429, 0.00933035, 0.0122318, 0.0207169, 0.0292057, 0.05394, 0.0786683, 0.150842, 0.223071, 0.433572, 0.644059", \
          "0.00375203, 0.00441503, 0.00641854, 0.00932974, 0.0122335, 0.0207169, 0.0292005, 0.0539369, 0.0786666, 0.150828, 0.223076, 0.433529, 0.644051", \
          "0.00656584, 0.00706869, 0.00820602, 0.0103049, 0.0127272, 0.0207148, 0.0292032, 0.0539386, 0.0786784, 0.150834, 0.223082, 0.433573, 0.64407", \
          "0.0121022, 0.0128978, 0.0148805, 0.0171913, 0.0191385, 0.0245003, 0.0311962, 0.0539886, 0.0786812, 0.150848, 0.223079, 0.433562, 0.64403", \
          "0.017429, 0.018556, 0.0212557, 0.0243293, 0.026866, 0.0327254, 0.0377507, 0.0568183, 0.0793006, 0.150853, 0.223086, 0.433583, 0.644077", \
          "0.0220951, 0.0235316, 0.0269541, 0.0307643, 0.0338423, 0.0408326, 0.0463742, 0.0623648, 0.0824731, 0.150857, 0.223094, 0.433561, 0.644051", \
          "0.0310884, 0.0331572, 0.0380568, 0.0434953, 0.0478018, 0.057232, 0.0644415, 0.0804112, 0.0958815, 0.154913, 0.223334, 0.433594, 0.64407", \
          "0.0388233, 0.0414132, 0.0476075, 0.0545309, 0.0600099, 0.0718442, 0.0806538, 0.0996519, 0.114362, 0.165132, 0.227662, 0.433552, 0.644098", \
          "0.0539793, 0.0574682, 0.0660117, 0.075785, 0.0836124, 0.100555, 0.112942, 0.138569, 0.157543, 0.200961, 0.25188, 0.436644, 0.644121", \
          "0.0674208, 0.0716091, 0.0819753, 0.0940204, 0.10383, 0.125331, 0.141093, 0.173176, 0.19626, 0.245718, 0.288201, 0.452412, 0.64671", \
          "0.0947693, 0.100177, 0.113665, 0.129694, 0.142951, 0.173006, 0.195495, 0.241355, 0.273529, 0.33923, 0.388135, 0.51851, 0.68422", \
          "0.120033, 0.12627, 0.142098, 0.161214, 0.177248, 0.214019, 0.242149, 0.300389, 0.341245, 0.422691, 0.48151, 0.61006, 0.750667" \
          );
        }
      }
    }
  }
}
