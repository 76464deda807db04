/* grazespan_sg13g2_nand3_1_typ_1p20V_m40C: written by `graze liberty sg13g2 typ_1p20V_m40C sg13g2_nand3_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand3_1_typ_1p20V_m40C") {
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
  nom_voltage : 1.2;
  operating_conditions ("typ_1p20V_m40C") {
    process : 1;
    temperature : -40;
    voltage : 1.2;
  }
  default_operating_conditions : "typ_1p20V_m40C";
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
      capacitance : 0.00376239;
      rise_capacitance : 0.00376239;
      fall_capacitance : 0.00376238;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0036534;
      rise_capacitance : 0.0037036;
      fall_capacitance : 0.0036032;
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00364031;
      rise_capacitance : 0.00369631;
      fall_capacitance : 0.00358431;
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
          "0.017129, 0.0189611, 0.0230243, 0.0320299, 0.0522578, 0.0752709, 0.0982456, 0.150747, 0.203229, 0.44315", \
          "0.0196561, 0.0215157, 0.025659, 0.0347761, 0.0551246, 0.0781917, 0.101192, 0.153731, 0.206197, 0.446176", \
          "0.0257167, 0.0275711, 0.0317216, 0.0409395, 0.0614344, 0.0845878, 0.107627, 0.160226, 0.21272, 0.452714", \
          "0.0379263, 0.0405167, 0.0456654, 0.0551096, 0.0756987, 0.0989464, 0.122042, 0.174713, 0.227267, 0.467319", \
          "0.0549107, 0.0591915, 0.0677077, 0.0830801, 0.108296, 0.131616, 0.15476, 0.207511, 0.260081, 0.500305", \
          "0.0767722, 0.0837351, 0.0976859, 0.123097, 0.164769, 0.199744, 0.227969, 0.281883, 0.334489, 0.574704", \
          "0.0916837, 0.100803, 0.119214, 0.153157, 0.209425, 0.256728, 0.294805, 0.363598, 0.418777, 0.659029", \
          "0.101964, 0.112801, 0.134782, 0.175582, 0.244009, 0.30188, 0.348469, 0.432501, 0.499088, 0.743484", \
          "0.116645, 0.130544, 0.158877, 0.211961, 0.30245, 0.380149, 0.443065, 0.556714, 0.646494, 0.934179", \
          "0.124842, 0.141162, 0.17455, 0.237418, 0.345572, 0.439436, 0.516045, 0.654951, 0.764814, 1.11466" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0144709, 0.0168976, 0.0224401, 0.0350893, 0.0640483, 0.0971707, 0.130309, 0.206059, 0.281672, 0.627892", \
          "0.0144808, 0.0168935, 0.0224321, 0.0351072, 0.0640394, 0.0971886, 0.13032, 0.206024, 0.281784, 0.62802", \
          "0.0149067, 0.0170851, 0.0224403, 0.0351056, 0.0640515, 0.0971639, 0.130261, 0.206028, 0.281689, 0.627898", \
          "0.0221295, 0.0234282, 0.0270146, 0.0370692, 0.0640514, 0.0971574, 0.130306, 0.206067, 0.281706, 0.62818", \
          "0.0376938, 0.0399558, 0.0445959, 0.0534379, 0.0730741, 0.100853, 0.131349, 0.206036, 0.281689, 0.627918", \
          "0.0643699, 0.0681842, 0.0757487, 0.0895076, 0.11282, 0.133908, 0.1565, 0.217527, 0.285818, 0.62798", \
          "0.0881904, 0.0934024, 0.103834, 0.122629, 0.153431, 0.179988, 0.20228, 0.251844, 0.310109, 0.628576", \
          "0.108756, 0.115106, 0.127896, 0.151157, 0.189003, 0.220845, 0.247093, 0.296775, 0.347068, 0.638518", \
          "0.14903, 0.157469, 0.174572, 0.206044, 0.257901, 0.301068, 0.335733, 0.399278, 0.451811, 0.69589", \
          "0.184513, 0.194686, 0.215241, 0.253347, 0.317078, 0.370423, 0.412901, 0.489785, 0.551625, 0.780799" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0372217, 0.0412273, 0.050213, 0.0703168, 0.115707, 0.167414, 0.219057, 0.33706, 0.454964, 0.994281", \
          "0.0381837, 0.0422954, 0.0514721, 0.0718468, 0.117494, 0.169317, 0.221016, 0.339083, 0.457021, 0.996388", \
          "0.042147, 0.0462713, 0.0555381, 0.0761823, 0.122207, 0.174235, 0.226051, 0.344249, 0.462253, 1.00171", \
          "0.0536415, 0.0576243, 0.0667427, 0.0873402, 0.133582, 0.185878, 0.237887, 0.356302, 0.474411, 1.01409", \
          "0.07644, 0.0819751, 0.0933333, 0.114973, 0.160877, 0.213151, 0.265206, 0.383861, 0.502164, 1.04217", \
          "0.108978, 0.117444, 0.134755, 0.167374, 0.224322, 0.277123, 0.328899, 0.447288, 0.565489, 1.10572", \
          "0.134507, 0.14531, 0.16754, 0.209644, 0.282675, 0.347567, 0.402505, 0.520257, 0.638202, 1.17782", \
          "0.154898, 0.167512, 0.193541, 0.243255, 0.329827, 0.406398, 0.470593, 0.594013, 0.711538, 1.25052", \
          "0.191955, 0.207651, 0.24021, 0.303037, 0.414141, 0.512855, 0.595183, 0.749897, 0.878569, 1.41592", \
          "0.22233, 0.240455, 0.278081, 0.350916, 0.481149, 0.597961, 0.695551, 0.878423, 1.0291, 1.58251" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0309875, 0.0359679, 0.0473326, 0.0732387, 0.132355, 0.19998, 0.267583, 0.422126, 0.576584, 1.28317", \
          "0.0309882, 0.035967, 0.0473334, 0.0732315, 0.132358, 0.199976, 0.26758, 0.422083, 0.576581, 1.28318", \
          "0.0309496, 0.0359456, 0.047332, 0.0732446, 0.132373, 0.199987, 0.267586, 0.422104, 0.576541, 1.28318", \
          "0.0326327, 0.0369989, 0.0474766, 0.073218, 0.132373, 0.199991, 0.267587, 0.42212, 0.576533, 1.28316", \
          "0.0469408, 0.0510406, 0.0589937, 0.079219, 0.132968, 0.199994, 0.267601, 0.422118, 0.576601, 1.2832", \
          "0.0734742, 0.0790526, 0.0904129, 0.11242, 0.155355, 0.210881, 0.271899, 0.422156, 0.576582, 1.28316", \
          "0.0971793, 0.104431, 0.119085, 0.146378, 0.195039, 0.242975, 0.295599, 0.430962, 0.577842, 1.28321", \
          "0.117143, 0.125797, 0.143325, 0.175798, 0.231785, 0.283504, 0.330812, 0.45324, 0.589983, 1.28318", \
          "0.15566, 0.16667, 0.189226, 0.231551, 0.303602, 0.366971, 0.421048, 0.530653, 0.647857, 1.28711", \
          "0.189476, 0.202294, 0.228531, 0.278545, 0.364696, 0.439614, 0.502034, 0.622782, 0.73039, 1.31666" \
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
          "0.0209692, 0.0227804, 0.0268462, 0.0359332, 0.056331, 0.0794673, 0.102532, 0.155142, 0.207679, 0.447743", \
          "0.0235478, 0.025391, 0.0295011, 0.0386517, 0.0591033, 0.0822708, 0.10534, 0.157978, 0.21051, 0.450562", \
          "0.0295919, 0.0314471, 0.0356096, 0.0448474, 0.0654067, 0.0886262, 0.111717, 0.164382, 0.216945, 0.457049", \
          "0.0432569, 0.0454179, 0.0497969, 0.0590745, 0.0797309, 0.103013, 0.126165, 0.178892, 0.231447, 0.471594", \
          "0.0645087, 0.0680404, 0.0752956, 0.0889693, 0.112431, 0.135801, 0.158973, 0.211737, 0.26436, 0.504585", \
          "0.0934541, 0.0992253, 0.111097, 0.133596, 0.172168, 0.20547, 0.232758, 0.286263, 0.338847, 0.579043", \
          "0.114257, 0.121886, 0.137643, 0.167792, 0.219815, 0.264808, 0.301538, 0.368679, 0.423271, 0.663384", \
          "0.129282, 0.13837, 0.157283, 0.193659, 0.257008, 0.312022, 0.356927, 0.438839, 0.504331, 0.74791", \
          "0.152534, 0.164228, 0.18879, 0.236333, 0.320345, 0.394253, 0.454894, 0.565603, 0.653783, 0.938777", \
          "0.167615, 0.181436, 0.210438, 0.26693, 0.36756, 0.456967, 0.530748, 0.666037, 0.773961, 1.12014" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0181936, 0.0206202, 0.0261936, 0.0389029, 0.0679358, 0.101121, 0.134252, 0.210024, 0.285814, 0.632045", \
          "0.0181959, 0.0206291, 0.0261962, 0.0389083, 0.0679037, 0.101121, 0.134293, 0.210099, 0.285789, 0.632189", \
          "0.0181774, 0.0206299, 0.0261978, 0.0389119, 0.0679118, 0.101128, 0.134289, 0.210034, 0.285785, 0.632053", \
          "0.0230953, 0.0248637, 0.0291964, 0.040145, 0.0679642, 0.101135, 0.134259, 0.210105, 0.285858, 0.632126", \
          "0.038747, 0.0409792, 0.04558, 0.0543349, 0.0756407, 0.10417, 0.135075, 0.210125, 0.28587, 0.63229", \
          "0.066129, 0.0697551, 0.0770971, 0.090604, 0.113875, 0.13536, 0.158868, 0.220635, 0.289508, 0.632206", \
          "0.0907056, 0.0957037, 0.105747, 0.124089, 0.15461, 0.181119, 0.203541, 0.254079, 0.313054, 0.63276", \
          "0.111701, 0.117889, 0.130298, 0.153007, 0.190332, 0.222026, 0.248267, 0.298142, 0.349286, 0.642439", \
          "0.15197, 0.16038, 0.177351, 0.208493, 0.259745, 0.302566, 0.336994, 0.400516, 0.452933, 0.698588", \
          "0.186598, 0.196854, 0.217557, 0.255797, 0.319222, 0.372143, 0.414494, 0.491058, 0.55275, 0.782969" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0467471, 0.0506588, 0.0595013, 0.0794618, 0.124738, 0.176408, 0.228033, 0.346014, 0.463917, 1.00323", \
          "0.0485193, 0.0525033, 0.0614753, 0.0816135, 0.127065, 0.178809, 0.230473, 0.348498, 0.46642, 1.00576", \
          "0.0535417, 0.0575613, 0.066631, 0.0869795, 0.132696, 0.184582, 0.236322, 0.354436, 0.472406, 1.01181", \
          "0.0655731, 0.0695571, 0.0786002, 0.0989924, 0.14494, 0.197028, 0.248895, 0.367177, 0.485222, 1.02477", \
          "0.0897002, 0.0944939, 0.10478, 0.125593, 0.171568, 0.223804, 0.27583, 0.394375, 0.51258, 1.0524", \
          "0.126579, 0.133743, 0.1486, 0.177477, 0.231276, 0.284385, 0.336496, 0.455271, 0.573711, 1.11426", \
          "0.154569, 0.164197, 0.183986, 0.221583, 0.288252, 0.350264, 0.405333, 0.524299, 0.642826, 1.18377", \
          "0.17564, 0.187338, 0.211358, 0.256822, 0.335963, 0.407339, 0.469106, 0.593383, 0.712057, 1.25315", \
          "0.212408, 0.227687, 0.259122, 0.318947, 0.422788, 0.514319, 0.59114, 0.739191, 0.867699, 1.41019", \
          "0.243086, 0.260939, 0.297839, 0.368509, 0.492407, 0.601697, 0.692599, 0.864276, 1.00934, 1.56743" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0309903, 0.0359645, 0.047331, 0.0732409, 0.132367, 0.19998, 0.267583, 0.422125, 0.576564, 1.28314", \
          "0.0309947, 0.0359718, 0.0473343, 0.0732409, 0.132361, 0.199962, 0.267557, 0.42212, 0.576583, 1.28313", \
          "0.0310022, 0.0359755, 0.0473372, 0.0732444, 0.132374, 0.199975, 0.267586, 0.422087, 0.576531, 1.2831", \
          "0.031131, 0.0360386, 0.0473534, 0.0732464, 0.132369, 0.199968, 0.267586, 0.422091, 0.576574, 1.28317", \
          "0.0394221, 0.0434298, 0.0529437, 0.0760589, 0.132455, 0.199995, 0.267598, 0.42213, 0.576594, 1.28314", \
          "0.0608665, 0.0658963, 0.0766626, 0.0990658, 0.14704, 0.207015, 0.270442, 0.422169, 0.576623, 1.28323", \
          "0.0839586, 0.0899456, 0.102443, 0.127314, 0.176671, 0.2297, 0.287008, 0.428491, 0.577617, 1.28323", \
          "0.10501, 0.111905, 0.126234, 0.154079, 0.206763, 0.260714, 0.312886, 0.444407, 0.586534, 1.28327", \
          "0.147133, 0.155606, 0.173435, 0.207978, 0.270298, 0.329696, 0.384134, 0.502741, 0.629232, 1.28689", \
          "0.18361, 0.193385, 0.214095, 0.254619, 0.327135, 0.393699, 0.452574, 0.575264, 0.692459, 1.3089" \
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
          "0.0226731, 0.0246063, 0.0288985, 0.0383528, 0.0592246, 0.0826683, 0.105927, 0.158813, 0.211476, 0.451897", \
          "0.025257, 0.0272038, 0.0315199, 0.0410009, 0.0619018, 0.0853527, 0.108612, 0.16149, 0.214192, 0.454606", \
          "0.0313977, 0.0333424, 0.037683, 0.0472145, 0.0681716, 0.0916475, 0.114931, 0.167843, 0.220545, 0.460957", \
          "0.0458528, 0.0478771, 0.0520655, 0.0615403, 0.0825579, 0.106072, 0.129374, 0.182319, 0.235053, 0.475498", \
          "0.0700131, 0.0732484, 0.0799463, 0.0927886, 0.115417, 0.138966, 0.162287, 0.215246, 0.26798, 0.508462", \
          "0.104075, 0.109289, 0.120148, 0.141064, 0.177709, 0.209923, 0.236556, 0.289901, 0.342619, 0.583023", \
          "0.12936, 0.136239, 0.15064, 0.178607, 0.22794, 0.271307, 0.307028, 0.372884, 0.4271, 0.667478", \
          "0.148079, 0.156317, 0.173595, 0.207347, 0.267336, 0.320307, 0.363965, 0.444259, 0.508791, 0.751992", \
          "0.178158, 0.188788, 0.211173, 0.255353, 0.334973, 0.406108, 0.464987, 0.573341, 0.660186, 0.942952", \
          "0.198923, 0.211423, 0.23796, 0.290396, 0.385805, 0.471854, 0.543517, 0.675877, 0.782081, 1.1251" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0214761, 0.0239308, 0.0295326, 0.042303, 0.0714041, 0.10463, 0.137823, 0.213735, 0.289482, 0.635979", \
          "0.0214397, 0.0239138, 0.0295267, 0.0423083, 0.0714047, 0.104621, 0.137849, 0.213728, 0.289444, 0.635944", \
          "0.0211722, 0.0237334, 0.0294525, 0.0422919, 0.0713881, 0.104637, 0.137814, 0.213673, 0.289542, 0.636", \
          "0.0247057, 0.0266939, 0.0314387, 0.0429788, 0.0713914, 0.104619, 0.137847, 0.213751, 0.28949, 0.636067", \
          "0.0399117, 0.0421154, 0.0466848, 0.0555354, 0.0779541, 0.107146, 0.138458, 0.213775, 0.289462, 0.636032", \
          "0.0675287, 0.0710488, 0.0781927, 0.091574, 0.114833, 0.1367, 0.160846, 0.223594, 0.292813, 0.636038", \
          "0.0926804, 0.0975113, 0.107227, 0.125176, 0.155457, 0.182007, 0.204389, 0.255889, 0.315684, 0.636346", \
          "0.114214, 0.120179, 0.132182, 0.15434, 0.191271, 0.222942, 0.249182, 0.299334, 0.351175, 0.64598", \
          "0.15533, 0.163472, 0.179905, 0.210361, 0.260888, 0.30352, 0.337971, 0.401364, 0.453923, 0.701416", \
          "0.190332, 0.2003, 0.220509, 0.258041, 0.320633, 0.373236, 0.41543, 0.492014, 0.553728, 0.784673" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0505898, 0.0545042, 0.0633456, 0.0833094, 0.128592, 0.180259, 0.231885, 0.349863, 0.467757, 1.00707", \
          "0.0528769, 0.05686, 0.0658356, 0.0859756, 0.131425, 0.183172, 0.234836, 0.352858, 0.470777, 1.01012", \
          "0.0585703, 0.0625893, 0.0716628, 0.0920122, 0.137734, 0.189621, 0.241355, 0.359466, 0.477433, 1.01683", \
          "0.0709557, 0.0749397, 0.0839813, 0.104378, 0.150345, 0.20243, 0.254301, 0.372582, 0.490624, 1.03017", \
          "0.0953735, 0.0997588, 0.109372, 0.129736, 0.175673, 0.227882, 0.279896, 0.398391, 0.516571, 1.05639", \
          "0.134042, 0.139897, 0.152411, 0.178065, 0.229269, 0.282128, 0.334192, 0.452935, 0.571364, 1.11164", \
          "0.164712, 0.172402, 0.188514, 0.220342, 0.280569, 0.340086, 0.394795, 0.513743, 0.632265, 1.17337", \
          "0.187558, 0.197051, 0.216758, 0.254887, 0.324435, 0.390764, 0.450435, 0.574464, 0.693059, 1.2343", \
          "0.224115, 0.237207, 0.264196, 0.315656, 0.405971, 0.487848, 0.55879, 0.701012, 0.828841, 1.37202", \
          "0.250633, 0.26669, 0.29973, 0.362572, 0.471816, 0.568799, 0.650915, 0.811111, 0.95155, 1.51001" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1635");
          values ( \
          "0.0309956, 0.0359644, 0.047328, 0.0732411, 0.132359, 0.199984, 0.267578, 0.422127, 0.576584, 1.28313", \
          "0.0309959, 0.0359718, 0.0473317, 0.0732415, 0.132356, 0.199972, 0.267557, 0.422124, 0.576544, 1.2831", \
          "0.0310012, 0.0359755, 0.0473319, 0.0732439, 0.132373, 0.199968, 0.26758, 0.422118, 0.576543, 1.28315", \
          "0.0310267, 0.0359801, 0.0473452, 0.073237, 0.132378, 0.19999, 0.267566, 0.422128, 0.576565, 1.28316", \
          "0.0352905, 0.039738, 0.050135, 0.0745717, 0.132407, 0.199984, 0.267586, 0.422133, 0.576591, 1.28309", \
          "0.0498092, 0.0549064, 0.0660599, 0.0901745, 0.142384, 0.205031, 0.269772, 0.422166, 0.576626, 1.2832", \
          "0.0676331, 0.0732707, 0.0854573, 0.110916, 0.164225, 0.222176, 0.282576, 0.427616, 0.577874, 1.28325", \
          "0.0856787, 0.0919096, 0.105197, 0.132336, 0.187206, 0.245856, 0.302804, 0.440646, 0.585618, 1.28319", \
          "0.125465, 0.132918, 0.148681, 0.179875, 0.239495, 0.300436, 0.358514, 0.48757, 0.620749, 1.28796", \
          "0.163786, 0.172129, 0.189688, 0.224711, 0.290073, 0.354355, 0.41422, 0.545124, 0.672601, 1.30845" \
          );
        }
      }
    }
  }
}
