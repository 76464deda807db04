/* grazespan_sg13g2_nand2_1_typ_1p20V_125C: written by `graze liberty sg13g2 typ_1p20V_125C sg13g2_nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand2_1_typ_1p20V_125C") {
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
  lu_table_template ("sg13g2_nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
  }
  cell ("sg13g2_nand2_1") {
    area : 7.2576;
    cell_footprint : "nand2";
    pin ("A") {
      direction : input;
      capacitance : 0.00374559;
      rise_capacitance : 0.00374503;
      fall_capacitance : 0.00374615;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0036523;
      rise_capacitance : 0.00368477;
      fall_capacitance : 0.00361983;
    }
    pin ("Y") {
      direction : output;
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0157815, 0.0178562, 0.0223935, 0.0323555, 0.0435568, 0.0546826, 0.0800473, 0.105412, 0.163398, 0.221405, 0.486984", \
          "0.0178563, 0.0199395, 0.0245418, 0.0346389, 0.0459231, 0.0570977, 0.0825265, 0.107918, 0.16595, 0.223954, 0.489588", \
          "0.0231732, 0.0251877, 0.0297372, 0.0398774, 0.0512397, 0.0624786, 0.0880035, 0.113437, 0.17152, 0.229568, 0.495229", \
          "0.03166, 0.0348608, 0.0411528, 0.0522458, 0.0635942, 0.0748453, 0.100441, 0.125934, 0.1841, 0.242168, 0.50792", \
          "0.0418411, 0.0466979, 0.056377, 0.0739925, 0.0898723, 0.103132, 0.129043, 0.154522, 0.21269, 0.270799, 0.536583", \
          "0.0533721, 0.060539, 0.0749398, 0.101579, 0.126084, 0.146818, 0.185812, 0.217717, 0.277988, 0.336027, 0.601611", \
          "0.0599391, 0.0689214, 0.0870318, 0.120722, 0.151965, 0.178605, 0.229238, 0.270991, 0.347956, 0.410118, 0.675488", \
          "0.0634568, 0.0738848, 0.0949164, 0.134204, 0.170783, 0.202082, 0.261905, 0.311589, 0.403692, 0.478163, 0.749672", \
          "0.0658391, 0.0787555, 0.104972, 0.154192, 0.200256, 0.239824, 0.315918, 0.379619, 0.498971, 0.59632, 0.917399", \
          "0.064027, 0.078927, 0.109174, 0.166223, 0.219786, 0.265935, 0.354925, 0.42973, 0.570621, 0.686354, 1.07072" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0128131, 0.0155138, 0.0217019, 0.0358798, 0.0521334, 0.0683806, 0.105572, 0.142798, 0.228031, 0.313301, 0.703793", \
          "0.0128196, 0.0155144, 0.0217062, 0.0358785, 0.0521322, 0.0683808, 0.105572, 0.142797, 0.228001, 0.313296, 0.703811", \
          "0.01415, 0.0163283, 0.0218308, 0.0358852, 0.0521347, 0.068386, 0.105577, 0.142793, 0.228033, 0.313308, 0.703764", \
          "0.0227768, 0.0248483, 0.0285653, 0.0391819, 0.0533461, 0.0686047, 0.105558, 0.142811, 0.228037, 0.313304, 0.703838", \
          "0.0368199, 0.0399563, 0.0462293, 0.0578166, 0.0685586, 0.0802774, 0.110875, 0.144688, 0.228008, 0.313306, 0.703868", \
          "0.0607609, 0.0654809, 0.0749409, 0.0924548, 0.108619, 0.122374, 0.148678, 0.174582, 0.242971, 0.319103, 0.703869", \
          "0.0830508, 0.0890878, 0.101213, 0.123575, 0.144236, 0.161873, 0.195501, 0.223594, 0.282073, 0.348073, 0.704996", \
          "0.102884, 0.110068, 0.124371, 0.150734, 0.175047, 0.19577, 0.235481, 0.268576, 0.330834, 0.389583, 0.718211", \
          "0.143322, 0.152363, 0.170678, 0.20444, 0.235583, 0.262073, 0.312679, 0.355001, 0.434543, 0.500102, 0.784702", \
          "0.18028, 0.19087, 0.21234, 0.252166, 0.288879, 0.320141, 0.379789, 0.429552, 0.523345, 0.600592, 0.879238" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0249147, 0.0280967, 0.0351134, 0.0506361, 0.0681345, 0.085536, 0.125244, 0.164934, 0.255722, 0.346518, 0.762295", \
          "0.0260211, 0.0292494, 0.0363954, 0.0521417, 0.0697859, 0.0872718, 0.127081, 0.166824, 0.257667, 0.348492, 0.764314", \
          "0.0301101, 0.0332718, 0.0403993, 0.0562668, 0.0740451, 0.0916347, 0.131607, 0.171434, 0.262381, 0.353257, 0.769156", \
          "0.0401264, 0.0439135, 0.0513079, 0.0668935, 0.084639, 0.102261, 0.142309, 0.182189, 0.273265, 0.364221, 0.780261", \
          "0.0541705, 0.0596073, 0.0706368, 0.0913313, 0.110627, 0.127966, 0.16775, 0.207564, 0.298543, 0.389413, 0.805499", \
          "0.0747124, 0.0824092, 0.0980823, 0.12782, 0.15592, 0.1802, 0.22714, 0.267274, 0.357478, 0.448024, 0.863221", \
          "0.0916652, 0.101113, 0.120387, 0.157038, 0.191846, 0.222092, 0.280891, 0.330658, 0.425937, 0.515771, 0.929812", \
          "0.105628, 0.116461, 0.138585, 0.180684, 0.220736, 0.255613, 0.323688, 0.381548, 0.491858, 0.584611, 0.997013", \
          "0.13166, 0.144942, 0.172108, 0.22388, 0.273171, 0.316164, 0.400371, 0.472357, 0.610496, 0.726173, 1.1509", \
          "0.153623, 0.168789, 0.199885, 0.2593, 0.315926, 0.365316, 0.462184, 0.545144, 0.704971, 0.839473, 1.30708" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0191253, 0.0230521, 0.0320389, 0.0525827, 0.0761048, 0.0996314, 0.153437, 0.207324, 0.330639, 0.454022, 1.01911", \
          "0.0191281, 0.0230533, 0.0320376, 0.0525879, 0.0761074, 0.0996328, 0.153451, 0.207327, 0.33064, 0.454029, 1.01908", \
          "0.019094, 0.0230363, 0.0320401, 0.0525892, 0.0761144, 0.0996252, 0.153445, 0.207317, 0.330633, 0.454022, 1.01909", \
          "0.0257757, 0.0284559, 0.03535, 0.0533504, 0.0761131, 0.0996337, 0.153454, 0.207333, 0.330648, 0.454025, 1.01912", \
          "0.0396737, 0.0436707, 0.0518372, 0.0669924, 0.0849812, 0.104822, 0.154358, 0.207342, 0.330662, 0.454044, 1.01911", \
          "0.0629734, 0.0685913, 0.0799603, 0.101486, 0.121993, 0.140032, 0.179194, 0.22312, 0.334337, 0.454089, 1.01915", \
          "0.0849227, 0.0918665, 0.105881, 0.132317, 0.157382, 0.179269, 0.222409, 0.260798, 0.358353, 0.466729, 1.01915", \
          "0.104595, 0.112649, 0.128892, 0.159305, 0.18808, 0.213151, 0.262335, 0.304772, 0.394392, 0.493601, 1.01957", \
          "0.144809, 0.154838, 0.175116, 0.212985, 0.248459, 0.279281, 0.339673, 0.391464, 0.492028, 0.58049, 1.04959", \
          "0.181672, 0.19339, 0.216924, 0.260826, 0.301939, 0.337422, 0.406789, 0.466172, 0.581245, 0.679459, 1.11114" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0198673, 0.0218929, 0.0264104, 0.0364452, 0.0477373, 0.0589341, 0.0844265, 0.109857, 0.167952, 0.226002, 0.491671", \
          "0.0219591, 0.024012, 0.0285774, 0.0386795, 0.0500082, 0.0612282, 0.0867448, 0.112188, 0.170297, 0.228357, 0.494059", \
          "0.0271845, 0.0292436, 0.0338384, 0.0440007, 0.0553827, 0.0666382, 0.0921998, 0.117668, 0.17581, 0.233887, 0.499619", \
          "0.0382029, 0.0408405, 0.0462054, 0.0564847, 0.0678743, 0.0791475, 0.104738, 0.130233, 0.188404, 0.246494, 0.512263", \
          "0.0528395, 0.05687, 0.065154, 0.0808286, 0.0954487, 0.107912, 0.133549, 0.159017, 0.217148, 0.275226, 0.540979", \
          "0.0709779, 0.0769413, 0.0892973, 0.113099, 0.135691, 0.155131, 0.192313, 0.223158, 0.282689, 0.340661, 0.60613", \
          "0.0832143, 0.0906626, 0.106168, 0.136244, 0.165031, 0.190019, 0.238272, 0.278584, 0.353662, 0.414971, 0.680126", \
          "0.0916746, 0.100287, 0.118259, 0.153228, 0.186864, 0.216179, 0.273148, 0.321084, 0.410848, 0.484035, 0.754424", \
          "0.10391, 0.114573, 0.136893, 0.180457, 0.222578, 0.259477, 0.331668, 0.392983, 0.509095, 0.604622, 0.922423", \
          "0.11105, 0.123329, 0.149018, 0.199323, 0.248126, 0.290978, 0.375081, 0.446829, 0.583601, 0.697007, 1.0769" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0176263, 0.0203407, 0.0265667, 0.0408087, 0.0571242, 0.0734228, 0.110699, 0.147985, 0.233329, 0.318642, 0.709421", \
          "0.0176207, 0.0203384, 0.0265698, 0.0408105, 0.0571153, 0.0734251, 0.110702, 0.147973, 0.233332, 0.318672, 0.709437", \
          "0.0179821, 0.0205104, 0.0265711, 0.0408184, 0.0571275, 0.0734264, 0.110695, 0.147998, 0.233315, 0.318681, 0.709383", \
          "0.0250956, 0.0269029, 0.0314521, 0.0431778, 0.0579412, 0.0735352, 0.110708, 0.148007, 0.233331, 0.318688, 0.709364", \
          "0.0402721, 0.0432069, 0.0491464, 0.0603277, 0.0715123, 0.0838922, 0.115369, 0.149605, 0.233315, 0.318651, 0.709342", \
          "0.0651119, 0.0696625, 0.0788041, 0.0958553, 0.11164, 0.125162, 0.151395, 0.178064, 0.247442, 0.324169, 0.709469", \
          "0.0873826, 0.0932774, 0.10515, 0.127236, 0.14764, 0.165072, 0.198394, 0.226298, 0.285597, 0.352293, 0.710425", \
          "0.106806, 0.113806, 0.127896, 0.154158, 0.178398, 0.199086, 0.23855, 0.271462, 0.3335, 0.393149, 0.723508", \
          "0.14535, 0.154389, 0.172691, 0.206557, 0.237863, 0.264482, 0.315361, 0.357829, 0.437309, 0.502752, 0.789233", \
          "0.179896, 0.190637, 0.212357, 0.252462, 0.289502, 0.321139, 0.381378, 0.431622, 0.52572, 0.603001, 0.882724" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0298311, 0.0329042, 0.0397645, 0.0551288, 0.0725559, 0.0899225, 0.12959, 0.169263, 0.260028, 0.35082, 0.766581", \
          "0.0317353, 0.0348679, 0.0418545, 0.0573952, 0.0749256, 0.0923543, 0.132091, 0.1718, 0.262605, 0.353415, 0.769221", \
          "0.0364621, 0.0396043, 0.0466595, 0.062375, 0.0800516, 0.0975778, 0.137446, 0.17722, 0.268113, 0.358956, 0.774819", \
          "0.0463814, 0.0497195, 0.0567442, 0.0724625, 0.0902321, 0.107847, 0.147886, 0.187771, 0.278796, 0.369716, 0.785685", \
          "0.0602042, 0.0648964, 0.0746045, 0.0936928, 0.112692, 0.130315, 0.17042, 0.210404, 0.301626, 0.392658, 0.808839", \
          "0.0785341, 0.0855273, 0.099753, 0.126694, 0.152428, 0.175157, 0.221018, 0.26207, 0.353241, 0.444303, 0.860706", \
          "0.0933832, 0.102112, 0.119891, 0.153513, 0.185316, 0.213033, 0.267813, 0.315756, 0.412401, 0.503358, 0.919494", \
          "0.106132, 0.116156, 0.13662, 0.175418, 0.212141, 0.244026, 0.306567, 0.360643, 0.467909, 0.56286, 0.978608", \
          "0.130082, 0.142454, 0.16774, 0.215777, 0.261274, 0.300771, 0.377819, 0.443749, 0.572137, 0.683222, 1.11325", \
          "0.14976, 0.164005, 0.193182, 0.248705, 0.301338, 0.347, 0.43601, 0.511858, 0.658481, 0.783867, 1.24868" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.00989, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0191251, 0.0230527, 0.0320407, 0.0525821, 0.0761123, 0.0996255, 0.153451, 0.207328, 0.330625, 0.454016, 1.01912", \
          "0.0191308, 0.0230551, 0.03204, 0.052586, 0.0761125, 0.0996325, 0.15345, 0.207328, 0.330644, 0.454019, 1.01908", \
          "0.0191451, 0.0230639, 0.0320458, 0.0525895, 0.0761097, 0.0996308, 0.153446, 0.20733, 0.330645, 0.454032, 1.01905", \
          "0.0218256, 0.0251923, 0.0332505, 0.0526867, 0.0761161, 0.099638, 0.153456, 0.207326, 0.330648, 0.454027, 1.01911", \
          "0.0331439, 0.0367599, 0.0446717, 0.0613411, 0.0814905, 0.10282, 0.154024, 0.207327, 0.330633, 0.454045, 1.01913", \
          "0.0567932, 0.0610488, 0.0701815, 0.0891451, 0.109194, 0.128298, 0.171641, 0.218688, 0.333732, 0.454247, 1.01913", \
          "0.0801355, 0.0851172, 0.0957749, 0.117265, 0.139337, 0.159968, 0.204287, 0.246614, 0.351365, 0.464171, 1.01917", \
          "0.100076, 0.105918, 0.118176, 0.142488, 0.166793, 0.189063, 0.23608, 0.280175, 0.378152, 0.484107, 1.02012", \
          "0.138924, 0.146207, 0.161739, 0.19206, 0.221509, 0.247788, 0.301361, 0.350005, 0.452686, 0.549701, 1.04425", \
          "0.173508, 0.182102, 0.200174, 0.235529, 0.26968, 0.299735, 0.359916, 0.413284, 0.523437, 0.625184, 1.09041" \
          );
        }
      }
    }
  }
}
