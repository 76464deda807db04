/* grazespan_sg13g2_buf_8_typ_1p20V_25C: written by `graze liberty sg13g2 typ_1p20V_25C sg13g2_buf_8`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_buf_8_typ_1p20V_25C") {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions ("typ_1p20V_25C") {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : "typ_1p20V_25C";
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
      capacitance : 0.00968796;
      rise_capacitance : 0.00968708;
      fall_capacitance : 0.00968883;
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
          "0.0382374, 0.0390253, 0.0413159, 0.047325, 0.0626581, 0.106896, 0.247471, 0.703165", \
          "0.0408655, 0.0416517, 0.0439418, 0.0499512, 0.0652819, 0.109528, 0.25011, 0.705793", \
          "0.0470183, 0.0478044, 0.05009, 0.0560707, 0.0713559, 0.11563, 0.256243, 0.711931", \
          "0.0613354, 0.0621133, 0.0643714, 0.0702876, 0.0854655, 0.129766, 0.270491, 0.726223", \
          "0.0890625, 0.089966, 0.0925515, 0.0990273, 0.114524, 0.158626, 0.299377, 0.755175", \
          "0.129535, 0.130693, 0.13404, 0.142323, 0.160025, 0.204457, 0.344733, 0.80036", \
          "0.186349, 0.187745, 0.19192, 0.202739, 0.225368, 0.272207, 0.411673, 0.86659", \
          "0.26565, 0.267228, 0.272089, 0.285545, 0.31563, 0.371772, 0.511015, 0.964758" \
          );
        }
        rise_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0111668, 0.0116914, 0.0133437, 0.0186358, 0.0365947, 0.0983573, 0.301782, 0.963356", \
          "0.0111607, 0.0116872, 0.013338, 0.0186302, 0.0365974, 0.098363, 0.301799, 0.963351", \
          "0.011163, 0.0116966, 0.0133533, 0.0186534, 0.036611, 0.0983617, 0.301781, 0.963313", \
          "0.0112369, 0.011772, 0.013454, 0.0187595, 0.0366572, 0.0983714, 0.301789, 0.963348", \
          "0.0150719, 0.0155254, 0.0169498, 0.0215351, 0.0378586, 0.0984691, 0.301788, 0.963311", \
          "0.023077, 0.023577, 0.0251909, 0.0296634, 0.0436961, 0.100358, 0.30207, 0.963377", \
          "0.0363084, 0.0368736, 0.038696, 0.0439685, 0.0571629, 0.106229, 0.303725, 0.963758", \
          "0.058033, 0.0585, 0.060381, 0.066526, 0.082152, 0.123871, 0.308307, 0.965497" \
          );
        }
        cell_fall ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0459319, 0.046758, 0.0491539, 0.0553054, 0.069724, 0.106624, 0.219021, 0.581922", \
          "0.0483773, 0.0492021, 0.0515927, 0.0577376, 0.0721584, 0.109071, 0.221466, 0.584365", \
          "0.0542023, 0.0550234, 0.0574052, 0.0635227, 0.0779132, 0.114837, 0.227256, 0.590154", \
          "0.0678551, 0.0686706, 0.071034, 0.0770968, 0.0914371, 0.12841, 0.240899, 0.603826", \
          "0.0957542, 0.0966423, 0.0991949, 0.105615, 0.120287, 0.157354, 0.269906, 0.632859", \
          "0.135963, 0.137045, 0.140211, 0.148093, 0.164924, 0.203493, 0.316049, 0.678658", \
          "0.189335, 0.190634, 0.194516, 0.204541, 0.225528, 0.267544, 0.380202, 0.742426", \
          "0.257873, 0.259368, 0.263872, 0.276265, 0.303699, 0.354393, 0.469292, 0.830439" \
          );
        }
        fall_transition ("sg13g2_buf_8_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001625, 0.00528, 0.01716, 0.05575, 0.1812, 0.5887, 1.913");
          values ( \
          "0.0125434, 0.0130248, 0.0145193, 0.0189585, 0.0325024, 0.0772169, 0.227446, 0.718759", \
          "0.0125432, 0.0130321, 0.0145209, 0.0189575, 0.0324973, 0.0772094, 0.227458, 0.718737", \
          "0.0125465, 0.0130325, 0.0145301, 0.0189759, 0.0325161, 0.0772207, 0.227466, 0.718768", \
          "0.0125693, 0.013058, 0.0145714, 0.0190402, 0.0325822, 0.0772348, 0.227473, 0.718777", \
          "0.0156048, 0.0160476, 0.0173796, 0.0213464, 0.033837, 0.0774727, 0.227499, 0.718767", \
          "0.0236894, 0.0241511, 0.0255379, 0.0293835, 0.0406183, 0.0811479, 0.228224, 0.718763", \
          "0.0371829, 0.0376184, 0.0391261, 0.043432, 0.0540619, 0.0895177, 0.231451, 0.71973", \
          "0.058928, 0.059366, 0.060932, 0.065915, 0.078037, 0.10919, 0.238914, 0.722925" \
          );
        }
      }
    }
  }
}
