/* grazespan_sky130_fd_sc_hd__nand2_1_tt_125C_1v80: written by `graze liberty sky130 tt_125C_1v80 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_tt_125C_1v80") {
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
  nom_voltage : 1.8;
  operating_conditions ("tt_125C_1v80") {
    process : 1;
    temperature : 125;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_125C_1v80";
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
      capacitance : 0.00258747;
      rise_capacitance : 0.0025881;
      fall_capacitance : 0.00258684;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00252121;
      rise_capacitance : 0.00253756;
      fall_capacitance : 0.00250486;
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
          "0.0233436, 0.0272478, 0.0354062, 0.0526029, 0.0894244, 0.168871, 0.341067, 0.714632", \
          "0.0251181, 0.0290934, 0.0374051, 0.0547959, 0.0917837, 0.171348, 0.343599, 0.717202", \
          "0.0299086, 0.0338355, 0.042174, 0.0597301, 0.0969475, 0.17669, 0.349058, 0.72271", \
          "0.0409567, 0.045588, 0.0539863, 0.0714405, 0.108776, 0.188742, 0.361297, 0.735047", \
          "0.0561589, 0.0632024, 0.0762351, 0.0985359, 0.136419, 0.216365, 0.389071, 0.762959", \
          "0.0762624, 0.0866251, 0.106136, 0.140078, 0.194746, 0.280085, 0.452407, 0.826244", \
          "0.103957, 0.118601, 0.146416, 0.195942, 0.278337, 0.406075, 0.59781, 0.970462", \
          "0.142411, 0.163056, 0.202302, 0.27233, 0.39087, 0.581687, 0.872293, 1.30045" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0211236, 0.0263664, 0.0377444, 0.0624116, 0.115984, 0.23215, 0.48427, 1.03135", \
          "0.0211278, 0.0263648, 0.037743, 0.0624109, 0.115984, 0.232144, 0.48426, 1.03137", \
          "0.0211384, 0.0263634, 0.0377411, 0.062412, 0.115987, 0.232147, 0.484271, 1.0314", \
          "0.0275841, 0.0312567, 0.0403511, 0.0627598, 0.115987, 0.232154, 0.484246, 1.03138", \
          "0.0433547, 0.04841, 0.0578285, 0.0749162, 0.119755, 0.232164, 0.484266, 1.03138", \
          "0.0671573, 0.0749044, 0.0892491, 0.11368, 0.153363, 0.245671, 0.4843, 1.03135", \
          "0.106421, 0.117513, 0.138603, 0.175916, 0.236064, 0.328097, 0.522301, 1.03214", \
          "0.177286, 0.192653, 0.221977, 0.275039, 0.3651, 0.505939, 0.715046, 1.12916" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0263907, 0.030485, 0.0391754, 0.0576793, 0.0974817, 0.183509, 0.370048, 0.774772", \
          "0.0276452, 0.0318386, 0.0406869, 0.0593699, 0.0993219, 0.185439, 0.372025, 0.776783", \
          "0.0314327, 0.0356705, 0.0446443, 0.0635385, 0.103713, 0.190001, 0.376685, 0.781478", \
          "0.0408958, 0.0457049, 0.0547342, 0.0736671, 0.114034, 0.200495, 0.387351, 0.792237", \
          "0.0537388, 0.0607683, 0.0740436, 0.0973969, 0.138286, 0.224804, 0.411646, 0.816654", \
          "0.0696931, 0.0797265, 0.0988004, 0.132746, 0.189405, 0.281067, 0.467557, 0.872125", \
          "0.0884965, 0.102724, 0.129754, 0.178019, 0.259653, 0.390997, 0.596382, 0.999545", \
          "0.107044, 0.12713, 0.165366, 0.233657, 0.349345, 0.537597, 0.834825, 1.29246" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0221545, 0.0274477, 0.038936, 0.0638265, 0.11786, 0.235004, 0.489199, 1.04091", \
          "0.0221548, 0.0274529, 0.0389418, 0.063832, 0.11786, 0.234985, 0.4892, 1.04087", \
          "0.0221135, 0.0274372, 0.0389346, 0.0638339, 0.117856, 0.234985, 0.48921, 1.04094", \
          "0.0271158, 0.0311877, 0.0408538, 0.063996, 0.117865, 0.234995, 0.489228, 1.04091", \
          "0.0398201, 0.0452656, 0.0557665, 0.074758, 0.121041, 0.235017, 0.489239, 1.04094", \
          "0.061836, 0.0690861, 0.0829795, 0.108167, 0.152071, 0.247293, 0.489245, 1.04094", \
          "0.10219, 0.112248, 0.131225, 0.16538, 0.224209, 0.323556, 0.524833, 1.04148", \
          "0.17718, 0.191628, 0.218679, 0.266422, 0.347051, 0.48081, 0.702115, 1.1336" \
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
          "0.0303421, 0.0341236, 0.042179, 0.0593481, 0.0962157, 0.175741, 0.348011, 0.721611", \
          "0.032266, 0.0360853, 0.044205, 0.0614492, 0.0983796, 0.177944, 0.350236, 0.723866", \
          "0.0371624, 0.041022, 0.0492104, 0.0665518, 0.103593, 0.183245, 0.355583, 0.72924", \
          "0.0492996, 0.0530789, 0.061223, 0.0785787, 0.115696, 0.195452, 0.367864, 0.741573", \
          "0.0700477, 0.0757652, 0.0868129, 0.106706, 0.14371, 0.223391, 0.395835, 0.769568", \
          "0.0982039, 0.106725, 0.123358, 0.153578, 0.204418, 0.287536, 0.459531, 0.833037", \
          "0.137558, 0.14962, 0.173461, 0.217773, 0.294419, 0.416949, 0.60543, 0.977657", \
          "0.196465, 0.213188, 0.246284, 0.308214, 0.417929, 0.600432, 0.884348, 1.30826" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0280679, 0.0333055, 0.0446872, 0.0693876, 0.123045, 0.239351, 0.491656, 1.03899", \
          "0.028067, 0.0333073, 0.0446867, 0.0693882, 0.123042, 0.239354, 0.49166, 1.03899", \
          "0.0280573, 0.0333004, 0.0446897, 0.0693847, 0.12304, 0.239353, 0.49165, 1.03899", \
          "0.0315339, 0.0359417, 0.0460318, 0.069448, 0.12305, 0.239355, 0.491661, 1.03901", \
          "0.0473594, 0.0520381, 0.0607461, 0.0793377, 0.125963, 0.239364, 0.491666, 1.03902", \
          "0.0729967, 0.0801646, 0.0936573, 0.117179, 0.156978, 0.251577, 0.49165, 1.03902", \
          "0.112427, 0.123307, 0.144032, 0.180526, 0.239689, 0.331225, 0.528117, 1.03968", \
          "0.177722, 0.193435, 0.22338, 0.277335, 0.368049, 0.508884, 0.718053, 1.13491" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0308045, 0.0348354, 0.043441, 0.061871, 0.101621, 0.187619, 0.37414, 0.778869", \
          "0.0325908, 0.0367091, 0.0454498, 0.0640198, 0.103884, 0.189952, 0.376511, 0.781253", \
          "0.0364523, 0.0406508, 0.0495426, 0.0683215, 0.108382, 0.194587, 0.381224, 0.786", \
          "0.0443546, 0.0489008, 0.0579213, 0.0768633, 0.117174, 0.203612, 0.390412, 0.795287", \
          "0.0563186, 0.0621847, 0.0736233, 0.0953226, 0.136645, 0.223419, 0.410503, 0.815559", \
          "0.0710297, 0.0796725, 0.0960653, 0.125321, 0.176257, 0.268055, 0.45565, 0.861064", \
          "0.0854716, 0.0983546, 0.122671, 0.165536, 0.237031, 0.354045, 0.557452, 0.963714", \
          "0.096372, 0.114876, 0.149959, 0.212191, 0.316087, 0.482123, 0.745831, 1.19425" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.022157, 0.0274536, 0.0389414, 0.0638302, 0.11786, 0.235, 0.48923, 1.04091", \
          "0.0221603, 0.0274505, 0.0389422, 0.0638316, 0.117863, 0.234988, 0.489226, 1.04094", \
          "0.022183, 0.0274648, 0.0389448, 0.0638341, 0.117864, 0.234994, 0.489218, 1.04094", \
          "0.0245719, 0.0292928, 0.039942, 0.0639372, 0.117868, 0.234995, 0.489223, 1.04092", \
          "0.0341582, 0.0389633, 0.0490471, 0.0701417, 0.120009, 0.235008, 0.489226, 1.04088", \
          "0.054121, 0.0597054, 0.071031, 0.0936054, 0.139403, 0.243069, 0.489471, 1.04097", \
          "0.0935846, 0.100531, 0.11452, 0.141492, 0.192668, 0.292586, 0.512468, 1.04233", \
          "0.164796, 0.174668, 0.194167, 0.230536, 0.295309, 0.411064, 0.630062, 1.10114" \
          );
        }
      }
    }
  }
}
