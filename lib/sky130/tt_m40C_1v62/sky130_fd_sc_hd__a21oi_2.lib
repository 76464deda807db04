/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_m40C_1v62: written by `graze liberty sky130 tt_m40C_1v62 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_m40C_1v62") {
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
  lu_table_template ("sky130_fd_sc_hd__a21oi_2_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.06739, 0.1526");
  }
  cell ("sky130_fd_sc_hd__a21oi_2") {
    area : 8.758400000;
    cell_footprint : "sky130_fd_sc_hd__a21oi";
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
    pin ("A1") {
      direction : input;
      capacitance : 0.00440612;
      rise_capacitance : 0.00438585;
      fall_capacitance : 0.00442639;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00475336;
      rise_capacitance : 0.0047418;
      fall_capacitance : 0.00476492;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00458974;
      rise_capacitance : 0.00458919;
      fall_capacitance : 0.0045903;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A1&!B1) | (!A2&!B1)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2&!B1";
        sdf_cond : "A2&!B1";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.0895414, 0.0934491, 0.0973127, 0.10594, 0.114445, 0.133404, 0.152128, 0.194127, 0.235859, 0.330075, 0.424099, 0.849328, 1.8117", \
          "0.0909672, 0.0949434, 0.0988816, 0.107681, 0.116346, 0.135632, 0.154604, 0.196977, 0.23894, 0.333462, 0.427651, 0.853151, 1.81566", \
          "0.096481, 0.100418, 0.104332, 0.113115, 0.121815, 0.141263, 0.16043, 0.203227, 0.245519, 0.34052, 0.434986, 0.861002, 1.82379", \
          "0.112884, 0.116706, 0.120514, 0.129097, 0.137639, 0.156853, 0.175923, 0.218771, 0.261264, 0.356753, 0.451602, 0.878482, 1.8418", \
          "0.152828, 0.156567, 0.160295, 0.168706, 0.177082, 0.195967, 0.214772, 0.257199, 0.299462, 0.394843, 0.489855, 0.91765, 1.88191", \
          "0.238319, 0.242467, 0.246507, 0.255231, 0.263678, 0.282457, 0.301088, 0.343133, 0.385077, 0.479949, 0.574663, 1.00244, 1.96764", \
          "0.401592, 0.407363, 0.412963, 0.425134, 0.436695, 0.461198, 0.483989, 0.531485, 0.575021, 0.669818, 0.764343, 1.19148, 2.15686", \
          "0.562476, 0.570129, 0.577509, 0.593421, 0.608374, 0.639511, 0.667866, 0.725403, 0.777092, 0.882078, 0.977812, 1.40519, 2.3705", \
          "0.70928, 0.718706, 0.727825, 0.747344, 0.765587, 0.803289, 0.837219, 0.904905, 0.964461, 1.0828, 1.18804, 1.61889, 2.58429" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.0543955, 0.0591685, 0.0639338, 0.0747354, 0.0855272, 0.109942, 0.134311, 0.189421, 0.24446, 0.369073, 0.493626, 1.05743, 2.33387", \
          "0.0544362, 0.0591976, 0.0639572, 0.0747492, 0.0855339, 0.109939, 0.134314, 0.189424, 0.244461, 0.369079, 0.493634, 1.05741, 2.33387", \
          "0.0544966, 0.0592472, 0.0639987, 0.0747785, 0.0855569, 0.109952, 0.134319, 0.189418, 0.244463, 0.369065, 0.493622, 1.0574, 2.33387", \
          "0.0545608, 0.0593055, 0.0640514, 0.074816, 0.0855841, 0.109967, 0.13432, 0.189427, 0.244466, 0.369084, 0.493636, 1.05743, 2.33381", \
          "0.0547022, 0.0594279, 0.0641588, 0.0748882, 0.0856411, 0.10999, 0.134327, 0.189438, 0.244467, 0.369085, 0.493641, 1.05743, 2.33388", \
          "0.0613487, 0.065597, 0.069849, 0.079674, 0.0896085, 0.112482, 0.135713, 0.189666, 0.244517, 0.369098, 0.493629, 1.05745, 2.33385", \
          "0.0874648, 0.0924478, 0.097282, 0.107958, 0.118313, 0.140644, 0.161772, 0.208942, 0.258088, 0.374379, 0.494911, 1.05747, 2.33391", \
          "0.116707, 0.122454, 0.128031, 0.140241, 0.151799, 0.176401, 0.199591, 0.248567, 0.294634, 0.400359, 0.512617, 1.0575, 2.33395", \
          "0.145338, 0.151964, 0.158276, 0.171982, 0.184827, 0.211892, 0.236807, 0.288738, 0.336939, 0.439592, 0.543943, 1.06526, 2.33394" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.0229453, 0.0240877, 0.0252092, 0.0276852, 0.0300949, 0.0353678, 0.0404701, 0.051654, 0.0625478, 0.0867353, 0.110595, 0.217458, 0.458013", \
          "0.0253627, 0.0264999, 0.0276185, 0.0300897, 0.0324931, 0.0377582, 0.0428525, 0.0540343, 0.0649243, 0.0891127, 0.112975, 0.219844, 0.460393", \
          "0.0311568, 0.0322705, 0.0333662, 0.0358043, 0.0381874, 0.0434251, 0.0485034, 0.0596745, 0.07056, 0.0947489, 0.118614, 0.225488, 0.466051", \
          "0.0449958, 0.0461065, 0.0471768, 0.049465, 0.0517014, 0.0567348, 0.0617024, 0.0727609, 0.0836256, 0.107804, 0.131671, 0.238552, 0.479122", \
          "0.0684005, 0.0700374, 0.0716093, 0.0750201, 0.0782225, 0.0849044, 0.090949, 0.103124, 0.113926, 0.137815, 0.161619, 0.268492, 0.509023", \
          "0.102824, 0.105316, 0.107729, 0.112942, 0.117818, 0.127997, 0.137221, 0.155677, 0.171832, 0.203136, 0.229892, 0.336549, 0.576915", \
          "0.150272, 0.154192, 0.157986, 0.166173, 0.173874, 0.189888, 0.204363, 0.233233, 0.258348, 0.306673, 0.347505, 0.48854, 0.731205", \
          "0.183135, 0.188426, 0.193486, 0.204463, 0.214761, 0.236152, 0.255446, 0.293812, 0.326995, 0.390543, 0.443967, 0.626364, 0.907107", \
          "0.2045, 0.21098, 0.217244, 0.230689, 0.243355, 0.269516, 0.293101, 0.339827, 0.380159, 0.457012, 0.521283, 0.73933, 1.07094" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.0204413, 0.0216517, 0.0228482, 0.0255266, 0.0282114, 0.0342191, 0.0401513, 0.0535643, 0.0669642, 0.0974083, 0.127874, 0.266433, 0.580721", \
          "0.0202472, 0.0214572, 0.0226745, 0.0253831, 0.0280783, 0.0341008, 0.0400712, 0.0534951, 0.0669176, 0.0974105, 0.127935, 0.266494, 0.580957", \
          "0.0196094, 0.020884, 0.0221398, 0.0249465, 0.0277037, 0.0338339, 0.0398755, 0.0534148, 0.066883, 0.0973381, 0.12787, 0.26646, 0.580725", \
          "0.0215558, 0.0225933, 0.0235998, 0.0259914, 0.0284319, 0.0340292, 0.0397548, 0.0530479, 0.0666246, 0.0972889, 0.127836, 0.266576, 0.580758", \
          "0.0311933, 0.0324808, 0.0337445, 0.0364323, 0.0389793, 0.0443034, 0.0490632, 0.0597482, 0.0711522, 0.0988881, 0.12814, 0.266475, 0.580856", \
          "0.0491841, 0.0510758, 0.0528972, 0.0567932, 0.0604147, 0.0678704, 0.0745524, 0.0880325, 0.0998756, 0.123404, 0.146781, 0.269524, 0.580912", \
          "0.0824611, 0.085417, 0.0882625, 0.0943152, 0.0998667, 0.111145, 0.121158, 0.140748, 0.157557, 0.190022, 0.217767, 0.321535, 0.591654", \
          "0.115371, 0.11929, 0.123073, 0.131067, 0.13841, 0.153203, 0.166146, 0.191299, 0.212664, 0.253202, 0.287363, 0.407993, 0.643384", \
          "0.145927, 0.150762, 0.155375, 0.165121, 0.174026, 0.191848, 0.207392, 0.237314, 0.262503, 0.309883, 0.349523, 0.487467, 0.719514" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!B1";
        sdf_cond : "A1&!B1";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.116135, 0.119801, 0.123455, 0.131688, 0.139875, 0.1583, 0.176616, 0.217871, 0.258955, 0.351802, 0.444468, 0.863402, 1.81107", \
          "0.118321, 0.122028, 0.125714, 0.134015, 0.142262, 0.160796, 0.179188, 0.220567, 0.261726, 0.354667, 0.447387, 0.866403, 1.81411", \
          "0.12465, 0.128383, 0.132095, 0.140469, 0.148783, 0.167447, 0.185954, 0.227526, 0.26883, 0.361966, 0.454799, 0.874026, 1.82184", \
          "0.141327, 0.145048, 0.148751, 0.157106, 0.165414, 0.184097, 0.202634, 0.244332, 0.28576, 0.37914, 0.472148, 0.89174, 1.8398", \
          "0.180957, 0.184653, 0.188337, 0.196643, 0.204905, 0.223509, 0.241995, 0.283619, 0.325026, 0.418455, 0.511601, 0.931647, 1.8801", \
          "0.266508, 0.270202, 0.273892, 0.282179, 0.290416, 0.308941, 0.327369, 0.368865, 0.410181, 0.503482, 0.596523, 1.0167, 1.96561", \
          "0.437123, 0.441984, 0.446775, 0.457309, 0.467538, 0.489627, 0.510636, 0.55531, 0.597056, 0.690439, 0.783512, 1.20365, 2.15295", \
          "0.605918, 0.612079, 0.618105, 0.631328, 0.643991, 0.67112, 0.696526, 0.749582, 0.798358, 0.899342, 0.993121, 1.41378, 2.36337", \
          "0.760101, 0.767553, 0.774795, 0.790676, 0.805847, 0.838034, 0.867838, 0.929239, 0.984816, 1.09783, 1.19994, 1.62353, 2.5735" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.0719454, 0.0767327, 0.0815039, 0.0922943, 0.103052, 0.127321, 0.151503, 0.206099, 0.260549, 0.383695, 0.506697, 1.06298, 2.32172", \
          "0.0719601, 0.0767412, 0.0815055, 0.0922912, 0.103054, 0.127321, 0.151509, 0.206091, 0.260546, 0.383701, 0.5067, 1.06297, 2.32173", \
          "0.0719629, 0.0767452, 0.0815123, 0.0922959, 0.103058, 0.127321, 0.151509, 0.206102, 0.260551, 0.383693, 0.506703, 1.063, 2.32173", \
          "0.0719813, 0.0767576, 0.0815287, 0.092314, 0.103064, 0.127331, 0.151508, 0.206106, 0.260553, 0.383709, 0.506703, 1.06299, 2.32167", \
          "0.07202, 0.0767949, 0.0815567, 0.092335, 0.103074, 0.127341, 0.151517, 0.206102, 0.260557, 0.383713, 0.506689, 1.06299, 2.32173", \
          "0.0753741, 0.0798739, 0.0843782, 0.0945914, 0.104859, 0.128244, 0.1519, 0.206188, 0.260568, 0.383731, 0.506714, 1.06302, 2.32173", \
          "0.100435, 0.105261, 0.109958, 0.120373, 0.130495, 0.152475, 0.173469, 0.221906, 0.271664, 0.387973, 0.507615, 1.06306, 2.32178", \
          "0.129632, 0.13506, 0.140354, 0.151926, 0.163166, 0.18735, 0.210242, 0.259128, 0.305307, 0.412331, 0.524365, 1.06311, 2.32174", \
          "0.158637, 0.164663, 0.170566, 0.183469, 0.195748, 0.222006, 0.246557, 0.298248, 0.346631, 0.449855, 0.55477, 1.0712, 2.3218" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.0275971, 0.0287345, 0.0298525, 0.032322, 0.0347243, 0.03999, 0.0450845, 0.0562609, 0.0671514, 0.0913345, 0.115195, 0.222061, 0.462613", \
          "0.030333, 0.0314687, 0.0325849, 0.0350557, 0.0374572, 0.0427152, 0.0478092, 0.0589815, 0.0698711, 0.0940533, 0.117916, 0.22478, 0.465345", \
          "0.0362273, 0.0373558, 0.0384674, 0.0409283, 0.043322, 0.0485746, 0.0536642, 0.0648326, 0.0757216, 0.0999052, 0.123768, 0.230638, 0.471192", \
          "0.0489931, 0.050101, 0.0511855, 0.0535798, 0.0559263, 0.061117, 0.0661806, 0.0773362, 0.0882303, 0.112433, 0.136303, 0.243187, 0.483758", \
          "0.0729421, 0.0743527, 0.0757318, 0.0787049, 0.0815406, 0.0875736, 0.0932119, 0.105085, 0.116132, 0.140434, 0.16442, 0.27145, 0.512088", \
          "0.112559, 0.114644, 0.116645, 0.120998, 0.125107, 0.133686, 0.141546, 0.157462, 0.171676, 0.200394, 0.226432, 0.334813, 0.575901", \
          "0.173184, 0.176439, 0.179633, 0.186477, 0.192949, 0.206496, 0.218752, 0.243398, 0.264923, 0.306699, 0.342462, 0.472679, 0.718805", \
          "0.221025, 0.225476, 0.229759, 0.238998, 0.247733, 0.26597, 0.282444, 0.315379, 0.344052, 0.399068, 0.445499, 0.60672, 0.877995", \
          "0.257205, 0.262659, 0.267979, 0.279434, 0.290214, 0.312705, 0.333003, 0.373454, 0.408476, 0.475392, 0.531529, 0.722786, 1.02717" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.0203095, 0.0215055, 0.022728, 0.0254342, 0.0281075, 0.0341341, 0.0400994, 0.0535448, 0.0669338, 0.0974151, 0.127936, 0.266503, 0.580763", \
          "0.0202268, 0.0214405, 0.0226429, 0.0253516, 0.0280369, 0.0340668, 0.0400398, 0.0534797, 0.0668964, 0.0973816, 0.127918, 0.266475, 0.580998", \
          "0.0200298, 0.0212522, 0.0224629, 0.0252099, 0.0279042, 0.0339605, 0.0399663, 0.0534483, 0.0668772, 0.0973864, 0.127923, 0.266482, 0.580803", \
          "0.0206679, 0.021829, 0.0229484, 0.0255217, 0.0281096, 0.0339701, 0.0398386, 0.0532895, 0.0667858, 0.0973356, 0.127915, 0.266481, 0.580749", \
          "0.0268711, 0.0279909, 0.0291251, 0.0316071, 0.0340366, 0.0394201, 0.0446136, 0.0566554, 0.0691353, 0.0982278, 0.128142, 0.266516, 0.580813", \
          "0.0411674, 0.0425943, 0.044001, 0.0470385, 0.049989, 0.0562341, 0.0621538, 0.0746315, 0.0865542, 0.112382, 0.138691, 0.268507, 0.580961", \
          "0.0688659, 0.0710229, 0.0730886, 0.077569, 0.0817893, 0.0906163, 0.0986291, 0.114869, 0.129297, 0.15867, 0.18545, 0.299756, 0.587723", \
          "0.09652, 0.0993, 0.102015, 0.10782, 0.113323, 0.124656, 0.134859, 0.155103, 0.172807, 0.207404, 0.237608, 0.356707, 0.61891", \
          "0.122467, 0.125766, 0.129019, 0.136032, 0.142634, 0.156079, 0.168245, 0.192142, 0.212713, 0.252353, 0.286269, 0.41348, 0.666884" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1&!A2) | (!A1&A2) | (A1&!A2)";
        sdf_cond : "(!A1&!A2) | (!A1&A2) | (A1&!A2)";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.0868352, 0.0906277, 0.0943966, 0.102861, 0.111243, 0.130017, 0.148581, 0.190208, 0.231521, 0.324644, 0.417458, 0.83663, 1.78442", \
          "0.0878581, 0.0916691, 0.0954562, 0.103977, 0.112426, 0.13134, 0.150037, 0.191913, 0.23341, 0.326803, 0.419777, 0.839242, 1.78718", \
          "0.092445, 0.0962472, 0.100035, 0.108559, 0.117017, 0.135991, 0.154773, 0.196867, 0.238571, 0.332329, 0.425553, 0.845543, 1.79381", \
          "0.106737, 0.110498, 0.114242, 0.122675, 0.131062, 0.149913, 0.168622, 0.210684, 0.252442, 0.34644, 0.439915, 0.860635, 1.80949", \
          "0.142965, 0.146671, 0.15037, 0.15872, 0.167024, 0.185709, 0.204272, 0.246061, 0.287632, 0.381454, 0.474929, 0.896131, 1.84576", \
          "0.227499, 0.231498, 0.235376, 0.243841, 0.251722, 0.269984, 0.288364, 0.329848, 0.371184, 0.464572, 0.55776, 0.97861, 1.92869", \
          "0.386289, 0.392555, 0.398626, 0.411805, 0.424244, 0.450317, 0.474033, 0.521778, 0.563774, 0.656362, 0.749078, 1.16879, 2.11825", \
          "0.536642, 0.545005, 0.553063, 0.570547, 0.58704, 0.621448, 0.652634, 0.714974, 0.769354, 0.874576, 0.967105, 1.38551, 2.33401", \
          "0.671568, 0.681692, 0.691517, 0.712818, 0.732836, 0.774522, 0.812244, 0.887346, 0.95252, 1.07791, 1.18394, 1.60323, 2.55068" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.0718903, 0.0766806, 0.0814614, 0.0922637, 0.10303, 0.127315, 0.1515, 0.206098, 0.260549, 0.383705, 0.506687, 1.063, 2.33385", \
          "0.0718687, 0.0766683, 0.0814528, 0.0922549, 0.103024, 0.127305, 0.151504, 0.2061, 0.260547, 0.383702, 0.506687, 1.063, 2.33386", \
          "0.0718355, 0.076637, 0.0814255, 0.0922392, 0.103013, 0.12731, 0.151501, 0.2061, 0.26055, 0.383702, 0.506685, 1.06297, 2.33383", \
          "0.0717121, 0.0765223, 0.0813357, 0.0921779, 0.102971, 0.127293, 0.151493, 0.206099, 0.260553, 0.383704, 0.506701, 1.063, 2.33387", \
          "0.0708612, 0.0756293, 0.0804025, 0.0915425, 0.102522, 0.12709, 0.151396, 0.206098, 0.260558, 0.383699, 0.506699, 1.063, 2.33385", \
          "0.0854792, 0.0892758, 0.0931354, 0.10206, 0.111181, 0.132513, 0.154518, 0.206322, 0.260119, 0.383727, 0.506715, 1.063, 2.33389", \
          "0.134263, 0.139159, 0.143962, 0.154331, 0.164014, 0.184257, 0.202573, 0.242512, 0.286179, 0.393905, 0.509261, 1.06304, 2.33392", \
          "0.182748, 0.189022, 0.194994, 0.207693, 0.219579, 0.243973, 0.266003, 0.310335, 0.349362, 0.439672, 0.540998, 1.06315, 2.33385", \
          "0.227346, 0.234714, 0.241746, 0.256697, 0.27057, 0.298936, 0.324241, 0.374509, 0.418492, 0.505549, 0.59451, 1.07702, 2.33395" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.0118, 0.0123721, 0.0129382, 0.0142023, 0.0154544, 0.0182522, 0.0210286, 0.027276, 0.0335009, 0.0475782, 0.0616388, 0.125263, 0.269299", \
          "0.0144261, 0.0150142, 0.0155968, 0.0168909, 0.0181609, 0.0209924, 0.0237913, 0.0300605, 0.0363022, 0.0503975, 0.064461, 0.12811, 0.272145", \
          "0.0204635, 0.0211335, 0.0217348, 0.0230539, 0.0243405, 0.0272069, 0.0300254, 0.0363406, 0.0425919, 0.056718, 0.0708012, 0.134468, 0.278518", \
          "0.0303227, 0.0313926, 0.032409, 0.0345463, 0.0364983, 0.0404228, 0.043865, 0.0505446, 0.0568136, 0.0709451, 0.0850297, 0.148708, 0.292771", \
          "0.0449198, 0.046643, 0.048281, 0.0517251, 0.0548696, 0.0611789, 0.0666807, 0.0772641, 0.0861958, 0.103008, 0.117304, 0.180876, 0.32486", \
          "0.0654714, 0.0682997, 0.0709803, 0.076603, 0.0817244, 0.0919701, 0.100872, 0.117901, 0.132166, 0.158704, 0.180546, 0.253905, 0.397493", \
          "0.0903159, 0.0951887, 0.0997767, 0.10935, 0.117995, 0.13513, 0.149881, 0.177822, 0.201004, 0.243726, 0.278503, 0.393126, 0.562764", \
          "0.102599, 0.109515, 0.116023, 0.129527, 0.141664, 0.165537, 0.185924, 0.224181, 0.255641, 0.313124, 0.359561, 0.511043, 0.732044", \
          "0.10569, 0.114522, 0.122819, 0.139989, 0.155366, 0.185497, 0.211069, 0.258748, 0.297679, 0.368291, 0.424977, 0.6084, 0.873386" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.06739, 0.1526");
          values ( \
          "0.0094054, 0.0102001, 0.0109824, 0.0127583, 0.0145214, 0.0184843, 0.0224008, 0.0310178, 0.0393705, 0.0579285, 0.0763272, 0.159489, 0.347741", \
          "0.00941015, 0.0101968, 0.010983, 0.0127619, 0.0145244, 0.0184896, 0.0224045, 0.0310196, 0.0393727, 0.0579327, 0.0763284, 0.159487, 0.347734", \
          "0.010626, 0.0112662, 0.0119201, 0.0134543, 0.0150135, 0.0187018, 0.0224414, 0.0310246, 0.0393746, 0.0579326, 0.0763275, 0.159494, 0.347637", \
          "0.017887, 0.0183815, 0.0188936, 0.0200293, 0.0211369, 0.0235228, 0.0263951, 0.0333976, 0.0406949, 0.0581591, 0.0763287, 0.159464, 0.347628", \
          "0.0324391, 0.03301, 0.0336024, 0.0349631, 0.0363037, 0.0392899, 0.0421471, 0.0481245, 0.0534896, 0.0667551, 0.0817268, 0.159512, 0.347752", \
          "0.0580754, 0.0588233, 0.0595843, 0.0613435, 0.0631282, 0.0671082, 0.0709487, 0.0790767, 0.086504, 0.101428, 0.114384, 0.174915, 0.34843", \
          "0.107373, 0.108156, 0.109061, 0.111195, 0.113422, 0.118627, 0.123847, 0.135095, 0.145495, 0.166628, 0.185208, 0.251689, 0.385994", \
          "0.158113, 0.158919, 0.159767, 0.161973, 0.164471, 0.170389, 0.176509, 0.189968, 0.202691, 0.228705, 0.251715, 0.334475, 0.468209", \
          "0.206355, 0.207039, 0.207853, 0.210078, 0.212642, 0.219058, 0.225779, 0.240911, 0.255317, 0.285172, 0.311618, 0.407472, 0.562084" \
          );
        }
      }
    }
  }
}
