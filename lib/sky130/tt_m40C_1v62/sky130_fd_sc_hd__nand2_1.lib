/* grazespan_sky130_fd_sc_hd__nand2_1_tt_m40C_1v62: written by `graze liberty sky130 tt_m40C_1v62 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_tt_m40C_1v62") {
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
  nom_voltage : 1.62;
  operating_conditions ("tt_m40C_1v62") {
    process : 1;
    temperature : -40;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_m40C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
    index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536000000;
    cell_footprint : "sky130_fd_sc_hd__nand2";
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
      capacitance : 0.0023652;
      rise_capacitance : 0.00236544;
      fall_capacitance : 0.00236496;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0022821;
      rise_capacitance : 0.00229528;
      fall_capacitance : 0.00226891;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A) | (!B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0374133, 0.0438584, 0.0572175, 0.0851168, 0.144087, 0.269696, 0.53809, 1.11225", \
          "0.0398409, 0.0464148, 0.0600084, 0.0882137, 0.147449, 0.273238, 0.541731, 1.11594", \
          "0.0464757, 0.0530217, 0.0667046, 0.0951865, 0.154811, 0.280913, 0.549599, 1.12391", \
          "0.0634645, 0.0698302, 0.0833199, 0.111781, 0.171665, 0.298214, 0.567252, 1.14177", \
          "0.103418, 0.110131, 0.123249, 0.151291, 0.211004, 0.33778, 0.607298, 1.18218", \
          "0.179206, 0.1903, 0.210153, 0.24308, 0.302164, 0.428534, 0.698184, 1.27348", \
          "0.318749, 0.337492, 0.370671, 0.424721, 0.507105, 0.63645, 0.90533, 1.48057", \
          "0.577832, 0.610372, 0.667345, 0.758819, 0.895423, 1.09091, 1.37687, 1.95063" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0329713, 0.0413287, 0.059231, 0.0975391, 0.17954, 0.355017, 0.730447, 1.53384", \
          "0.0329714, 0.0413317, 0.0592324, 0.0975401, 0.179546, 0.355021, 0.730458, 1.53385", \
          "0.0329722, 0.0413294, 0.059234, 0.0975423, 0.179546, 0.355022, 0.730457, 1.53381", \
          "0.0329776, 0.0413343, 0.0592372, 0.0975439, 0.17954, 0.355022, 0.730474, 1.53382", \
          "0.0403517, 0.0466579, 0.0616979, 0.0975898, 0.179546, 0.355017, 0.730473, 1.53386", \
          "0.0669657, 0.073524, 0.085482, 0.11206, 0.182708, 0.355028, 0.730485, 1.53382", \
          "0.117306, 0.126953, 0.144584, 0.174777, 0.227419, 0.368792, 0.730518, 1.53385", \
          "0.213793, 0.228493, 0.25507, 0.299912, 0.371615, 0.485368, 0.773093, 1.53391" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0215385, 0.0248059, 0.0317103, 0.0463475, 0.0775314, 0.144149, 0.286627, 0.591476", \
          "0.0237771, 0.0271001, 0.0340706, 0.0487702, 0.0800009, 0.146645, 0.289139, 0.593996", \
          "0.0291655, 0.0325425, 0.039599, 0.0544036, 0.0857273, 0.152423, 0.294943, 0.599816", \
          "0.0412361, 0.0451996, 0.0524879, 0.0673614, 0.098754, 0.165553, 0.308122, 0.613012", \
          "0.0598699, 0.0660065, 0.0772262, 0.0963597, 0.128632, 0.195369, 0.337973, 0.642911", \
          "0.0862369, 0.0959672, 0.113594, 0.143302, 0.190464, 0.263499, 0.405727, 0.710486", \
          "0.119185, 0.135195, 0.163838, 0.21126, 0.285017, 0.39573, 0.560461, 0.86409", \
          "0.145969, 0.173538, 0.222043, 0.3006, 0.419676, 0.593792, 0.845952, 1.21394" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.017233, 0.0214031, 0.0303138, 0.0493731, 0.0901533, 0.177395, 0.36403, 0.763411", \
          "0.01724, 0.0214033, 0.0303193, 0.0493727, 0.0901522, 0.177396, 0.364008, 0.763398", \
          "0.0172092, 0.0213977, 0.0303228, 0.0493831, 0.0901481, 0.177391, 0.364039, 0.763403", \
          "0.0215098, 0.0246601, 0.0321029, 0.0496739, 0.0901523, 0.177399, 0.364035, 0.76343", \
          "0.0333471, 0.0374387, 0.045266, 0.0594398, 0.0935513, 0.177406, 0.364056, 0.763403", \
          "0.0554629, 0.0612698, 0.0719692, 0.0907609, 0.12281, 0.190354, 0.364364, 0.76339", \
          "0.0974411, 0.105917, 0.121409, 0.148012, 0.191809, 0.263107, 0.401878, 0.765754", \
          "0.179561, 0.19222, 0.215047, 0.253759, 0.316404, 0.415409, 0.572583, 0.863278" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0490553, 0.0552744, 0.0684168, 0.0962154, 0.155238, 0.281016, 0.549628, 1.12399", \
          "0.0518759, 0.0581671, 0.071394, 0.0992994, 0.158416, 0.28425, 0.552898, 1.12728", \
          "0.0589788, 0.065301, 0.0786234, 0.106682, 0.165974, 0.291949, 0.560678, 1.1351", \
          "0.0761599, 0.0824716, 0.0958116, 0.123943, 0.183401, 0.309594, 0.578485, 1.15301", \
          "0.116548, 0.122778, 0.136004, 0.164028, 0.223472, 0.349804, 0.61892, 1.19362", \
          "0.201361, 0.210159, 0.226728, 0.256081, 0.315192, 0.441334, 0.710497, 1.28537", \
          "0.357292, 0.371816, 0.399054, 0.446344, 0.522494, 0.649782, 0.918446, 1.49317", \
          "0.646035, 0.670771, 0.716875, 0.796072, 0.921479, 1.10837, 1.39046, 1.96402" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0419545, 0.0503848, 0.0683941, 0.106862, 0.189079, 0.364811, 0.740516, 1.54419", \
          "0.0419534, 0.0503856, 0.0683949, 0.106863, 0.189077, 0.364801, 0.74052, 1.54418", \
          "0.0419531, 0.0503881, 0.0683933, 0.106864, 0.189079, 0.364809, 0.74054, 1.54417", \
          "0.0419616, 0.0503924, 0.0683975, 0.106862, 0.189078, 0.364803, 0.740541, 1.5442", \
          "0.0450414, 0.0524948, 0.0691304, 0.106874, 0.189083, 0.364818, 0.740539, 1.54421", \
          "0.0680895, 0.0746011, 0.0871118, 0.11716, 0.190945, 0.364812, 0.740529, 1.54423", \
          "0.116583, 0.126437, 0.14441, 0.175127, 0.230618, 0.376384, 0.740549, 1.54419", \
          "0.208399, 0.223918, 0.25179, 0.298206, 0.371263, 0.487248, 0.780303, 1.54425" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0249361, 0.028169, 0.0350312, 0.0496335, 0.0807923, 0.147401, 0.28987, 0.594724", \
          "0.0275995, 0.030866, 0.0377758, 0.0524191, 0.0836146, 0.150239, 0.292716, 0.597569", \
          "0.0332768, 0.0365913, 0.0435617, 0.0582782, 0.0895316, 0.156193, 0.298689, 0.603552", \
          "0.0449575, 0.0485852, 0.0557154, 0.0705533, 0.101929, 0.168684, 0.311234, 0.616118", \
          "0.0653214, 0.0702644, 0.0796744, 0.0970102, 0.129328, 0.196366, 0.339134, 0.644108", \
          "0.0973359, 0.105103, 0.119496, 0.144441, 0.186058, 0.258059, 0.401458, 0.706929", \
          "0.142979, 0.155977, 0.179694, 0.219717, 0.283052, 0.380699, 0.540547, 0.847627", \
          "0.196519, 0.219587, 0.260819, 0.328697, 0.432506, 0.584871, 0.808043, 1.1602" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0172368, 0.0214043, 0.03032, 0.0493781, 0.0901574, 0.177369, 0.364032, 0.763319", \
          "0.0172411, 0.0214083, 0.030316, 0.049382, 0.0901548, 0.177382, 0.364012, 0.763421", \
          "0.0172537, 0.0214173, 0.0303197, 0.049379, 0.0901602, 0.177393, 0.364, 0.763422", \
          "0.0191787, 0.0229009, 0.0311589, 0.0494883, 0.090154, 0.177384, 0.364011, 0.763396", \
          "0.0271546, 0.0309845, 0.0387984, 0.0548889, 0.0921164, 0.177413, 0.364017, 0.763426", \
          "0.0442826, 0.0490991, 0.0583696, 0.0757913, 0.109783, 0.185143, 0.364429, 0.763467", \
          "0.0775367, 0.084384, 0.0972038, 0.119848, 0.159067, 0.231539, 0.387314, 0.765546", \
          "0.143816, 0.153754, 0.172271, 0.204267, 0.257155, 0.344204, 0.49948, 0.82582" \
          );
        }
      }
    }
  }
}
