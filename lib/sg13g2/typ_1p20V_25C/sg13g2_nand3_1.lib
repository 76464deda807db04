/* grazespan_sg13g2_nand3_1_typ_1p20V_25C: written by `graze liberty sg13g2 typ_1p20V_25C sg13g2_nand3_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand3_1_typ_1p20V_25C") {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions ("typ_1p20V_25C") {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : "typ_1p20V_25C";
  voltage_map ("VDD", 1.2);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_nand3_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
  }
  cell ("sg13g2_nand3_1") {
    area : 9.072;
    cell_footprint : "nand3";
    pin ("A") {
      direction : input;
      capacitance : 0.00374872;
      rise_capacitance : 0.00374869;
      fall_capacitance : 0.00374875;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00364817;
      rise_capacitance : 0.00369192;
      fall_capacitance : 0.00360443;
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00363336;
      rise_capacitance : 0.00368327;
      fall_capacitance : 0.00358346;
    }
    pin ("Y") {
      direction : output;
      function : "!(A*B*C)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B&C";
        sdf_cond : "B&C";
        cell_rise ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0178877, 0.0198185, 0.0241137, 0.0336197, 0.0549858, 0.0792833, 0.103548, 0.158963, 0.214338, 0.467611", \
          "0.020276, 0.0222434, 0.0266135, 0.0362511, 0.0577303, 0.0820723, 0.106371, 0.161835, 0.217219, 0.470487", \
          "0.026072, 0.0280227, 0.0323927, 0.042124, 0.06376, 0.0882016, 0.112535, 0.168043, 0.223464, 0.476838", \
          "0.0376095, 0.0403184, 0.0457209, 0.0556615, 0.0773784, 0.101913, 0.126306, 0.181896, 0.237354, 0.490757", \
          "0.05291, 0.0572983, 0.0660906, 0.082103, 0.108573, 0.133151, 0.157607, 0.213248, 0.268782, 0.52234", \
          "0.0718108, 0.0786891, 0.0926033, 0.11838, 0.161456, 0.197996, 0.227634, 0.284454, 0.340012, 0.593462", \
          "0.0842671, 0.0931072, 0.111097, 0.144763, 0.201912, 0.250824, 0.290479, 0.36259, 0.420711, 0.674273", \
          "0.0925228, 0.102925, 0.124169, 0.1641, 0.232608, 0.291776, 0.339962, 0.427574, 0.497413, 0.755141", \
          "0.103424, 0.116599, 0.143608, 0.194755, 0.283472, 0.361268, 0.425292, 0.542381, 0.635795, 0.937782", \
          "0.108416, 0.123795, 0.155408, 0.215458, 0.320304, 0.412956, 0.489709, 0.63122, 0.744699, 1.11018" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.015453, 0.018029, 0.0239022, 0.0373661, 0.0681055, 0.103317, 0.138497, 0.218939, 0.299398, 0.667286", \
          "0.0154565, 0.018033, 0.0239076, 0.0373649, 0.0680926, 0.103304, 0.138502, 0.218959, 0.299341, 0.667307", \
          "0.0159016, 0.0182168, 0.0239174, 0.0373669, 0.0681276, 0.103276, 0.138482, 0.218913, 0.299299, 0.667193", \
          "0.0234231, 0.0248319, 0.0286871, 0.0394402, 0.0681187, 0.103327, 0.138514, 0.218919, 0.299389, 0.667322", \
          "0.0392367, 0.0417259, 0.0467581, 0.0563499, 0.0774936, 0.107145, 0.139628, 0.218997, 0.299423, 0.667287", \
          "0.0656277, 0.0696632, 0.077844, 0.0928608, 0.118334, 0.141272, 0.165666, 0.230832, 0.303527, 0.667178", \
          "0.0893354, 0.094681, 0.105584, 0.125657, 0.159337, 0.188404, 0.212734, 0.26628, 0.328752, 0.667851", \
          "0.110011, 0.116468, 0.129528, 0.15384, 0.194701, 0.229617, 0.258335, 0.312464, 0.366985, 0.678303", \
          "0.151007, 0.159371, 0.176457, 0.208433, 0.26278, 0.309424, 0.347356, 0.417091, 0.474128, 0.737363", \
          "0.187451, 0.197457, 0.217777, 0.256071, 0.321415, 0.377876, 0.423969, 0.507984, 0.575755, 0.82481" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0374111, 0.0414725, 0.0505693, 0.0709356, 0.116894, 0.169243, 0.221524, 0.340986, 0.460344, 1.00631", \
          "0.0382225, 0.0423808, 0.0516689, 0.0723032, 0.118524, 0.170996, 0.223337, 0.342859, 0.462252, 1.00826", \
          "0.0418014, 0.0459708, 0.055345, 0.0762275, 0.122826, 0.175504, 0.227962, 0.34762, 0.467078, 1.0132", \
          "0.0525571, 0.056553, 0.0657368, 0.0865466, 0.133325, 0.186224, 0.238856, 0.358748, 0.478314, 1.02462", \
          "0.0730266, 0.0786519, 0.0902596, 0.112512, 0.158796, 0.211633, 0.264278, 0.384267, 0.503994, 1.05061", \
          "0.101749, 0.109996, 0.127074, 0.159837, 0.217955, 0.271724, 0.32395, 0.443566, 0.563103, 1.10964", \
          "0.124686, 0.134923, 0.156195, 0.197358, 0.270674, 0.336872, 0.39327, 0.512084, 0.631202, 1.17681", \
          "0.143359, 0.155128, 0.179625, 0.227252, 0.312747, 0.390077, 0.455554, 0.581637, 0.700153, 1.24488", \
          "0.17775, 0.192221, 0.222403, 0.281158, 0.387727, 0.485181, 0.567832, 0.725174, 0.857015, 1.39995", \
          "0.206202, 0.222866, 0.257506, 0.325058, 0.447824, 0.560897, 0.657353, 0.841247, 0.994685, 1.55664" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0321436, 0.0372389, 0.0488714, 0.0753873, 0.135909, 0.205111, 0.274308, 0.432491, 0.590577, 1.31381", \
          "0.0321394, 0.0372369, 0.0488649, 0.075392, 0.135908, 0.205119, 0.274307, 0.432466, 0.590561, 1.31382", \
          "0.0320844, 0.0372053, 0.0488656, 0.0753944, 0.135915, 0.205114, 0.274311, 0.432489, 0.590566, 1.3138", \
          "0.0342509, 0.0386443, 0.0492326, 0.0753441, 0.135922, 0.205125, 0.274315, 0.432497, 0.590591, 1.31383", \
          "0.0489826, 0.0533823, 0.0618557, 0.0823955, 0.136903, 0.205133, 0.274324, 0.432488, 0.590555, 1.31373", \
          "0.0744644, 0.0803486, 0.0925711, 0.116248, 0.161436, 0.217945, 0.2799, 0.432467, 0.590598, 1.31382", \
          "0.0973559, 0.104765, 0.119978, 0.149099, 0.201545, 0.25216, 0.305997, 0.443545, 0.592818, 1.31388", \
          "0.117237, 0.125774, 0.143411, 0.177237, 0.237354, 0.293079, 0.342999, 0.468055, 0.607112, 1.31382", \
          "0.156664, 0.167252, 0.189034, 0.231165, 0.306356, 0.374453, 0.432848, 0.549732, 0.670222, 1.32011", \
          "0.191951, 0.204138, 0.229322, 0.27781, 0.364975, 0.444188, 0.511419, 0.641706, 0.756291, 1.3546" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A&C";
        sdf_cond : "A&C";
        cell_rise ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0220733, 0.0239835, 0.0282726, 0.0378571, 0.0593779, 0.0838, 0.10814, 0.163654, 0.219119, 0.472552", \
          "0.0245094, 0.0264496, 0.0307898, 0.040444, 0.0620292, 0.0864632, 0.110817, 0.166378, 0.221828, 0.475238", \
          "0.0302491, 0.0322073, 0.0365937, 0.0463392, 0.0680277, 0.0925286, 0.116913, 0.172488, 0.227946, 0.481444", \
          "0.0432844, 0.0455502, 0.0501426, 0.0599253, 0.0817045, 0.106279, 0.130712, 0.186358, 0.241854, 0.495336", \
          "0.0629192, 0.0665728, 0.0740899, 0.0883528, 0.112999, 0.137645, 0.162102, 0.217785, 0.273279, 0.52685", \
          "0.0886065, 0.0943724, 0.10635, 0.129328, 0.169265, 0.204073, 0.232722, 0.289133, 0.344625, 0.598147", \
          "0.106569, 0.114034, 0.12959, 0.159732, 0.212761, 0.259336, 0.29759, 0.367984, 0.425475, 0.678896", \
          "0.119321, 0.128107, 0.146521, 0.182352, 0.246023, 0.302375, 0.348851, 0.434309, 0.50295, 0.759813", \
          "0.138543, 0.149671, 0.173153, 0.219099, 0.301731, 0.375904, 0.437647, 0.551732, 0.643485, 0.942681", \
          "0.150507, 0.163526, 0.191008, 0.244989, 0.342655, 0.431022, 0.505034, 0.642925, 0.754356, 1.11595" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0196384, 0.0222129, 0.0281363, 0.0416361, 0.0724757, 0.107741, 0.142976, 0.223521, 0.303989, 0.671935", \
          "0.0196307, 0.0222174, 0.0281391, 0.0416423, 0.0724745, 0.107707, 0.142987, 0.223526, 0.304017, 0.671955", \
          "0.0196209, 0.0222248, 0.0281428, 0.04163, 0.0724915, 0.107746, 0.142994, 0.223534, 0.303938, 0.672061", \
          "0.0247906, 0.026676, 0.0312997, 0.0429429, 0.0724934, 0.107759, 0.142982, 0.22348, 0.303947, 0.672057", \
          "0.0410197, 0.0434156, 0.0483319, 0.0577084, 0.0805325, 0.110933, 0.143802, 0.223547, 0.303972, 0.672053", \
          "0.068471, 0.0723393, 0.080191, 0.0947902, 0.119986, 0.143239, 0.168406, 0.234641, 0.307714, 0.672084", \
          "0.0927986, 0.0980059, 0.108593, 0.128179, 0.161258, 0.190084, 0.214354, 0.26898, 0.332073, 0.672618", \
          "0.113611, 0.119928, 0.132803, 0.156705, 0.196953, 0.231596, 0.260155, 0.314385, 0.36964, 0.682692", \
          "0.153827, 0.162249, 0.179344, 0.211345, 0.265432, 0.311783, 0.349409, 0.418924, 0.475751, 0.740793", \
          "0.188777, 0.198942, 0.219583, 0.258221, 0.323927, 0.38034, 0.426205, 0.510113, 0.577488, 0.827457" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0471146, 0.0510771, 0.0600367, 0.0802531, 0.126101, 0.178407, 0.230666, 0.350104, 0.469463, 1.01541", \
          "0.0486804, 0.0527221, 0.0618161, 0.0822152, 0.128238, 0.180629, 0.232931, 0.352412, 0.471785, 1.01776", \
          "0.0532521, 0.0573309, 0.0665283, 0.0871452, 0.133447, 0.185984, 0.238366, 0.357948, 0.477362, 1.02343", \
          "0.0641474, 0.0681925, 0.0773695, 0.0980514, 0.144597, 0.197337, 0.249856, 0.369597, 0.489105, 1.03532", \
          "0.0851332, 0.0901137, 0.100771, 0.122286, 0.168873, 0.221775, 0.274463, 0.394501, 0.514174, 1.06068", \
          "0.115231, 0.1226, 0.137894, 0.167657, 0.223055, 0.277371, 0.330112, 0.450334, 0.570225, 1.11735", \
          "0.137695, 0.147275, 0.167075, 0.205106, 0.27322, 0.336829, 0.393392, 0.513917, 0.633837, 1.18123", \
          "0.155477, 0.166749, 0.190082, 0.234943, 0.314641, 0.387407, 0.450607, 0.577743, 0.697728, 1.24512", \
          "0.18932, 0.203366, 0.232516, 0.288922, 0.389762, 0.481052, 0.558678, 0.709485, 0.84088, 1.3901", \
          "0.218818, 0.234947, 0.268512, 0.333597, 0.450718, 0.557252, 0.64763, 0.820905, 0.96852, 1.53559" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0321505, 0.037239, 0.048871, 0.075389, 0.135907, 0.205112, 0.27431, 0.432461, 0.590578, 1.3138", \
          "0.03215, 0.0372427, 0.0488753, 0.0753915, 0.135912, 0.205119, 0.274288, 0.43249, 0.590563, 1.31383", \
          "0.0321605, 0.0372483, 0.0488772, 0.075393, 0.135915, 0.20512, 0.274293, 0.432451, 0.590551, 1.31372", \
          "0.0324073, 0.0373975, 0.0489127, 0.0753922, 0.13592, 0.205112, 0.274306, 0.432495, 0.590585, 1.31381", \
          "0.0421298, 0.0463025, 0.0557889, 0.0790873, 0.136264, 0.205132, 0.274301, 0.432471, 0.590579, 1.31377", \
          "0.0649378, 0.0700508, 0.0810599, 0.104088, 0.153012, 0.213757, 0.278229, 0.432505, 0.590572, 1.31386", \
          "0.088775, 0.0947387, 0.107382, 0.132986, 0.184215, 0.238783, 0.29688, 0.440596, 0.592495, 1.31388", \
          "0.110296, 0.116964, 0.131128, 0.159597, 0.214609, 0.27094, 0.324791, 0.458556, 0.603067, 1.31377", \
          "0.15206, 0.1602, 0.177438, 0.212002, 0.276839, 0.339678, 0.397048, 0.520834, 0.649923, 1.31945", \
          "0.18723, 0.196662, 0.216896, 0.256954, 0.331239, 0.401644, 0.464237, 0.594209, 0.716728, 1.34504" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A&B";
        sdf_cond : "A&B";
        cell_rise ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0239744, 0.026017, 0.0305552, 0.0405407, 0.0625762, 0.0873032, 0.111841, 0.167661, 0.223269, 0.476983", \
          "0.026406, 0.0284638, 0.033027, 0.0430405, 0.0651021, 0.0898447, 0.114395, 0.170215, 0.225828, 0.47958", \
          "0.0322334, 0.0342915, 0.0388783, 0.0489461, 0.0710697, 0.0958425, 0.120411, 0.176252, 0.23187, 0.48565", \
          "0.0460734, 0.0481857, 0.0526077, 0.0626194, 0.084803, 0.109624, 0.134212, 0.190091, 0.245697, 0.499543", \
          "0.0687387, 0.0720906, 0.0790486, 0.0924642, 0.116242, 0.141087, 0.165693, 0.221576, 0.277198, 0.531018", \
          "0.0995036, 0.104755, 0.115761, 0.137192, 0.175192, 0.20886, 0.236804, 0.293055, 0.348681, 0.602398", \
          "0.121755, 0.128545, 0.142844, 0.170937, 0.221322, 0.266217, 0.303493, 0.372496, 0.429615, 0.683243", \
          "0.138062, 0.146083, 0.162983, 0.196373, 0.256838, 0.311147, 0.356365, 0.44006, 0.507765, 0.764251", \
          "0.164008, 0.174143, 0.195621, 0.238407, 0.316844, 0.388312, 0.448292, 0.559994, 0.650329, 0.947165", \
          "0.181791, 0.193607, 0.218733, 0.268858, 0.361462, 0.446548, 0.518463, 0.653359, 0.763035, 1.12129" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.023399, 0.0260081, 0.0319627, 0.0455188, 0.0764159, 0.111738, 0.147024, 0.227643, 0.308096, 0.67637", \
          "0.0233665, 0.0259826, 0.0319477, 0.0455078, 0.0764269, 0.111722, 0.146988, 0.227605, 0.308161, 0.676276", \
          "0.0230715, 0.0257873, 0.0318623, 0.0454977, 0.07641, 0.111709, 0.147026, 0.227615, 0.308163, 0.676364", \
          "0.0267658, 0.0288951, 0.0339434, 0.0462237, 0.0764126, 0.111732, 0.147025, 0.227641, 0.308181, 0.676207", \
          "0.0427069, 0.0450264, 0.0498661, 0.0592964, 0.0832847, 0.114403, 0.14767, 0.227643, 0.308118, 0.676385", \
          "0.0708144, 0.0745318, 0.0821058, 0.0964098, 0.12139, 0.144983, 0.170895, 0.238011, 0.311479, 0.676397", \
          "0.0958624, 0.100847, 0.111068, 0.130157, 0.162825, 0.191574, 0.215688, 0.271481, 0.335125, 0.676805", \
          "0.117175, 0.123243, 0.135732, 0.159069, 0.198738, 0.233057, 0.261601, 0.315991, 0.372085, 0.686345", \
          "0.157895, 0.166049, 0.182669, 0.214045, 0.26758, 0.313547, 0.351066, 0.420438, 0.477334, 0.743958", \
          "0.192849, 0.202702, 0.222888, 0.260937, 0.326032, 0.382235, 0.427999, 0.511565, 0.579102, 0.830089" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0510166, 0.0549808, 0.0639372, 0.0841599, 0.130008, 0.182316, 0.234579, 0.354011, 0.473365, 1.0193", \
          "0.0531052, 0.0571456, 0.06624, 0.086642, 0.132662, 0.185049, 0.237355, 0.356835, 0.476208, 1.02219", \
          "0.0582879, 0.0623665, 0.071567, 0.0921864, 0.138494, 0.191026, 0.243407, 0.362984, 0.482403, 1.02847", \
          "0.0694141, 0.0734587, 0.0826303, 0.103315, 0.149876, 0.202621, 0.25514, 0.37489, 0.494388, 1.0406", \
          "0.0904962, 0.0950267, 0.104971, 0.12586, 0.17241, 0.225298, 0.277957, 0.397936, 0.517594, 1.06407", \
          "0.121506, 0.127579, 0.140517, 0.166936, 0.219509, 0.273544, 0.326259, 0.446488, 0.566388, 1.11337", \
          "0.144328, 0.152243, 0.168804, 0.20146, 0.263131, 0.324042, 0.380057, 0.500791, 0.620739, 1.1683", \
          "0.160751, 0.170367, 0.190328, 0.229018, 0.299786, 0.36742, 0.428353, 0.555236, 0.675219, 1.22293", \
          "0.187929, 0.200681, 0.226983, 0.277417, 0.367089, 0.449415, 0.521177, 0.66573, 0.796072, 1.34642", \
          "0.210496, 0.225494, 0.256508, 0.316089, 0.421662, 0.517317, 0.599333, 0.760846, 0.903334, 1.4706" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0321513, 0.0372432, 0.0488728, 0.0753911, 0.135913, 0.205118, 0.274303, 0.432475, 0.590535, 1.31382", \
          "0.032148, 0.0372424, 0.048874, 0.0753889, 0.135906, 0.205117, 0.274291, 0.432491, 0.590546, 1.31381", \
          "0.0321581, 0.0372456, 0.048871, 0.0753876, 0.135909, 0.20512, 0.274292, 0.432451, 0.590541, 1.31373", \
          "0.0322029, 0.0372779, 0.0488895, 0.0753959, 0.135919, 0.205119, 0.274315, 0.432454, 0.590576, 1.31382", \
          "0.0375773, 0.0420299, 0.0525237, 0.0773008, 0.135985, 0.205127, 0.274327, 0.432502, 0.590589, 1.31381", \
          "0.053582, 0.0586671, 0.0699818, 0.0945286, 0.147731, 0.211435, 0.277354, 0.432552, 0.590615, 1.31386", \
          "0.0732554, 0.0788304, 0.0909507, 0.116665, 0.171029, 0.230375, 0.291799, 0.439556, 0.59267, 1.31374", \
          "0.0932595, 0.099248, 0.112176, 0.139114, 0.19494, 0.255176, 0.313725, 0.45394, 0.601813, 1.31389", \
          "0.137204, 0.143908, 0.158355, 0.188306, 0.248168, 0.310739, 0.370776, 0.504108, 0.640078, 1.32064", \
          "0.177128, 0.184609, 0.200544, 0.233644, 0.298505, 0.364448, 0.426491, 0.562365, 0.694624, 1.34377" \
          );
        }
      }
    }
  }
}
