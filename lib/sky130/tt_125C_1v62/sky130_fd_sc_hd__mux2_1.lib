/* grazespan_sky130_fd_sc_hd__mux2_1_tt_125C_1v62: written by `graze liberty sky130 tt_125C_1v62 sky130_fd_sc_hd__mux2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__mux2_1_tt_125C_1v62") {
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
  nom_voltage : 1.62;
  operating_conditions ("tt_125C_1v62") {
    process : 1;
    temperature : 125;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_125C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__mux2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
    index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
  }
  cell ("sky130_fd_sc_hd__mux2_1") {
    area : 11.260800000;
    cell_footprint : "sky130_fd_sc_hd__mux2";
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
    pin ("A0") {
      direction : input;
      capacitance : 0.00181266;
      rise_capacitance : 0.00181306;
      fall_capacitance : 0.00181225;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00219834;
      rise_capacitance : 0.00219868;
      fall_capacitance : 0.00219801;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00414286;
      rise_capacitance : 0.00414663;
      fall_capacitance : 0.00413909;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A0&!S) | (A1&S)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S";
        sdf_cond : "!S";
        cell_rise ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.117109, 0.120647, 0.124009, 0.137077, 0.161927, 0.209705, 0.304289, 0.502599, 0.925667", \
          "0.119394, 0.12293, 0.126292, 0.139359, 0.164194, 0.211981, 0.30657, 0.504878, 0.92794", \
          "0.124534, 0.128073, 0.131435, 0.144503, 0.169283, 0.217078, 0.311685, 0.509993, 0.93305", \
          "0.136067, 0.139604, 0.142966, 0.156026, 0.18069, 0.228467, 0.323087, 0.521439, 0.944511", \
          "0.162371, 0.165891, 0.169239, 0.182239, 0.206575, 0.254266, 0.348902, 0.547378, 0.970554", \
          "0.213488, 0.217183, 0.220673, 0.234124, 0.258833, 0.305557, 0.40031, 0.598819, 1.02216", \
          "0.252713, 0.256692, 0.260437, 0.274602, 0.300065, 0.347423, 0.442829, 0.641408, 1.06474", \
          "0.281508, 0.285833, 0.289857, 0.304892, 0.331217, 0.379105, 0.474716, 0.673964, 1.09723", \
          "0.353716, 0.359347, 0.364571, 0.383691, 0.415015, 0.46657, 0.564574, 0.763566, 1.18782" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.040475, 0.0436256, 0.0466527, 0.0592907, 0.0857776, 0.143655, 0.272706, 0.556673, 1.16811", \
          "0.0404641, 0.0436412, 0.0466639, 0.0592535, 0.0857683, 0.143645, 0.272729, 0.556668, 1.16807", \
          "0.0404797, 0.0436316, 0.0466282, 0.0592938, 0.0857509, 0.143657, 0.272708, 0.556675, 1.16806", \
          "0.040461, 0.0436197, 0.0466654, 0.0593401, 0.0858145, 0.143681, 0.272722, 0.556675, 1.16812", \
          "0.0406612, 0.0437868, 0.0468845, 0.0595437, 0.0860211, 0.143798, 0.272745, 0.556703, 1.16811", \
          "0.0458027, 0.0487711, 0.0516577, 0.0637332, 0.0892478, 0.145539, 0.273264, 0.556712, 1.16807", \
          "0.0527844, 0.0556084, 0.0583575, 0.0696743, 0.0941237, 0.149406, 0.275474, 0.55705, 1.16814", \
          "0.0594043, 0.0622244, 0.064947, 0.0758646, 0.0991701, 0.152524, 0.277506, 0.558163, 1.16821", \
          "0.082047, 0.085646, 0.089027, 0.100915, 0.122787, 0.169805, 0.285364, 0.561104, 1.17065" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.297606, 0.302053, 0.306223, 0.321787, 0.34826, 0.391508, 0.462363, 0.585285, 0.820358", \
          "0.299328, 0.303778, 0.307946, 0.323522, 0.349995, 0.393261, 0.464123, 0.587047, 0.82213", \
          "0.302759, 0.307212, 0.311379, 0.326941, 0.353428, 0.396704, 0.467572, 0.5905, 0.825545", \
          "0.31162, 0.316064, 0.320217, 0.335773, 0.362258, 0.405531, 0.476414, 0.599355, 0.83444", \
          "0.335892, 0.340339, 0.344496, 0.360031, 0.386482, 0.429712, 0.500506, 0.623379, 0.858495", \
          "0.398219, 0.402654, 0.406819, 0.422355, 0.448772, 0.491954, 0.562753, 0.685617, 0.920675", \
          "0.472295, 0.476718, 0.48086, 0.496373, 0.52273, 0.565888, 0.636737, 0.759702, 0.994748", \
          "0.544482, 0.549053, 0.553341, 0.569107, 0.595784, 0.639196, 0.710233, 0.833324, 1.06836", \
          "0.790074, 0.795656, 0.800799, 0.819908, 0.851457, 0.900902, 0.978306, 1.10703, 1.34581" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0550229, 0.0584517, 0.0617185, 0.0743297, 0.0958585, 0.131469, 0.19533, 0.325053, 0.610182", \
          "0.0550324, 0.0584682, 0.0617261, 0.0743122, 0.095852, 0.131458, 0.195368, 0.324992, 0.610175", \
          "0.0550419, 0.0584811, 0.061739, 0.074327, 0.0958494, 0.131464, 0.19536, 0.32503, 0.610139", \
          "0.055026, 0.0584493, 0.0617376, 0.0743417, 0.0958633, 0.131472, 0.195395, 0.325071, 0.610088", \
          "0.0550503, 0.0585005, 0.061784, 0.0743825, 0.0959017, 0.131539, 0.195408, 0.325088, 0.610218", \
          "0.0550803, 0.0585281, 0.061796, 0.0744154, 0.0960547, 0.131699, 0.195589, 0.325178, 0.61016", \
          "0.0560509, 0.0594954, 0.0627176, 0.075257, 0.0967611, 0.132412, 0.196074, 0.325452, 0.610327", \
          "0.061871, 0.065322, 0.068555, 0.080806, 0.101663, 0.136073, 0.198344, 0.32658, 0.610748", \
          "0.084611, 0.088667, 0.092343, 0.106382, 0.129167, 0.163663, 0.223196, 0.345862, 0.6218" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S";
        sdf_cond : "S";
        cell_rise ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.120952, 0.124495, 0.12786, 0.140925, 0.16557, 0.213374, 0.307974, 0.506285, 0.929319", \
          "0.123166, 0.126707, 0.130068, 0.143136, 0.167761, 0.215569, 0.310177, 0.508486, 0.931517", \
          "0.128148, 0.131696, 0.135058, 0.148128, 0.172692, 0.220516, 0.315129, 0.513448, 0.936477", \
          "0.139473, 0.143009, 0.146372, 0.159433, 0.18385, 0.231649, 0.326303, 0.524656, 0.947712", \
          "0.165506, 0.169035, 0.172383, 0.185391, 0.209607, 0.257144, 0.351796, 0.55029, 0.973452", \
          "0.216802, 0.220498, 0.223995, 0.237474, 0.26223, 0.308828, 0.40327, 0.601787, 1.02521", \
          "0.256185, 0.260181, 0.263917, 0.278062, 0.303555, 0.351017, 0.446083, 0.644711, 1.06826", \
          "0.2852, 0.289488, 0.293508, 0.308502, 0.334827, 0.382787, 0.477895, 0.67738, 1.10085", \
          "0.35804, 0.363663, 0.368892, 0.387999, 0.419252, 0.470769, 0.567715, 0.766936, 1.19162" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0406409, 0.0437709, 0.0468006, 0.0594116, 0.0858434, 0.143657, 0.27271, 0.556728, 1.16816", \
          "0.0406487, 0.0437741, 0.0467942, 0.0593915, 0.0858357, 0.143659, 0.272705, 0.556741, 1.16815", \
          "0.0406407, 0.0437766, 0.046817, 0.0593918, 0.0858446, 0.143652, 0.272723, 0.556737, 1.16812", \
          "0.0406688, 0.0437816, 0.046808, 0.0594271, 0.0858463, 0.143681, 0.272704, 0.556751, 1.16818", \
          "0.0408383, 0.0439514, 0.046985, 0.0596508, 0.0860761, 0.143797, 0.27276, 0.556744, 1.16818", \
          "0.0460256, 0.0489742, 0.0518594, 0.0639842, 0.0893961, 0.145607, 0.273311, 0.55673, 1.16819", \
          "0.0529662, 0.0558612, 0.0585456, 0.0698877, 0.0943555, 0.149722, 0.275687, 0.557126, 1.16812", \
          "0.0596217, 0.0624858, 0.0651222, 0.0760582, 0.0994357, 0.152791, 0.277866, 0.558382, 1.16828", \
          "0.082401, 0.086028, 0.08936, 0.101131, 0.12286, 0.169919, 0.285578, 0.561655, 1.17115" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.308369, 0.312815, 0.316991, 0.332574, 0.359058, 0.402337, 0.473196, 0.596103, 0.831258", \
          "0.309758, 0.314214, 0.318393, 0.333985, 0.360478, 0.403765, 0.474636, 0.597548, 0.832692", \
          "0.312607, 0.317063, 0.321224, 0.336818, 0.363331, 0.406629, 0.477502, 0.600425, 0.835573", \
          "0.320649, 0.325097, 0.329255, 0.344827, 0.371304, 0.414579, 0.485452, 0.608389, 0.843522", \
          "0.34388, 0.34833, 0.352483, 0.368044, 0.394504, 0.43775, 0.508546, 0.631424, 0.86658", \
          "0.405355, 0.409794, 0.413952, 0.429514, 0.455949, 0.499137, 0.569938, 0.692804, 0.927945", \
          "0.47916, 0.483569, 0.487717, 0.503229, 0.529612, 0.572775, 0.643618, 0.766578, 1.00169", \
          "0.551478, 0.556054, 0.560289, 0.576092, 0.602741, 0.646138, 0.717171, 0.840248, 1.07536", \
          "0.796818, 0.80239, 0.807673, 0.826741, 0.858373, 0.907848, 0.985392, 1.11445, 1.35375" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0549695, 0.0584094, 0.0616885, 0.074475, 0.0965894, 0.132851, 0.196873, 0.326302, 0.610928", \
          "0.0549692, 0.0584222, 0.0617265, 0.0745037, 0.0965711, 0.132848, 0.196864, 0.326312, 0.610915", \
          "0.0549555, 0.0584349, 0.0617244, 0.0744949, 0.0965921, 0.132848, 0.19692, 0.326271, 0.610864", \
          "0.0550025, 0.058445, 0.0617406, 0.0744972, 0.0965974, 0.132856, 0.196947, 0.326276, 0.610989", \
          "0.0549871, 0.0584446, 0.0617481, 0.0745378, 0.0966206, 0.132899, 0.196978, 0.326286, 0.610961", \
          "0.0550489, 0.058516, 0.0618259, 0.0746283, 0.0967836, 0.133097, 0.197144, 0.326392, 0.611013", \
          "0.0559231, 0.0593495, 0.0625787, 0.0753363, 0.0974568, 0.133802, 0.197656, 0.326703, 0.611139", \
          "0.061933, 0.06538, 0.068671, 0.081074, 0.10252, 0.137525, 0.199884, 0.32781, 0.611615", \
          "0.084606, 0.08859, 0.092399, 0.106702, 0.130234, 0.165774, 0.225618, 0.348246, 0.623553" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        sdf_cond : "!A0&A1";
        cell_rise ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.128777, 0.132316, 0.135676, 0.148743, 0.173074, 0.219593, 0.313745, 0.512253, 0.93555", \
          "0.131055, 0.134594, 0.137952, 0.151024, 0.175358, 0.221879, 0.316044, 0.514545, 0.937842", \
          "0.136041, 0.139576, 0.142941, 0.156009, 0.180347, 0.226879, 0.321056, 0.519565, 0.942839", \
          "0.145953, 0.149492, 0.152857, 0.165924, 0.190242, 0.23677, 0.33096, 0.529488, 0.952793", \
          "0.167323, 0.170856, 0.174208, 0.187232, 0.211492, 0.257932, 0.352146, 0.550761, 0.974117", \
          "0.209172, 0.212881, 0.216391, 0.229932, 0.254791, 0.301581, 0.395825, 0.594519, 1.01804", \
          "0.244634, 0.248581, 0.252291, 0.26646, 0.292063, 0.339692, 0.434803, 0.633606, 1.05718", \
          "0.272345, 0.276522, 0.280424, 0.295261, 0.321631, 0.369842, 0.465106, 0.664602, 1.08821", \
          "0.346537, 0.351798, 0.356723, 0.374705, 0.405007, 0.456546, 0.553015, 0.752401, 1.17723" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0364265, 0.039598, 0.0426904, 0.0554184, 0.082281, 0.141215, 0.271957, 0.556708, 1.16814", \
          "0.0364495, 0.0395604, 0.0427011, 0.0554012, 0.082276, 0.141238, 0.271964, 0.556709, 1.16814", \
          "0.0364515, 0.0395796, 0.042623, 0.0554024, 0.082288, 0.141222, 0.271937, 0.556723, 1.1681", \
          "0.0364443, 0.0395667, 0.0426969, 0.0553923, 0.0823212, 0.14124, 0.271941, 0.556747, 1.16817", \
          "0.0364869, 0.0396295, 0.0426867, 0.0555278, 0.0823496, 0.141258, 0.271951, 0.55674, 1.16814", \
          "0.039144, 0.0422855, 0.045348, 0.0580977, 0.0845339, 0.142473, 0.272292, 0.556801, 1.1682", \
          "0.0422741, 0.0454926, 0.0485641, 0.0611436, 0.087458, 0.145069, 0.273937, 0.55723, 1.16822", \
          "0.0456151, 0.0487893, 0.0518497, 0.0643975, 0.0902788, 0.146855, 0.275322, 0.558209, 1.16841", \
          "0.060144, 0.063617, 0.066818, 0.07928, 0.103797, 0.156581, 0.279757, 0.560324, 1.17068" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.330352, 0.334787, 0.338957, 0.3545, 0.380955, 0.424222, 0.495071, 0.617955, 0.853005", \
          "0.331359, 0.335805, 0.33998, 0.355538, 0.381997, 0.425259, 0.496122, 0.619007, 0.854064", \
          "0.335147, 0.33959, 0.343753, 0.359327, 0.385809, 0.429095, 0.499951, 0.622839, 0.857909", \
          "0.344959, 0.349409, 0.353566, 0.369131, 0.395598, 0.438901, 0.509779, 0.632667, 0.867743", \
          "0.367328, 0.371766, 0.375922, 0.391485, 0.417941, 0.461177, 0.531981, 0.654896, 0.89001", \
          "0.419194, 0.423629, 0.42778, 0.443322, 0.46975, 0.512958, 0.583774, 0.706641, 0.941761", \
          "0.479185, 0.48361, 0.487752, 0.503276, 0.529675, 0.572855, 0.64371, 0.766688, 1.0018", \
          "0.535289, 0.539928, 0.544224, 0.560363, 0.587398, 0.631159, 0.70243, 0.825651, 1.06083", \
          "0.734511, 0.739798, 0.744772, 0.763211, 0.794072, 0.843451, 0.921632, 1.0517, 1.29184" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0532368, 0.056005, 0.0586031, 0.0686792, 0.0868383, 0.119791, 0.182795, 0.313611, 0.603255", \
          "0.0532368, 0.0559938, 0.0586144, 0.0686632, 0.0868452, 0.119804, 0.182837, 0.31357, 0.603329", \
          "0.0532311, 0.0560246, 0.0586371, 0.0686839, 0.0868474, 0.119816, 0.182853, 0.31355, 0.603242", \
          "0.0532532, 0.0559996, 0.0586457, 0.0686939, 0.0868481, 0.119837, 0.182883, 0.313609, 0.603256", \
          "0.0532744, 0.056045, 0.0586495, 0.0687261, 0.0868713, 0.11985, 0.182899, 0.313644, 0.603337", \
          "0.0532652, 0.0560757, 0.0586865, 0.0687972, 0.0869456, 0.119979, 0.182983, 0.313691, 0.603401", \
          "0.0535229, 0.0563063, 0.0589778, 0.0690251, 0.0872701, 0.120262, 0.183264, 0.313755, 0.603446", \
          "0.057388, 0.060186, 0.062769, 0.072656, 0.090352, 0.122505, 0.184676, 0.314623, 0.603801", \
          "0.070575, 0.073733, 0.076536, 0.087483, 0.10657, 0.140244, 0.202795, 0.330133, 0.613124" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        sdf_cond : "A0&!A1";
        cell_rise ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.208038, 0.211585, 0.214961, 0.228056, 0.252379, 0.298839, 0.392931, 0.591451, 1.01484", \
          "0.209466, 0.213012, 0.216389, 0.22948, 0.253819, 0.300286, 0.394389, 0.592935, 1.01634", \
          "0.213986, 0.217538, 0.220911, 0.234007, 0.258342, 0.304804, 0.398926, 0.597473, 1.02087", \
          "0.226985, 0.230536, 0.23391, 0.247006, 0.271352, 0.317824, 0.411931, 0.61048, 1.0339", \
          "0.259606, 0.263165, 0.266537, 0.279631, 0.303969, 0.35042, 0.444515, 0.643065, 1.06645", \
          "0.32741, 0.330976, 0.334358, 0.347466, 0.371813, 0.418269, 0.51237, 0.710892, 1.13428", \
          "0.386409, 0.389973, 0.393356, 0.406413, 0.430769, 0.477243, 0.571375, 0.769858, 1.19326", \
          "0.435227, 0.438815, 0.442209, 0.455383, 0.479751, 0.526089, 0.619979, 0.818509, 1.2419", \
          "0.601319, 0.604974, 0.608433, 0.621812, 0.64643, 0.693066, 0.787121, 0.985343, 1.40817" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.036721, 0.0398548, 0.0429448, 0.0556564, 0.0824974, 0.141332, 0.271901, 0.556607, 1.16798", \
          "0.0367474, 0.0398671, 0.0429901, 0.0557037, 0.0825122, 0.141329, 0.271948, 0.556662, 1.16805", \
          "0.0367523, 0.039868, 0.0429945, 0.0557057, 0.0825246, 0.141359, 0.271945, 0.556679, 1.16804", \
          "0.0367468, 0.0398692, 0.0429895, 0.0557403, 0.0825388, 0.141362, 0.271958, 0.556695, 1.1681", \
          "0.0367296, 0.0399101, 0.0430023, 0.0557699, 0.0825269, 0.141365, 0.27197, 0.556682, 1.16809", \
          "0.0368387, 0.0399705, 0.0431084, 0.0558786, 0.0827007, 0.141431, 0.271997, 0.556694, 1.16814", \
          "0.0368862, 0.0400402, 0.0430636, 0.0559541, 0.082733, 0.14153, 0.272062, 0.5567, 1.16815", \
          "0.037182, 0.0403563, 0.0433947, 0.056168, 0.082978, 0.141266, 0.271738, 0.556698, 1.16812", \
          "0.038306, 0.041494, 0.044521, 0.057317, 0.083996, 0.14236, 0.272041, 0.555878, 1.16755" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.323517, 0.32795, 0.332105, 0.347613, 0.373994, 0.417123, 0.487833, 0.610609, 0.845584", \
          "0.327153, 0.331592, 0.335747, 0.351282, 0.377668, 0.420823, 0.491555, 0.61435, 0.849349", \
          "0.334084, 0.338522, 0.342678, 0.358238, 0.384673, 0.427857, 0.498631, 0.621481, 0.856559", \
          "0.346987, 0.351435, 0.355589, 0.371156, 0.397627, 0.440867, 0.511677, 0.634572, 0.869694", \
          "0.368529, 0.372977, 0.377126, 0.392692, 0.419169, 0.46242, 0.533267, 0.656179, 0.891335", \
          "0.396528, 0.400972, 0.405148, 0.420714, 0.447189, 0.490451, 0.561287, 0.684189, 0.919373", \
          "0.416146, 0.420547, 0.424686, 0.440196, 0.46661, 0.50981, 0.580599, 0.703476, 0.9386", \
          "0.432087, 0.436505, 0.440597, 0.455944, 0.482089, 0.524781, 0.594795, 0.717221, 0.952233", \
          "0.461595, 0.466052, 0.470177, 0.485648, 0.511986, 0.555031, 0.62548, 0.747655, 0.981275" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0531973, 0.0559544, 0.0585579, 0.0686234, 0.0867569, 0.119698, 0.18269, 0.313352, 0.603013", \
          "0.0532314, 0.0559934, 0.0585829, 0.0686442, 0.0867987, 0.119752, 0.182703, 0.313407, 0.602989", \
          "0.0532702, 0.0560537, 0.0586769, 0.0687085, 0.0868764, 0.119838, 0.18282, 0.313502, 0.603264", \
          "0.0533238, 0.0560683, 0.0586874, 0.0687434, 0.0868995, 0.119894, 0.18292, 0.31361, 0.603352", \
          "0.0533169, 0.0561002, 0.0587077, 0.0687718, 0.0869677, 0.11992, 0.182948, 0.313666, 0.603392", \
          "0.0533418, 0.0561741, 0.0587687, 0.068827, 0.0870189, 0.119992, 0.183005, 0.313676, 0.60347", \
          "0.0525285, 0.0553666, 0.0580444, 0.0682308, 0.0866615, 0.119796, 0.182897, 0.313636, 0.603518", \
          "0.0525106, 0.0552809, 0.0579086, 0.067874, 0.085855, 0.118449, 0.181552, 0.312789, 0.60331", \
          "0.053044, 0.055878, 0.058514, 0.068562, 0.086771, 0.11974, 0.182586, 0.312303, 0.600017" \
          );
        }
      }
    }
  }
}
