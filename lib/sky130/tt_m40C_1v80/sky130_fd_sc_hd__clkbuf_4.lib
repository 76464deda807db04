/* grazespan_sky130_fd_sc_hd__clkbuf_4_tt_m40C_1v80: written by `graze liberty sky130 tt_m40C_1v80 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_tt_m40C_1v80") {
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
  nom_voltage : 1.8;
  operating_conditions ("tt_m40C_1v80") {
    process : 1;
    temperature : -40;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_m40C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__clkbuf_4_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
    index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
  }
  cell ("sky130_fd_sc_hd__clkbuf_4") {
    area : 7.5072000000;
    cell_footprint : "sky130_fd_sc_hd__clkbuf";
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
      capacitance : 0.00226937;
      rise_capacitance : 0.00226969;
      fall_capacitance : 0.00226904;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0835754, 0.0863295, 0.0926776, 0.106666, 0.138064, 0.214657, 0.411918, 0.926525", \
          "0.085942, 0.0886965, 0.0950469, 0.109035, 0.14044, 0.217044, 0.414304, 0.928899", \
          "0.0913453, 0.0940999, 0.100448, 0.114439, 0.145841, 0.222459, 0.419727, 0.934317", \
          "0.103812, 0.106566, 0.112911, 0.126873, 0.158211, 0.234838, 0.432156, 0.946778", \
          "0.132656, 0.135394, 0.141702, 0.155589, 0.186818, 0.263412, 0.460876, 0.9756", \
          "0.186155, 0.189284, 0.196276, 0.211001, 0.242797, 0.319325, 0.516762, 1.03161", \
          "0.260851, 0.264946, 0.273805, 0.291251, 0.325225, 0.402228, 0.599583, 1.11425", \
          "0.353788, 0.359396, 0.371473, 0.394641, 0.435212, 0.514614, 0.710976, 1.22555" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0203965, 0.0225804, 0.0281777, 0.0425015, 0.0807716, 0.185069, 0.461955, 1.18694", \
          "0.0203862, 0.0225923, 0.0281642, 0.0424886, 0.0807726, 0.18508, 0.461964, 1.18694", \
          "0.020386, 0.0225757, 0.0281864, 0.0425052, 0.0807738, 0.185078, 0.46195, 1.18695", \
          "0.0203978, 0.022605, 0.0282001, 0.0425228, 0.0807832, 0.18507, 0.46196, 1.18701", \
          "0.0205336, 0.0227442, 0.0283395, 0.0426527, 0.0808614, 0.185094, 0.46197, 1.18699", \
          "0.0257182, 0.027652, 0.032748, 0.0460332, 0.0826285, 0.185488, 0.461971, 1.18702", \
          "0.0365797, 0.0386279, 0.0435395, 0.0555468, 0.0888337, 0.18794, 0.462729, 1.18706", \
          "0.055187, 0.057744, 0.063563, 0.075937, 0.105093, 0.194806, 0.464545, 1.18807" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.108529, 0.11117, 0.117114, 0.129366, 0.153458, 0.203361, 0.321391, 0.625732", \
          "0.111357, 0.114, 0.119947, 0.132204, 0.156307, 0.206218, 0.324255, 0.62858", \
          "0.117928, 0.120568, 0.126512, 0.138772, 0.162886, 0.212805, 0.330844, 0.635171", \
          "0.13331, 0.135946, 0.14188, 0.154112, 0.178179, 0.228095, 0.346146, 0.650465", \
          "0.169048, 0.171676, 0.177592, 0.189781, 0.213818, 0.263742, 0.381789, 0.686164", \
          "0.250227, 0.252888, 0.258865, 0.271096, 0.295198, 0.345277, 0.463375, 0.767798", \
          "0.400374, 0.403841, 0.411448, 0.426426, 0.453809, 0.506463, 0.625332, 0.929316", \
          "0.653827, 0.658584, 0.668871, 0.688811, 0.723748, 0.784201, 0.906274, 1.21027" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0215563, 0.0231454, 0.0269189, 0.0356872, 0.0565994, 0.110373, 0.257379, 0.652781", \
          "0.0215645, 0.0231438, 0.0269265, 0.0356866, 0.0566199, 0.110364, 0.257389, 0.652817", \
          "0.021563, 0.0231542, 0.0269274, 0.0356756, 0.0566195, 0.110354, 0.257409, 0.652852", \
          "0.0215728, 0.0231634, 0.0269384, 0.0357061, 0.0566342, 0.110385, 0.257421, 0.652813", \
          "0.0215774, 0.0231771, 0.0269776, 0.0357691, 0.0567238, 0.110397, 0.257415, 0.652823", \
          "0.0229038, 0.0244237, 0.0280184, 0.0365796, 0.0572555, 0.110667, 0.257501, 0.652868", \
          "0.0335502, 0.0352331, 0.0390243, 0.047399, 0.0664484, 0.116367, 0.25919, 0.653052", \
          "0.052562, 0.054587, 0.059156, 0.068689, 0.08834, 0.133587, 0.267249, 0.655331" \
          );
        }
      }
    }
  }
}
