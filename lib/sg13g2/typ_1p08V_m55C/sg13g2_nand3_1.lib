/* grazespan_sg13g2_nand3_1_typ_1p08V_m55C: written by `graze liberty sg13g2 typ_1p08V_m55C sg13g2_nand3_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand3_1_typ_1p08V_m55C") {
  /* model extrapolation: typ_1p08V_m55C lies at -55 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.08;
  operating_conditions ("typ_1p08V_m55C") {
    process : 1;
    temperature : -55;
    voltage : 1.08;
  }
  default_operating_conditions : "typ_1p08V_m55C";
  voltage_map ("VDD", 1.08);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_nand3_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.0715, 0.1175, 0.1635");
  }
  cell ("sg13g2_nand3_1") {
    area : 9.072;
    cell_footprint : "nand3";
    pin ("A") {
      direction : input;
      capacitance : 0.00371989;
      rise_capacitance : 0.00372008;
      fall_capacitance : 0.0037197;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00359879;
      rise_capacitance : 0.00365684;
      fall_capacitance : 0.00354074;
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00358448;
      rise_capacitance : 0.00364932;
      fall_capacitance : 0.00351964;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0208434, 0.0230584, 0.0279972, 0.0390043, 0.0638269, 0.0920992, 0.120339, 0.249387, 0.396906, 0.544394", \
          "0.0235896, 0.0258586, 0.0308877, 0.042014, 0.0669377, 0.0952637, 0.12352, 0.252604, 0.400113, 0.547591", \
          "0.0300622, 0.0323496, 0.0374383, 0.0487058, 0.0737949, 0.102192, 0.130508, 0.259642, 0.407189, 0.554653", \
          "0.0449235, 0.0475428, 0.052644, 0.0639403, 0.0891923, 0.117697, 0.146084, 0.275346, 0.422913, 0.570452", \
          "0.0687853, 0.0732386, 0.0820312, 0.0977595, 0.124262, 0.152852, 0.181283, 0.310707, 0.45833, 0.605908", \
          "0.103352, 0.110978, 0.126034, 0.152889, 0.196098, 0.231946, 0.261207, 0.390676, 0.538366, 0.685906", \
          "0.14943, 0.162332, 0.187943, 0.23389, 0.307775, 0.36864, 0.417047, 0.57211, 0.719806, 0.867259", \
          "0.181515, 0.198836, 0.233504, 0.296265, 0.398061, 0.482005, 0.548681, 0.760065, 0.925001, 1.07259", \
          "0.203926, 0.224825, 0.26683, 0.343573, 0.469202, 0.573233, 0.655898, 0.917462, 1.11973, 1.27795" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0176138, 0.0205516, 0.0272631, 0.0426048, 0.0776949, 0.11785, 0.157994, 0.341501, 0.551399, 0.761269", \
          "0.0176193, 0.0205437, 0.0272612, 0.0426037, 0.0776868, 0.117835, 0.157996, 0.341542, 0.551322, 0.761163", \
          "0.0176269, 0.0205583, 0.0272701, 0.0426046, 0.0776954, 0.117831, 0.158003, 0.341467, 0.551373, 0.761176", \
          "0.0220396, 0.0240643, 0.0292977, 0.0429758, 0.0776847, 0.117856, 0.15799, 0.341509, 0.551366, 0.761194", \
          "0.0385393, 0.0407568, 0.0453452, 0.0545498, 0.0818614, 0.118513, 0.157988, 0.341544, 0.551388, 0.761096", \
          "0.0687197, 0.0722596, 0.0793881, 0.0925738, 0.115563, 0.141528, 0.1725, 0.341744, 0.551438, 0.761311", \
          "0.121956, 0.128244, 0.140563, 0.162407, 0.198135, 0.228973, 0.254916, 0.380251, 0.561665, 0.762184", \
          "0.170258, 0.179229, 0.196832, 0.227676, 0.276594, 0.31725, 0.350454, 0.467037, 0.616949, 0.792895", \
          "0.212135, 0.223401, 0.24557, 0.284817, 0.346164, 0.396115, 0.436274, 0.57079, 0.699343, 0.853721" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0506243, 0.0560028, 0.0680999, 0.0952772, 0.156802, 0.226971, 0.297078, 0.617387, 0.983559, 1.34972", \
          "0.0514356, 0.0569576, 0.0692992, 0.0967791, 0.158577, 0.228863, 0.299024, 0.619427, 0.985627, 1.35181", \
          "0.0553423, 0.0609355, 0.0734643, 0.101328, 0.163582, 0.234093, 0.304376, 0.624971, 0.991243, 1.35745", \
          "0.0671544, 0.0726714, 0.0851622, 0.113179, 0.175843, 0.246689, 0.317186, 0.638168, 1.00457, 1.37084", \
          "0.0960251, 0.102226, 0.114773, 0.142393, 0.205056, 0.276095, 0.346743, 0.66826, 1.03497, 1.40135", \
          "0.142695, 0.152339, 0.17189, 0.208531, 0.273824, 0.344521, 0.415142, 0.736788, 1.10361, 1.47025", \
          "0.211087, 0.226613, 0.25795, 0.315902, 0.414193, 0.50047, 0.573362, 0.893878, 1.26055, 1.62695", \
          "0.264761, 0.285269, 0.326812, 0.403773, 0.533581, 0.645788, 0.738648, 1.07319, 1.43908, 1.80527", \
          "0.307105, 0.331579, 0.381367, 0.474197, 0.631066, 0.766027, 0.876957, 1.25403, 1.61865, 1.98431" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0413179, 0.0479887, 0.0632297, 0.0979763, 0.177304, 0.268014, 0.3587, 0.77325, 1.24729, 1.72129", \
          "0.0413157, 0.0479896, 0.0632313, 0.0979776, 0.177303, 0.268012, 0.358703, 0.773267, 1.24727, 1.72129", \
          "0.0413142, 0.0479887, 0.0632281, 0.097976, 0.177306, 0.268006, 0.358712, 0.773273, 1.24729, 1.72129", \
          "0.041045, 0.0478405, 0.0632032, 0.0979817, 0.177309, 0.268013, 0.358713, 0.773267, 1.24729, 1.72121", \
          "0.0513238, 0.0561894, 0.0683168, 0.099231, 0.177317, 0.268026, 0.358717, 0.773284, 1.24727, 1.7213", \
          "0.0818174, 0.0877607, 0.100165, 0.124739, 0.187307, 0.270141, 0.358686, 0.773309, 1.2473, 1.72126", \
          "0.137189, 0.146121, 0.164036, 0.197445, 0.25799, 0.320417, 0.391482, 0.773986, 1.24733, 1.72132", \
          "0.187003, 0.199178, 0.223316, 0.266884, 0.34091, 0.408994, 0.46989, 0.802112, 1.24903, 1.72133", \
          "0.229227, 0.244347, 0.274197, 0.327533, 0.415366, 0.492969, 0.560039, 0.858345, 1.2717, 1.72405" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0251962, 0.0274087, 0.0323888, 0.043538, 0.0686079, 0.0970527, 0.125416, 0.2547, 0.402326, 0.549932", \
          "0.02802, 0.0302665, 0.0352885, 0.0464932, 0.0716099, 0.10008, 0.12845, 0.257754, 0.405403, 0.552964", \
          "0.0345533, 0.036822, 0.0419018, 0.0532052, 0.0784185, 0.106939, 0.135332, 0.264686, 0.412351, 0.559924", \
          "0.0497723, 0.0520347, 0.0571438, 0.068518, 0.0938622, 0.122456, 0.150891, 0.280339, 0.427992, 0.575594", \
          "0.0780157, 0.0817034, 0.0892214, 0.103267, 0.12904, 0.157693, 0.18617, 0.315709, 0.463435, 0.611056", \
          "0.120376, 0.126622, 0.139359, 0.163116, 0.203151, 0.237381, 0.266255, 0.395803, 0.54349, 0.691149", \
          "0.179882, 0.190424, 0.212054, 0.252515, 0.320671, 0.378528, 0.42523, 0.577405, 0.725105, 0.872588", \
          "0.223483, 0.237777, 0.267152, 0.322556, 0.416413, 0.496125, 0.560345, 0.767109, 0.930425, 1.07798", \
          "0.255258, 0.272623, 0.308479, 0.376396, 0.492275, 0.591091, 0.670669, 0.926325, 1.12616, 1.28344" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0216298, 0.0245785, 0.0313154, 0.0467276, 0.0818994, 0.122106, 0.162284, 0.345924, 0.555847, 0.765719", \
          "0.0216327, 0.0245748, 0.0313192, 0.0467283, 0.081899, 0.122105, 0.162271, 0.345945, 0.555937, 0.765874", \
          "0.0216252, 0.0245829, 0.0313281, 0.0467295, 0.0819019, 0.122079, 0.162285, 0.345951, 0.555919, 0.765771", \
          "0.0239331, 0.0263864, 0.0323016, 0.0468314, 0.0818991, 0.122119, 0.16228, 0.345966, 0.555805, 0.765875", \
          "0.0388046, 0.0410982, 0.045768, 0.0561665, 0.0850818, 0.122544, 0.162339, 0.345998, 0.555792, 0.765744", \
          "0.0683271, 0.0719475, 0.0792083, 0.0927048, 0.116141, 0.143628, 0.175514, 0.346027, 0.555939, 0.765902", \
          "0.121507, 0.12769, 0.139944, 0.16194, 0.198088, 0.22926, 0.25544, 0.383079, 0.565833, 0.766698", \
          "0.170367, 0.179151, 0.196451, 0.227155, 0.276224, 0.317178, 0.350721, 0.468293, 0.619832, 0.796502", \
          "0.212606, 0.223719, 0.245601, 0.284414, 0.345695, 0.395958, 0.436299, 0.571246, 0.701192, 0.856598" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0628221, 0.0680908, 0.0800294, 0.107053, 0.168468, 0.238599, 0.308687, 0.628964, 0.99512, 1.36128", \
          "0.0646409, 0.0699989, 0.0820857, 0.109299, 0.17089, 0.241099, 0.311223, 0.631566, 0.997744, 1.36392", \
          "0.0699271, 0.0753488, 0.0875842, 0.115066, 0.176961, 0.247313, 0.317516, 0.637992, 1.00422, 1.37041", \
          "0.0834015, 0.0888078, 0.101068, 0.128692, 0.190909, 0.261502, 0.331846, 0.652587, 1.0189, 1.38513", \
          "0.113539, 0.118935, 0.131093, 0.158628, 0.220956, 0.291742, 0.362272, 0.683428, 1.04994, 1.41627", \
          "0.167347, 0.175166, 0.191607, 0.224463, 0.288483, 0.35935, 0.429979, 0.751714, 1.11871, 1.48534", \
          "0.250829, 0.263728, 0.290115, 0.340076, 0.428429, 0.510634, 0.583597, 0.90584, 1.27313, 1.64002", \
          "0.315728, 0.333725, 0.370238, 0.438363, 0.554628, 0.657535, 0.745298, 1.08011, 1.44777, 1.81482", \
          "0.365157, 0.387603, 0.433086, 0.517625, 0.660078, 0.783343, 0.886075, 1.25413, 1.62246, 1.98978" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0413234, 0.0479889, 0.063229, 0.097972, 0.177296, 0.268012, 0.358708, 0.773275, 1.24725, 1.72122", \
          "0.0413256, 0.0479913, 0.0632296, 0.0979801, 0.177299, 0.268008, 0.358693, 0.773246, 1.24723, 1.7212", \
          "0.0413284, 0.0479962, 0.0632338, 0.0979809, 0.177304, 0.268017, 0.358702, 0.773279, 1.24728, 1.72129", \
          "0.041338, 0.0480021, 0.0632373, 0.0979784, 0.17731, 0.268019, 0.358704, 0.773283, 1.24726, 1.7212", \
          "0.044545, 0.0505556, 0.0646117, 0.0980811, 0.177304, 0.268023, 0.358716, 0.77328, 1.24728, 1.72121", \
          "0.0644344, 0.070647, 0.0841279, 0.112452, 0.182608, 0.26893, 0.358736, 0.773309, 1.24728, 1.72124", \
          "0.109119, 0.11713, 0.133744, 0.166565, 0.231469, 0.302601, 0.38028, 0.77369, 1.24735, 1.72127", \
          "0.155585, 0.165682, 0.186283, 0.22529, 0.297002, 0.368862, 0.437111, 0.793392, 1.24855, 1.72133", \
          "0.198204, 0.210279, 0.234701, 0.280139, 0.360106, 0.436404, 0.506838, 0.834158, 1.26497, 1.72343" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0270871, 0.0294474, 0.0347051, 0.0463064, 0.0719548, 0.100773, 0.129375, 0.259205, 0.407118, 0.554863", \
          "0.0298869, 0.0322597, 0.0375382, 0.0491567, 0.0748279, 0.103656, 0.132253, 0.262088, 0.409998, 0.557708", \
          "0.0365007, 0.0388786, 0.0441801, 0.0558489, 0.0815693, 0.110425, 0.13903, 0.268903, 0.416799, 0.564559", \
          "0.0519983, 0.0543196, 0.05957, 0.0712474, 0.0970417, 0.125936, 0.154573, 0.284479, 0.432438, 0.580182", \
          "0.0829965, 0.0863863, 0.0933702, 0.106647, 0.132356, 0.161277, 0.189935, 0.319897, 0.467852, 0.615584", \
          "0.130692, 0.136334, 0.147976, 0.170106, 0.208253, 0.241442, 0.270158, 0.40006, 0.547987, 0.695694", \
          "0.199784, 0.209227, 0.228803, 0.266146, 0.330671, 0.386421, 0.431864, 0.581841, 0.729695, 0.877298", \
          "0.252086, 0.264844, 0.2914, 0.342436, 0.431006, 0.507686, 0.570044, 0.773151, 0.935152, 1.08277", \
          "0.291186, 0.30672, 0.339097, 0.401694, 0.510993, 0.605895, 0.683142, 0.934085, 1.13182, 1.28833" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0251446, 0.0281311, 0.0349332, 0.0504027, 0.0856517, 0.125915, 0.166153, 0.349949, 0.55999, 0.769942", \
          "0.0251336, 0.0281158, 0.0349258, 0.0503992, 0.0856464, 0.125915, 0.166146, 0.349925, 0.559977, 0.769896", \
          "0.0250055, 0.028031, 0.0348774, 0.0503971, 0.0856526, 0.12589, 0.166152, 0.349947, 0.559864, 0.769807", \
          "0.0261835, 0.0288716, 0.03519, 0.0502573, 0.0856513, 0.125903, 0.16616, 0.349929, 0.559973, 0.769968", \
          "0.0397068, 0.0419926, 0.0465927, 0.0579491, 0.0880734, 0.126165, 0.166179, 0.349897, 0.559845, 0.76987", \
          "0.0686499, 0.0722463, 0.0795033, 0.0930687, 0.116877, 0.145565, 0.178095, 0.35003, 0.559945, 0.770001", \
          "0.121454, 0.127529, 0.139585, 0.161531, 0.197934, 0.229408, 0.25563, 0.38561, 0.569077, 0.77057", \
          "0.170695, 0.179149, 0.196048, 0.22642, 0.275564, 0.316815, 0.350579, 0.469288, 0.622302, 0.799859", \
          "0.21351, 0.224174, 0.245464, 0.283647, 0.344824, 0.395285, 0.435827, 0.57149, 0.702707, 0.859028" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0674696, 0.072737, 0.0846814, 0.111708, 0.173126, 0.243251, 0.313332, 0.633613, 0.999773, 1.36593", \
          "0.0699284, 0.0752885, 0.0873863, 0.114605, 0.176193, 0.246404, 0.316524, 0.636855, 1.00304, 1.36921", \
          "0.0761666, 0.0815881, 0.093827, 0.121317, 0.183219, 0.253576, 0.323773, 0.644239, 1.01047, 1.37665", \
          "0.0905725, 0.0959784, 0.10824, 0.135862, 0.198104, 0.268696, 0.339047, 0.659784, 1.02611, 1.39234", \
          "0.121003, 0.126333, 0.138478, 0.165996, 0.22831, 0.299101, 0.36962, 0.690778, 1.05729, 1.42362", \
          "0.176724, 0.183462, 0.198078, 0.228753, 0.291855, 0.362656, 0.433257, 0.754917, 1.12174, 1.48823", \
          "0.267199, 0.277387, 0.298765, 0.341136, 0.421566, 0.501009, 0.573754, 0.895764, 1.26308, 1.63008", \
          "0.340641, 0.354843, 0.384225, 0.440644, 0.541792, 0.636539, 0.720662, 1.05429, 1.42182, 1.7889", \
          "0.397011, 0.415051, 0.452184, 0.522517, 0.644825, 0.755164, 0.850551, 1.2121, 1.58057, 1.94779" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0413235, 0.0479915, 0.0632253, 0.0979729, 0.177298, 0.268011, 0.358707, 0.773272, 1.24722, 1.72121", \
          "0.0413206, 0.0479908, 0.0632318, 0.0979778, 0.177299, 0.268015, 0.358699, 0.773258, 1.24726, 1.72127", \
          "0.0413241, 0.0479929, 0.0632328, 0.0979814, 0.177306, 0.268008, 0.358711, 0.77327, 1.24726, 1.7212", \
          "0.0413357, 0.0480022, 0.0632377, 0.0979831, 0.177303, 0.268012, 0.358698, 0.773284, 1.24726, 1.72129", \
          "0.0423529, 0.0487238, 0.06343, 0.0980024, 0.177307, 0.268008, 0.358713, 0.773279, 1.24729, 1.72125", \
          "0.0548963, 0.0614157, 0.0757602, 0.10668, 0.180538, 0.268491, 0.358739, 0.773292, 1.24731, 1.72131", \
          "0.0867511, 0.0944682, 0.111098, 0.145495, 0.216508, 0.29402, 0.375562, 0.773846, 1.24731, 1.72135", \
          "0.124497, 0.133735, 0.15313, 0.191441, 0.266625, 0.345284, 0.420675, 0.791343, 1.24926, 1.72133", \
          "0.161608, 0.172455, 0.194811, 0.237619, 0.317508, 0.398473, 0.475394, 0.825531, 1.2649, 1.72465" \
          );
        }
      }
    }
  }
}
