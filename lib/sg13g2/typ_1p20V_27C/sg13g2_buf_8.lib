/* grazespan_sg13g2_buf_8_typ_1p20V_27C: written by `graze liberty sg13g2 typ_1p20V_27C sg13g2_buf_8`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_buf_8_typ_1p20V_27C") {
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
  lu_table_template ("sg13g2_buf_8_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
    index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
  }
  cell ("sg13g2_buf_8") {
    area : 23.5872;
    cell_footprint : "buf";
    pin ("A") {
      direction : input;
      capacitance : 0.00968725;
      rise_capacitance : 0.00968633;
      fall_capacitance : 0.00968817;
    }
    pin ("X") {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0382639, 0.0390542, 0.0413483, 0.0473665, 0.0627215, 0.107015, 0.247761, 0.704005", \
          "0.0408866, 0.0416736, 0.0439685, 0.049987, 0.0653396, 0.109645, 0.250393, 0.706617", \
          "0.047027, 0.0478143, 0.0501039, 0.0560955, 0.0714015, 0.115732, 0.256517, 0.712752", \
          "0.0613182, 0.0620975, 0.06436, 0.0702847, 0.0854868, 0.12984, 0.270738, 0.727014", \
          "0.0889645, 0.0898712, 0.0924604, 0.0989476, 0.11447, 0.158624, 0.299555, 0.75592", \
          "0.129274, 0.130433, 0.133783, 0.142073, 0.159804, 0.204291, 0.344749, 0.800904", \
          "0.18583, 0.187227, 0.191385, 0.202198, 0.224863, 0.271766, 0.411404, 0.866886", \
          "0.26476, 0.266321, 0.271179, 0.284623, 0.314691, 0.370892, 0.510365, 0.964666" \
          );
        }
        rise_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0111828, 0.0117142, 0.0133616, 0.0186696, 0.0366514, 0.0984994, 0.30222, 0.964734", \
          "0.0111821, 0.0117076, 0.0133725, 0.0186715, 0.0366534, 0.0984951, 0.302227, 0.964692", \
          "0.0111887, 0.0117175, 0.0133791, 0.0186881, 0.0366668, 0.0985043, 0.302215, 0.964685", \
          "0.011259, 0.011785, 0.0134698, 0.0187947, 0.0367168, 0.0985121, 0.302223, 0.964727", \
          "0.0151213, 0.0155649, 0.0169948, 0.0215807, 0.037924, 0.0986049, 0.302233, 0.964751", \
          "0.0231113, 0.0236264, 0.0252072, 0.0296928, 0.043762, 0.100513, 0.302489, 0.964701", \
          "0.0363372, 0.036879, 0.0386639, 0.0439434, 0.0572208, 0.106385, 0.304155, 0.965135", \
          "0.058021, 0.058544, 0.060379, 0.066529, 0.08223, 0.123939, 0.308776, 0.96685" \
          );
        }
        cell_fall ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0459435, 0.0467707, 0.0491696, 0.0553296, 0.0697705, 0.106731, 0.219298, 0.582759", \
          "0.048385, 0.0492097, 0.0516037, 0.0577572, 0.0722001, 0.109168, 0.221737, 0.585193", \
          "0.0542001, 0.0550215, 0.0574065, 0.0635327, 0.0779449, 0.114926, 0.227519, 0.590977", \
          "0.0678318, 0.0686491, 0.0710141, 0.0770859, 0.0914477, 0.128478, 0.241139, 0.604627", \
          "0.0956673, 0.0965554, 0.0991139, 0.105543, 0.120239, 0.157364, 0.27008, 0.633605", \
          "0.13574, 0.136819, 0.139987, 0.147877, 0.164733, 0.20336, 0.316092, 0.679277", \
          "0.188929, 0.190218, 0.194087, 0.204109, 0.225114, 0.267191, 0.379996, 0.742834", \
          "0.257222, 0.258692, 0.263212, 0.275584, 0.302997, 0.353776, 0.468876, 0.830604" \
          );
        }
        fall_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0125585, 0.0130431, 0.0145408, 0.0189869, 0.0325515, 0.077336, 0.227846, 0.720035", \
          "0.0125626, 0.013051, 0.0145421, 0.0189863, 0.0325552, 0.0773309, 0.227854, 0.720042", \
          "0.0125637, 0.013052, 0.0145501, 0.0190053, 0.032563, 0.0773449, 0.227863, 0.720044", \
          "0.0125884, 0.0130768, 0.0145894, 0.019072, 0.0326329, 0.07736, 0.227862, 0.720052", \
          "0.015635, 0.0160805, 0.0174199, 0.021392, 0.033897, 0.0776071, 0.227871, 0.720033", \
          "0.0237287, 0.0241693, 0.0255751, 0.0294307, 0.0406853, 0.0812896, 0.228618, 0.720073", \
          "0.0371953, 0.0376506, 0.0391558, 0.0434534, 0.0541378, 0.0896346, 0.231849, 0.720988", \
          "0.058935, 0.059348, 0.060908, 0.065927, 0.078224, 0.109339, 0.239387, 0.724232" \
          );
        }
      }
    }
  }
}
