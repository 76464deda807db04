/* grazespan_sky130_fd_sc_hd__nand2_1_tt_150C_1v80: written by `graze liberty sky130 tt_150C_1v80 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_tt_150C_1v80") {
  /* model extrapolation: tt_150C_1v80 lies at 150 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_temperature : 150;
  nom_voltage : 1.8;
  operating_conditions ("tt_150C_1v80") {
    process : 1;
    temperature : 150;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_150C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
    index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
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
      capacitance : 0.00260857;
      rise_capacitance : 0.00260947;
      fall_capacitance : 0.00260767;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00254197;
      rise_capacitance : 0.00255734;
      fall_capacitance : 0.0025266;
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
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0230243, 0.0268614, 0.0348785, 0.0517765, 0.0879708, 0.166063, 0.335323, 0.702536", \
          "0.0247385, 0.0286408, 0.036802, 0.0538902, 0.0902409, 0.168445, 0.337768, 0.705008", \
          "0.0293595, 0.0332106, 0.0413951, 0.0586308, 0.0951971, 0.17357, 0.342999, 0.710286", \
          "0.0396982, 0.0443553, 0.0527827, 0.0698963, 0.106559, 0.185135, 0.35472, 0.722122", \
          "0.0531221, 0.0601382, 0.0731811, 0.0955964, 0.133172, 0.211663, 0.381361, 0.748854", \
          "0.0701099, 0.0802253, 0.0993835, 0.133056, 0.187825, 0.273027, 0.442205, 0.80953", \
          "0.0919349, 0.106145, 0.133143, 0.181405, 0.262583, 0.390182, 0.582275, 0.948136", \
          "0.117958, 0.138008, 0.176067, 0.243998, 0.359211, 0.546479, 0.836156, 1.26599" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0209891, 0.0261624, 0.0373971, 0.0617583, 0.114658, 0.229351, 0.478296, 1.01861", \
          "0.0209846, 0.0261608, 0.0373978, 0.0617588, 0.114654, 0.229356, 0.47833, 1.01859", \
          "0.0210532, 0.0261632, 0.0373995, 0.0617594, 0.11466, 0.229368, 0.478303, 1.01856", \
          "0.0280106, 0.0315695, 0.0404139, 0.0622968, 0.114663, 0.229361, 0.47832, 1.01863", \
          "0.0436743, 0.0488457, 0.0584538, 0.0754574, 0.119209, 0.229381, 0.478333, 1.01859", \
          "0.0672022, 0.0749802, 0.0895291, 0.114506, 0.154889, 0.244992, 0.47847, 1.01864", \
          "0.107192, 0.118035, 0.138796, 0.175971, 0.237143, 0.331421, 0.521517, 1.02024", \
          "0.180444, 0.195507, 0.224226, 0.276159, 0.365114, 0.507457, 0.72158, 1.12851" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0274483, 0.0317012, 0.0407228, 0.0599201, 0.101206, 0.190423, 0.383865, 0.803567", \
          "0.0286125, 0.0329618, 0.0421496, 0.0615428, 0.102988, 0.192302, 0.385796, 0.805518", \
          "0.0322649, 0.0366596, 0.0459708, 0.0655802, 0.107259, 0.196758, 0.390361, 0.810145", \
          "0.0416979, 0.0466026, 0.055868, 0.0754985, 0.117369, 0.207041, 0.40083, 0.820703", \
          "0.0548251, 0.0619001, 0.0753262, 0.0990907, 0.141255, 0.230957, 0.424716, 0.844699", \
          "0.0720985, 0.0820637, 0.101072, 0.135116, 0.192494, 0.286522, 0.479814, 0.899316", \
          "0.0946654, 0.108675, 0.13538, 0.183236, 0.264698, 0.397249, 0.607225, 1.02503", \
          "0.122738, 0.142404, 0.179867, 0.247107, 0.361496, 0.54886, 0.848142, 1.3149" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0231995, 0.0287173, 0.040698, 0.0666471, 0.122969, 0.245092, 0.510126, 1.08532", \
          "0.0231981, 0.028721, 0.0406991, 0.066649, 0.122978, 0.245103, 0.510152, 1.08527", \
          "0.0231632, 0.0287076, 0.0406986, 0.066651, 0.12298, 0.2451, 0.51015, 1.08532", \
          "0.0279616, 0.0322614, 0.042456, 0.0667385, 0.122979, 0.245105, 0.51014, 1.0853", \
          "0.0407026, 0.0463372, 0.0572817, 0.0771376, 0.125873, 0.24512, 0.510165, 1.08534", \
          "0.0629501, 0.070295, 0.0844365, 0.110395, 0.156077, 0.256612, 0.510186, 1.08536", \
          "0.10472, 0.114784, 0.133812, 0.16812, 0.228121, 0.331244, 0.543854, 1.08561", \
          "0.183099, 0.197424, 0.224577, 0.272307, 0.352955, 0.488673, 0.717842, 1.17331" \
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
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0298944, 0.033616, 0.0415411, 0.058424, 0.0946659, 0.172839, 0.34217, 0.709414", \
          "0.0317237, 0.0354813, 0.043466, 0.0604214, 0.0967241, 0.174931, 0.344288, 0.711549", \
          "0.0364089, 0.040206, 0.0482567, 0.0653029, 0.101712, 0.180005, 0.349409, 0.716704", \
          "0.0481117, 0.0518186, 0.0598089, 0.0768531, 0.113317, 0.191697, 0.36117, 0.7285", \
          "0.0669349, 0.0726614, 0.08375, 0.103767, 0.14027, 0.218518, 0.38797, 0.75532", \
          "0.0916868, 0.100067, 0.116479, 0.146543, 0.197519, 0.28029, 0.449165, 0.816192", \
          "0.125438, 0.137084, 0.160152, 0.203265, 0.278783, 0.401159, 0.589728, 0.955169", \
          "0.173887, 0.189944, 0.22168, 0.281265, 0.387231, 0.565845, 0.848528, 1.27371" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0279772, 0.0331438, 0.0443721, 0.0687574, 0.121736, 0.2366, 0.485728, 1.02626", \
          "0.0279794, 0.0331457, 0.0443745, 0.06876, 0.121735, 0.236584, 0.485746, 1.02625", \
          "0.0279537, 0.033136, 0.0443764, 0.0687612, 0.121745, 0.236582, 0.485742, 1.02624", \
          "0.0319315, 0.0362192, 0.0460499, 0.0689496, 0.121748, 0.236604, 0.485725, 1.02625", \
          "0.0480744, 0.0528304, 0.0617579, 0.0798726, 0.12537, 0.236598, 0.48576, 1.02622", \
          "0.0733144, 0.0805805, 0.094324, 0.118348, 0.158509, 0.250907, 0.485865, 1.02626", \
          "0.112634, 0.12333, 0.143895, 0.180618, 0.240975, 0.334605, 0.527305, 1.02773", \
          "0.179595, 0.194931, 0.224201, 0.277031, 0.367161, 0.510148, 0.724548, 1.1343" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0319712, 0.0361576, 0.0450949, 0.0642124, 0.10544, 0.194621, 0.388052, 0.807744", \
          "0.0336717, 0.0379524, 0.0470289, 0.0663038, 0.107658, 0.196912, 0.390383, 0.810093", \
          "0.0373681, 0.0417299, 0.0509645, 0.0704602, 0.112033, 0.201441, 0.394996, 0.814745", \
          "0.0450302, 0.0497025, 0.0590316, 0.0786846, 0.12051, 0.210178, 0.403897, 0.823758", \
          "0.0566405, 0.0626116, 0.0743124, 0.0966379, 0.139347, 0.229313, 0.423317, 0.843381", \
          "0.0715426, 0.0801903, 0.0966321, 0.126148, 0.178132, 0.272689, 0.467073, 0.887381", \
          "0.0880521, 0.10072, 0.124717, 0.167246, 0.238732, 0.357366, 0.566272, 0.987052", \
          "0.105432, 0.123383, 0.157569, 0.21851, 0.320968, 0.486186, 0.752466, 1.21227" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0232002, 0.0287174, 0.0406986, 0.0666414, 0.122973, 0.245105, 0.510148, 1.08528", \
          "0.023199, 0.0287239, 0.0406957, 0.0666445, 0.122968, 0.245105, 0.510144, 1.0853", \
          "0.0232231, 0.0287337, 0.0407022, 0.0666455, 0.122976, 0.245096, 0.510118, 1.0853", \
          "0.025591, 0.0305381, 0.0416658, 0.066731, 0.12298, 0.245107, 0.510143, 1.08528", \
          "0.0352856, 0.0402707, 0.0508011, 0.0728486, 0.125044, 0.245105, 0.510145, 1.08535", \
          "0.0557009, 0.0613482, 0.0729055, 0.0962543, 0.144059, 0.252902, 0.510277, 1.08535", \
          "0.0965849, 0.103529, 0.117528, 0.144848, 0.197329, 0.301537, 0.532506, 1.08644", \
          "0.170014, 0.179945, 0.199606, 0.236275, 0.301879, 0.420254, 0.648248, 1.14333" \
          );
        }
      }
    }
  }
}
