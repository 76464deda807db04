/* grazespan_sg13g2_nand2_1_typ_1p20V_27C: written by `graze liberty sg13g2 typ_1p20V_27C sg13g2_nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand2_1_typ_1p20V_27C") {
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
  lu_table_template ("sg13g2_nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
  }
  cell ("sg13g2_nand2_1") {
    area : 7.2576;
    cell_footprint : "nand2";
    pin ("A") {
      direction : input;
      capacitance : 0.00374871;
      rise_capacitance : 0.00374813;
      fall_capacitance : 0.00374929;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00364622;
      rise_capacitance : 0.0036921;
      fall_capacitance : 0.00360034;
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
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0153982, 0.0174162, 0.02182, 0.0314726, 0.053074, 0.0776316, 0.10217, 0.158286, 0.214416, 0.471408", \
          "0.0176771, 0.0197078, 0.0241806, 0.0339678, 0.055715, 0.0803323, 0.104897, 0.161046, 0.21719, 0.474203", \
          "0.0234597, 0.0254269, 0.029856, 0.0397078, 0.0616175, 0.0863251, 0.110953, 0.167174, 0.223331, 0.480396", \
          "0.0335725, 0.0366597, 0.0426615, 0.0531845, 0.0751316, 0.0999363, 0.124622, 0.180929, 0.237154, 0.494332", \
          "0.0466279, 0.0515842, 0.0612838, 0.0784655, 0.106178, 0.131115, 0.155835, 0.212212, 0.268464, 0.525738", \
          "0.0626055, 0.0702505, 0.0854245, 0.112866, 0.157754, 0.195303, 0.225604, 0.283309, 0.339598, 0.59685", \
          "0.0731553, 0.0828976, 0.102344, 0.137934, 0.19725, 0.247401, 0.287884, 0.361258, 0.420238, 0.677499", \
          "0.0802023, 0.0916013, 0.11442, 0.156455, 0.227295, 0.287852, 0.336952, 0.426007, 0.496883, 0.758286", \
          "0.0897175, 0.104028, 0.132821, 0.186232, 0.277476, 0.356736, 0.421779, 0.540549, 0.635178, 0.94083", \
          "0.094424, 0.111008, 0.144496, 0.206906, 0.314276, 0.408385, 0.486144, 0.629428, 0.744186, 1.11363" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0121163, 0.0146873, 0.0206085, 0.0341649, 0.065222, 0.100761, 0.136367, 0.217835, 0.299316, 0.672606", \
          "0.0121108, 0.0146902, 0.0206113, 0.0341674, 0.0652281, 0.100768, 0.136353, 0.217838, 0.299333, 0.672613", \
          "0.0131736, 0.0152889, 0.0206359, 0.0341692, 0.0652328, 0.100776, 0.136348, 0.217804, 0.299336, 0.672614", \
          "0.021358, 0.0232046, 0.0266297, 0.0368432, 0.0652997, 0.10077, 0.136346, 0.217798, 0.299354, 0.672653", \
          "0.0355792, 0.03847, 0.0441564, 0.0544787, 0.0754974, 0.10501, 0.137643, 0.217851, 0.299356, 0.672665", \
          "0.0590328, 0.063768, 0.0730364, 0.0895079, 0.11642, 0.139924, 0.164387, 0.230031, 0.303476, 0.672686", \
          "0.0801317, 0.0863259, 0.0985962, 0.120635, 0.156404, 0.186551, 0.211549, 0.26575, 0.328872, 0.673123", \
          "0.0986327, 0.106008, 0.120649, 0.147186, 0.190682, 0.227051, 0.256681, 0.312001, 0.367088, 0.683054", \
          "0.135467, 0.144971, 0.163932, 0.1986, 0.25629, 0.304974, 0.344314, 0.415872, 0.47411, 0.741726", \
          "0.168577, 0.179817, 0.202204, 0.243424, 0.312511, 0.371497, 0.419305, 0.50584, 0.575081, 0.828829" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0230722, 0.0259657, 0.0323467, 0.0464759, 0.0782778, 0.114473, 0.150659, 0.233436, 0.316224, 0.695337", \
          "0.0245434, 0.0274965, 0.0340185, 0.0483641, 0.0803675, 0.116654, 0.152884, 0.235706, 0.318517, 0.69767", \
          "0.0292742, 0.0321839, 0.0387157, 0.0532058, 0.0854628, 0.121902, 0.158216, 0.24113, 0.323989, 0.703207", \
          "0.040429, 0.0439601, 0.0508244, 0.0651606, 0.0975132, 0.134068, 0.170475, 0.253544, 0.336474, 0.715822", \
          "0.0564523, 0.061835, 0.0725548, 0.0921213, 0.125975, 0.162451, 0.198865, 0.281945, 0.364908, 0.744458", \
          "0.0787928, 0.0868866, 0.103134, 0.13309, 0.183639, 0.22754, 0.264568, 0.347319, 0.430163, 0.809334", \
          "0.0964097, 0.10657, 0.127085, 0.165278, 0.230515, 0.287187, 0.334064, 0.422319, 0.504795, 0.883449", \
          "0.110506, 0.122292, 0.14614, 0.19076, 0.267708, 0.335014, 0.39066, 0.494338, 0.580082, 0.957942", \
          "0.135898, 0.150534, 0.1803, 0.236202, 0.33364, 0.420001, 0.491924, 0.62588, 0.735233, 1.12729", \
          "0.156402, 0.173347, 0.207713, 0.272547, 0.386017, 0.487332, 0.572276, 0.731261, 0.861156, 1.29796" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0167938, 0.0203001, 0.0283452, 0.0467228, 0.0887936, 0.136942, 0.185117, 0.295417, 0.405762, 0.911235", \
          "0.0167977, 0.0203053, 0.0283443, 0.0467218, 0.0888029, 0.136932, 0.185112, 0.295434, 0.405772, 0.911228", \
          "0.0167739, 0.0202977, 0.0283439, 0.0467221, 0.0887983, 0.136932, 0.185124, 0.29543, 0.405759, 0.911168", \
          "0.0229407, 0.0252508, 0.031318, 0.0473782, 0.0888082, 0.136947, 0.185124, 0.295439, 0.405799, 0.911189", \
          "0.0367852, 0.0402771, 0.0472971, 0.0603122, 0.0935321, 0.137718, 0.185149, 0.295451, 0.405782, 0.911216", \
          "0.0596615, 0.0650179, 0.0755903, 0.0947688, 0.127766, 0.161376, 0.199861, 0.298752, 0.405843, 0.911177", \
          "0.080203, 0.0870807, 0.100749, 0.125596, 0.167137, 0.203999, 0.236565, 0.321478, 0.417508, 0.911301", \
          "0.0982375, 0.106343, 0.122435, 0.151913, 0.20125, 0.244071, 0.280265, 0.356541, 0.443116, 0.911608", \
          "0.134378, 0.14465, 0.165134, 0.202727, 0.2666, 0.321781, 0.367336, 0.453588, 0.528416, 0.939636", \
          "0.167056, 0.178971, 0.202958, 0.247106, 0.322526, 0.388157, 0.442223, 0.543061, 0.626934, 0.998398" \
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
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.019304, 0.0212624, 0.0256281, 0.035333, 0.0570976, 0.0817678, 0.106381, 0.162602, 0.218791, 0.475912", \
          "0.0216495, 0.0236343, 0.0280495, 0.0378226, 0.0596483, 0.0843459, 0.108974, 0.165215, 0.221414, 0.478555", \
          "0.0273969, 0.0293907, 0.0338379, 0.0436813, 0.0656072, 0.0903569, 0.115008, 0.171284, 0.227496, 0.484663", \
          "0.0398583, 0.0423663, 0.0474355, 0.0573095, 0.0792896, 0.104091, 0.128778, 0.185098, 0.241341, 0.498557", \
          "0.0577097, 0.0617139, 0.0698521, 0.0849913, 0.110636, 0.135482, 0.160187, 0.21652, 0.272766, 0.530018", \
          "0.0809227, 0.0871863, 0.100034, 0.12427, 0.165725, 0.201453, 0.230719, 0.287885, 0.344128, 0.601254", \
          "0.0972855, 0.105306, 0.121872, 0.153471, 0.208341, 0.256018, 0.295062, 0.366618, 0.424935, 0.682025", \
          "0.109021, 0.118456, 0.137934, 0.175347, 0.241008, 0.298608, 0.34595, 0.432728, 0.502374, 0.762923", \
          "0.127259, 0.139117, 0.163782, 0.211389, 0.296095, 0.371567, 0.434264, 0.549947, 0.642887, 0.945643", \
          "0.139325, 0.153115, 0.181756, 0.237401, 0.337083, 0.426672, 0.501672, 0.641186, 0.753856, 1.11933" \
          );
        }
        rise_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.016264, 0.0188628, 0.0248166, 0.0384332, 0.0695957, 0.105204, 0.140858, 0.222395, 0.303936, 0.677449", \
          "0.0162661, 0.0188631, 0.0248166, 0.0384366, 0.069599, 0.105217, 0.140864, 0.222416, 0.303986, 0.677435", \
          "0.0164661, 0.0189155, 0.0248246, 0.0384412, 0.0695962, 0.10521, 0.140839, 0.222413, 0.303936, 0.677366", \
          "0.0227444, 0.024483, 0.0288863, 0.0402389, 0.0696257, 0.105211, 0.140867, 0.222401, 0.30398, 0.677436", \
          "0.0376812, 0.0404041, 0.0458704, 0.0559667, 0.0784472, 0.108807, 0.141879, 0.222432, 0.30399, 0.677367", \
          "0.0624431, 0.0669025, 0.0757097, 0.0916122, 0.118124, 0.14187, 0.167155, 0.23381, 0.307787, 0.677464", \
          "0.0841371, 0.0901095, 0.101958, 0.123362, 0.158423, 0.188371, 0.213266, 0.268548, 0.332388, 0.677851", \
          "0.102627, 0.109852, 0.124212, 0.150286, 0.193062, 0.229075, 0.258499, 0.313901, 0.3699, 0.687476", \
          "0.138311, 0.147883, 0.166881, 0.201608, 0.259046, 0.307408, 0.346442, 0.417792, 0.475957, 0.745408", \
          "0.169491, 0.180915, 0.203739, 0.245402, 0.315025, 0.373952, 0.421607, 0.507874, 0.577041, 0.831738" \
          );
        }
        cell_fall ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0277507, 0.0305323, 0.0367629, 0.0507471, 0.0824564, 0.118617, 0.154786, 0.237547, 0.320327, 0.699441", \
          "0.030004, 0.0328448, 0.0391906, 0.0533306, 0.0851764, 0.121396, 0.157598, 0.240392, 0.323183, 0.702318", \
          "0.0355361, 0.0383904, 0.044798, 0.0590909, 0.0911456, 0.127479, 0.163736, 0.246591, 0.329425, 0.708596", \
          "0.0472793, 0.0502444, 0.0566318, 0.0709534, 0.103177, 0.139658, 0.176009, 0.258988, 0.341875, 0.721158", \
          "0.0653919, 0.0697033, 0.0785924, 0.0959889, 0.129336, 0.165943, 0.202426, 0.285631, 0.368688, 0.748188", \
          "0.0897857, 0.0967202, 0.110673, 0.136591, 0.181991, 0.224213, 0.261777, 0.345195, 0.42838, 0.80843", \
          "0.107039, 0.116316, 0.134906, 0.169112, 0.227316, 0.279136, 0.323723, 0.412581, 0.495934, 0.876197", \
          "0.120372, 0.131451, 0.153695, 0.194698, 0.264137, 0.324951, 0.376268, 0.476133, 0.563447, 0.944013", \
          "0.14547, 0.159452, 0.187702, 0.240331, 0.330281, 0.408747, 0.473951, 0.597268, 0.701467, 1.09737", \
          "0.166945, 0.18314, 0.215968, 0.277422, 0.383421, 0.476438, 0.553659, 0.698287, 0.818458, 1.25055" \
          );
        }
        fall_transition ("sg13g2_nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001145, 0.002624, 0.00601, 0.01377, 0.02265, 0.03154, 0.05189, 0.07225, 0.1655");
          values ( \
          "0.0167924, 0.0203049, 0.0283404, 0.0467213, 0.0887928, 0.136935, 0.185127, 0.295436, 0.405764, 0.911156", \
          "0.0167976, 0.0203032, 0.0283402, 0.0467169, 0.0888032, 0.13694, 0.185131, 0.295408, 0.40576, 0.911202", \
          "0.016799, 0.0203119, 0.0283501, 0.0467217, 0.0888002, 0.13694, 0.185133, 0.295434, 0.405783, 0.911222", \
          "0.0188079, 0.0218863, 0.0291952, 0.0467792, 0.088811, 0.136939, 0.185123, 0.295436, 0.405793, 0.911193", \
          "0.0284528, 0.0317954, 0.0390132, 0.054097, 0.0913923, 0.137332, 0.185124, 0.295445, 0.405766, 0.911243", \
          "0.0493209, 0.053546, 0.062336, 0.0798152, 0.114705, 0.153215, 0.195134, 0.298003, 0.405903, 0.91127", \
          "0.0710241, 0.0760654, 0.0865103, 0.106796, 0.145189, 0.184165, 0.221394, 0.314178, 0.414773, 0.911283", \
          "0.0908114, 0.0965101, 0.108417, 0.131437, 0.173828, 0.215237, 0.253773, 0.339638, 0.433264, 0.911934", \
          "0.129009, 0.136224, 0.151255, 0.180248, 0.231973, 0.280024, 0.322707, 0.412053, 0.496441, 0.933958", \
          "0.161032, 0.169693, 0.187728, 0.222259, 0.283074, 0.338151, 0.38585, 0.482092, 0.570276, 0.97754" \
          );
        }
      }
    }
  }
}
