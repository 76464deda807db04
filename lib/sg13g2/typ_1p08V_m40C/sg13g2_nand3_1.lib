/* grazespan_sg13g2_nand3_1_typ_1p08V_m40C: written by `graze liberty sg13g2 typ_1p08V_m40C sg13g2_nand3_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sg13g2_nand3_1_typ_1p08V_m40C") {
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
  nom_voltage : 1.08;
  operating_conditions ("typ_1p08V_m40C") {
    process : 1;
    temperature : -40;
    voltage : 1.08;
  }
  default_operating_conditions : "typ_1p08V_m40C";
  voltage_map ("VDD", 1.08);
  voltage_map ("VSS", 0);
  lu_table_template ("sg13g2_nand3_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
  }
  cell ("sg13g2_nand3_1") {
    area : 9.072;
    cell_footprint : "nand3";
    pin ("A") {
      direction : input;
      capacitance : 0.00371578;
      rise_capacitance : 0.00371595;
      fall_capacitance : 0.0037156;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00359812;
      rise_capacitance : 0.00365584;
      fall_capacitance : 0.00354039;
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00358325;
      rise_capacitance : 0.00364771;
      fall_capacitance : 0.00351878;
    }
    pin ("Y") {
      direction : output;
      function : "!(A*B*C)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B&C";
        sdf_cond : "B&C";
        cell_rise ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0210612, 0.0233126, 0.0283183, 0.0394744, 0.0646257, 0.0932856, 0.121903, 0.187301, 0.252661, 0.402098, 0.551567", \
          "0.023773, 0.0260719, 0.0311741, 0.042453, 0.0677094, 0.096407, 0.125062, 0.190478, 0.255841, 0.405289, 0.554741", \
          "0.030175, 0.032491, 0.0376495, 0.0490729, 0.074506, 0.103279, 0.13197, 0.19745, 0.26281, 0.412316, 0.561801", \
          "0.0448748, 0.0475304, 0.0526994, 0.0641543, 0.0897442, 0.118635, 0.147399, 0.212959, 0.278381, 0.427935, 0.57737", \
          "0.0682567, 0.0727608, 0.0816688, 0.0976067, 0.12447, 0.153438, 0.182262, 0.247921, 0.313395, 0.463037, 0.612544", \
          "0.101636, 0.109332, 0.124529, 0.151685, 0.195449, 0.231774, 0.26143, 0.32715, 0.392622, 0.542292, 0.691822", \
          "0.145271, 0.158165, 0.183832, 0.230064, 0.304696, 0.366271, 0.415279, 0.502957, 0.5724, 0.722067, 0.871478", \
          "0.175096, 0.192273, 0.226763, 0.289558, 0.392013, 0.476799, 0.544184, 0.664278, 0.758294, 0.925376, 1.07491", \
          "0.195615, 0.216225, 0.257809, 0.334211, 0.460187, 0.565059, 0.648547, 0.797128, 0.913136, 1.11802, 1.27841" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0178948, 0.0208614, 0.0276801, 0.0432489, 0.0788306, 0.11955, 0.160277, 0.253421, 0.346524, 0.559468, 0.772389", \
          "0.017891, 0.0208688, 0.0276705, 0.0432497, 0.078832, 0.119579, 0.160304, 0.253424, 0.34652, 0.559461, 0.772395", \
          "0.0178981, 0.0208718, 0.0276796, 0.0432457, 0.0788373, 0.119561, 0.160306, 0.253439, 0.346483, 0.55937, 0.77237", \
          "0.0224091, 0.0244503, 0.029757, 0.0436055, 0.0788475, 0.11958, 0.160286, 0.253426, 0.346499, 0.559437, 0.772363", \
          "0.0391096, 0.0413836, 0.0460403, 0.0553732, 0.0830193, 0.120302, 0.160326, 0.253468, 0.346541, 0.559433, 0.772355", \
          "0.0694769, 0.0731163, 0.0803926, 0.0938224, 0.117201, 0.143578, 0.174985, 0.257095, 0.346697, 0.55943, 0.772324", \
          "0.122472, 0.128952, 0.141616, 0.164064, 0.200547, 0.232, 0.258356, 0.316161, 0.385722, 0.569866, 0.773373", \
          "0.170271, 0.179424, 0.19746, 0.229173, 0.279364, 0.32095, 0.354865, 0.418325, 0.473379, 0.625772, 0.804053", \
          "0.211691, 0.223107, 0.245679, 0.285899, 0.348955, 0.400259, 0.441337, 0.516568, 0.578212, 0.709193, 0.865992" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0497709, 0.0550647, 0.0669717, 0.093724, 0.154281, 0.223342, 0.292339, 0.450018, 0.607583, 0.967961, 1.32834", \
          "0.0505831, 0.0560163, 0.0681653, 0.095217, 0.156043, 0.225223, 0.294275, 0.452013, 0.609608, 0.970019, 1.3304", \
          "0.054439, 0.0599455, 0.0722779, 0.0997051, 0.160985, 0.230384, 0.299556, 0.457431, 0.615083, 0.97555, 1.33597", \
          "0.066091, 0.0715181, 0.0838101, 0.111384, 0.173062, 0.24279, 0.312173, 0.470319, 0.628093, 0.988705, 1.34919", \
          "0.0943111, 0.100507, 0.113059, 0.140205, 0.201864, 0.271778, 0.34131, 0.499697, 0.657738, 1.01865, 1.37924", \
          "0.139132, 0.148748, 0.168266, 0.20487, 0.269741, 0.339281, 0.408762, 0.567255, 0.725296, 1.08629, 1.44705", \
          "0.20405, 0.219403, 0.250462, 0.308143, 0.406224, 0.492366, 0.564961, 0.722488, 0.88024, 1.24106, 1.60163", \
          "0.25481, 0.274896, 0.315717, 0.391878, 0.521007, 0.632956, 0.725679, 0.900383, 1.05721, 1.41716, 1.77748", \
          "0.294984, 0.318729, 0.367384, 0.458688, 0.614162, 0.74862, 0.859284, 1.06533, 1.23565, 1.59439, 1.95411" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0408557, 0.0474318, 0.0624627, 0.0967366, 0.174966, 0.264433, 0.353877, 0.55836, 0.762719, 1.23021, 1.69769", \
          "0.0408553, 0.0474357, 0.0624631, 0.0967302, 0.174968, 0.264432, 0.353879, 0.558338, 0.76274, 1.23016, 1.69762", \
          "0.0408486, 0.0474291, 0.0624677, 0.0967351, 0.174971, 0.264422, 0.353879, 0.558345, 0.762718, 1.23023, 1.69769", \
          "0.0406015, 0.0472532, 0.0624283, 0.0967338, 0.174969, 0.264438, 0.353874, 0.55837, 0.762746, 1.23018, 1.6977", \
          "0.0515593, 0.0562771, 0.068077, 0.0982833, 0.174981, 0.264443, 0.35389, 0.558367, 0.762754, 1.23023, 1.6977", \
          "0.0820804, 0.0880213, 0.100435, 0.124956, 0.185976, 0.267071, 0.353872, 0.558387, 0.762773, 1.23025, 1.69772", \
          "0.136691, 0.145762, 0.163932, 0.197627, 0.258366, 0.319856, 0.38919, 0.568753, 0.763885, 1.23027, 1.69773", \
          "0.18529, 0.197623, 0.222101, 0.266354, 0.341136, 0.409477, 0.470188, 0.621444, 0.794767, 1.23276, 1.69772", \
          "0.226479, 0.241627, 0.27173, 0.325914, 0.41511, 0.493345, 0.560675, 0.699842, 0.853745, 1.25828, 1.70169" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A&C";
        sdf_cond : "A&C";
        cell_rise ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0255319, 0.0277748, 0.0328182, 0.0441155, 0.069512, 0.0983369, 0.127065, 0.192624, 0.258053, 0.407674, 0.557187", \
          "0.0283182, 0.0305939, 0.0356818, 0.0470365, 0.072484, 0.101332, 0.130076, 0.195645, 0.261093, 0.410691, 0.560216", \
          "0.0347751, 0.0370732, 0.0422205, 0.0536748, 0.0792229, 0.108118, 0.136893, 0.202482, 0.267942, 0.417578, 0.567118", \
          "0.0498365, 0.0521302, 0.0573068, 0.0688311, 0.094509, 0.123489, 0.1523, 0.217966, 0.28346, 0.433114, 0.582621", \
          "0.0776738, 0.081402, 0.0890101, 0.103239, 0.129358, 0.158395, 0.187253, 0.252972, 0.318514, 0.468176, 0.617801", \
          "0.118945, 0.125237, 0.138093, 0.162116, 0.202643, 0.237328, 0.266572, 0.332333, 0.397845, 0.54753, 0.697143", \
          "0.175908, 0.186486, 0.208204, 0.248967, 0.317813, 0.376358, 0.423624, 0.509163, 0.577798, 0.727434, 0.876864", \
          "0.216981, 0.23124, 0.260572, 0.316125, 0.410627, 0.49113, 0.55607, 0.673095, 0.765446, 0.93089, 1.08041", \
          "0.246543, 0.263768, 0.299433, 0.367221, 0.483582, 0.583152, 0.663569, 0.808315, 0.922197, 1.12459, 1.284" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0220132, 0.0250092, 0.0318583, 0.0474726, 0.0831552, 0.123962, 0.164747, 0.257973, 0.351101, 0.564055, 0.777077", \
          "0.0220141, 0.0250125, 0.0318601, 0.0474822, 0.0831573, 0.123961, 0.164759, 0.257972, 0.351019, 0.564139, 0.777105", \
          "0.0220232, 0.0250147, 0.0318561, 0.0474766, 0.0831677, 0.123971, 0.164764, 0.257931, 0.351061, 0.564007, 0.776981", \
          "0.0243628, 0.0268614, 0.0328742, 0.0475804, 0.0831813, 0.123978, 0.164755, 0.257987, 0.35111, 0.564095, 0.777129", \
          "0.0394868, 0.0417936, 0.0465326, 0.0570706, 0.0864262, 0.124396, 0.164786, 0.257995, 0.351065, 0.564054, 0.776964", \
          "0.0693569, 0.0730143, 0.0803922, 0.0940701, 0.117847, 0.14578, 0.178124, 0.261032, 0.351161, 0.56413, 0.777169", \
          "0.122644, 0.128932, 0.141464, 0.163844, 0.200672, 0.232417, 0.258928, 0.318165, 0.388724, 0.574014, 0.778082", \
          "0.171138, 0.180081, 0.197758, 0.229171, 0.279338, 0.321118, 0.355207, 0.418895, 0.474933, 0.628627, 0.80793", \
          "0.212909, 0.224169, 0.246454, 0.286124, 0.348909, 0.400285, 0.441485, 0.516938, 0.578929, 0.711086, 0.868981" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0618992, 0.0670838, 0.0788355, 0.105434, 0.165883, 0.234904, 0.303881, 0.461539, 0.619094, 0.979464, 1.33983", \
          "0.0636944, 0.0689697, 0.0808704, 0.107658, 0.168279, 0.237376, 0.306394, 0.464092, 0.621665, 0.982059, 1.34244", \
          "0.068909, 0.0742491, 0.0862915, 0.11335, 0.17427, 0.243514, 0.312604, 0.4704, 0.628012, 0.988446, 1.34884", \
          "0.0821578, 0.0874822, 0.0995566, 0.126751, 0.187998, 0.257476, 0.326712, 0.484674, 0.642376, 1.0029, 1.36334", \
          "0.111706, 0.117058, 0.129043, 0.156154, 0.217514, 0.287188, 0.35661, 0.514839, 0.672696, 1.03341, 1.39394", \
          "0.163398, 0.171237, 0.187679, 0.220444, 0.283918, 0.353682, 0.423209, 0.581743, 0.739884, 1.10109, 1.46186", \
          "0.242106, 0.255054, 0.281526, 0.331606, 0.419908, 0.501812, 0.574311, 0.733201, 0.891531, 1.25303, 1.61413", \
          "0.302121, 0.320074, 0.356616, 0.424814, 0.541165, 0.643954, 0.731464, 0.904215, 1.063, 1.4249, 1.78616", \
          "0.347541, 0.369786, 0.415059, 0.499349, 0.641689, 0.76491, 0.867483, 1.06406, 1.23396, 1.59681, 1.95834" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0408596, 0.0474364, 0.0624624, 0.0967347, 0.174961, 0.264432, 0.353878, 0.558341, 0.762742, 1.23017, 1.69763", \
          "0.0408611, 0.0474381, 0.0624643, 0.0967308, 0.174965, 0.264431, 0.353863, 0.558361, 0.762725, 1.23017, 1.69763", \
          "0.0408623, 0.0474337, 0.062469, 0.0967398, 0.174968, 0.264427, 0.35387, 0.55836, 0.762707, 1.23021, 1.69765", \
          "0.0408772, 0.0474491, 0.062474, 0.0967369, 0.174965, 0.264435, 0.353883, 0.558339, 0.762703, 1.23022, 1.69769", \
          "0.0444718, 0.050357, 0.0641401, 0.096885, 0.174971, 0.264425, 0.353892, 0.558379, 0.762722, 1.23023, 1.69771", \
          "0.0648429, 0.0709878, 0.0843435, 0.112259, 0.180942, 0.265685, 0.353908, 0.558391, 0.762764, 1.2302, 1.69772", \
          "0.110275, 0.118199, 0.134719, 0.167271, 0.231528, 0.301245, 0.377267, 0.565196, 0.763434, 1.23028, 1.69774", \
          "0.157081, 0.167119, 0.18764, 0.226502, 0.297698, 0.368946, 0.436363, 0.602561, 0.785116, 1.23218, 1.69781", \
          "0.199764, 0.211742, 0.235977, 0.281334, 0.361145, 0.436996, 0.506897, 0.660689, 0.82805, 1.25048, 1.70068" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A&B";
        sdf_cond : "A&B";
        cell_rise ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0275068, 0.0298987, 0.0352241, 0.0469744, 0.0729593, 0.102159, 0.131125, 0.19703, 0.262667, 0.412537, 0.562227", \
          "0.0302703, 0.0326765, 0.0380213, 0.0497931, 0.0757967, 0.105004, 0.133981, 0.199883, 0.265532, 0.415405, 0.565083", \
          "0.0368097, 0.039219, 0.04459, 0.0564115, 0.0824725, 0.111704, 0.140691, 0.20661, 0.272261, 0.422125, 0.571823", \
          "0.0521448, 0.0544992, 0.0598216, 0.0716567, 0.097792, 0.127067, 0.156083, 0.222028, 0.287711, 0.437602, 0.587278", \
          "0.0827912, 0.0862183, 0.0932803, 0.106719, 0.132771, 0.162079, 0.191115, 0.257084, 0.322793, 0.472714, 0.622438", \
          "0.129479, 0.135171, 0.146911, 0.169283, 0.207882, 0.241486, 0.270601, 0.336576, 0.402246, 0.552067, 0.701809", \
          "0.196085, 0.205559, 0.225227, 0.262873, 0.328001, 0.384407, 0.430399, 0.514346, 0.582352, 0.732172, 0.881678", \
          "0.245754, 0.2585, 0.285068, 0.336281, 0.42553, 0.502916, 0.566024, 0.68057, 0.771591, 0.935733, 1.08536", \
          "0.282488, 0.297951, 0.3302, 0.392778, 0.502575, 0.598255, 0.676328, 0.817911, 0.930122, 1.13043, 1.28899" \
          );
        }
        rise_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0256511, 0.0286799, 0.0355705, 0.0512667, 0.0870297, 0.1279, 0.16871, 0.26198, 0.355174, 0.568297, 0.78133", \
          "0.0256375, 0.0286679, 0.0355659, 0.0512765, 0.087042, 0.1279, 0.168719, 0.261967, 0.355132, 0.56821, 0.781304", \
          "0.0255181, 0.0285824, 0.0355351, 0.0512685, 0.0870253, 0.127886, 0.168718, 0.261984, 0.355207, 0.56831, 0.781303", \
          "0.0267088, 0.0294362, 0.0358409, 0.0511448, 0.0870437, 0.127897, 0.168738, 0.261964, 0.355152, 0.568325, 0.781357", \
          "0.0404266, 0.0427435, 0.047408, 0.0589259, 0.0895074, 0.128193, 0.168726, 0.262021, 0.355161, 0.568313, 0.781369", \
          "0.0697882, 0.0734187, 0.0807713, 0.09452, 0.11866, 0.147754, 0.180809, 0.26472, 0.355295, 0.568347, 0.781418", \
          "0.122965, 0.129114, 0.141359, 0.163682, 0.200634, 0.232605, 0.259327, 0.319921, 0.391252, 0.577783, 0.781913", \
          "0.172063, 0.180667, 0.197822, 0.228764, 0.278888, 0.320905, 0.355202, 0.419314, 0.475748, 0.631499, 0.811392", \
          "0.21449, 0.225303, 0.246952, 0.285889, 0.348386, 0.399836, 0.441257, 0.517081, 0.579298, 0.712814, 0.871805" \
          );
        }
        cell_fall ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0665506, 0.0717379, 0.0834916, 0.110095, 0.170544, 0.23956, 0.308535, 0.466192, 0.623747, 0.984114, 1.34448", \
          "0.0689794, 0.074255, 0.086161, 0.112955, 0.173573, 0.242673, 0.311686, 0.469384, 0.626955, 0.98734, 1.34772", \
          "0.0751343, 0.0804734, 0.0925227, 0.119583, 0.180512, 0.249763, 0.31884, 0.476627, 0.634255, 0.994679, 1.35508", \
          "0.0892671, 0.0945923, 0.106669, 0.13386, 0.195126, 0.264602, 0.333843, 0.491812, 0.649518, 1.01004, 1.37048", \
          "0.11904, 0.124293, 0.136254, 0.163347, 0.224693, 0.294374, 0.363782, 0.522011, 0.679871, 1.04058, 1.4011", \
          "0.172709, 0.179418, 0.19396, 0.224431, 0.286859, 0.356554, 0.426051, 0.584553, 0.742642, 1.10367, 1.46436", \
          "0.25848, 0.268688, 0.290097, 0.332434, 0.412492, 0.491389, 0.563604, 0.722286, 0.880563, 1.24211, 1.60331", \
          "0.326515, 0.340776, 0.370278, 0.426817, 0.52784, 0.62216, 0.705749, 0.876931, 1.03585, 1.39761, 1.75889", \
          "0.377744, 0.395857, 0.433073, 0.503563, 0.625931, 0.735958, 0.830896, 1.02038, 1.1899, 1.55313, 1.91456" \
          );
        }
        fall_transition ("sg13g2_nand3_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001143, 0.002615, 0.005979, 0.01367, 0.02247, 0.03127, 0.05139, 0.0715, 0.1175, 0.1635");
          values ( \
          "0.0408568, 0.0474363, 0.0624661, 0.096734, 0.174961, 0.264429, 0.353875, 0.558341, 0.762727, 1.23022, 1.69765", \
          "0.0408547, 0.0474345, 0.0624662, 0.0967381, 0.174968, 0.264417, 0.353874, 0.558365, 0.762722, 1.2302, 1.69768", \
          "0.0408574, 0.0474339, 0.0624677, 0.0967397, 0.17497, 0.264432, 0.353877, 0.558357, 0.76274, 1.23022, 1.69769", \
          "0.0408647, 0.0474466, 0.0624736, 0.0967422, 0.174976, 0.264435, 0.353883, 0.558357, 0.762728, 1.23023, 1.69768", \
          "0.042109, 0.0483709, 0.0628151, 0.0967559, 0.174975, 0.264433, 0.353892, 0.55836, 0.762753, 1.23022, 1.69766", \
          "0.0550066, 0.0614422, 0.0756363, 0.106129, 0.178653, 0.265145, 0.35391, 0.558387, 0.762745, 1.23023, 1.69763", \
          "0.0876575, 0.095256, 0.111667, 0.145689, 0.215808, 0.292104, 0.3721, 0.564398, 0.763721, 1.23023, 1.69766", \
          "0.126191, 0.135377, 0.154529, 0.192404, 0.266611, 0.344285, 0.418919, 0.595009, 0.782662, 1.23288, 1.69778", \
          "0.164037, 0.174711, 0.196813, 0.239214, 0.318212, 0.3981, 0.474144, 0.642242, 0.818351, 1.2501, 1.70219" \
          );
        }
      }
    }
  }
}
