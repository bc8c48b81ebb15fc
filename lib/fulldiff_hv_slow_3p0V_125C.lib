/* fulldiff_hv_slow_3p0V_125C.lib -- written by 'fulldiff char'; do not edit */
/* Corner slow_3p0V_125C: process ss, res wcs, cap wcs, hbt wcs, 3.0 V, 125 C. */
/* Extracted netlists (signoff extract); each input a straight ramp from rail to rail, or between the levels that the limits give its pin (noted in the pin group), indexed by its 20-80 % time; input thresholds are % of that swing. */
library (fulldiff_hv_slow_3p0V_125C) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3.0;
  operating_conditions (slow_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3.0;
  }
  default_operating_conditions : slow_3p0V_125C;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 2.5;
  lu_table_template (delay_9x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
    index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
  }
  power_lut_template (energy_9x8) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
    index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
  }
  cell (diff2cmos_hv) {
    area : 108.864;
    cell_leakage_power : 8.78538e+08;
    leakage_power () {
      value : 7.28028e+08;
      when : "!A&A_b";
    }
    leakage_power () {
      value : 1.02905e+09;
      when : "A&!A_b";
    }
    pin (A) {
      direction : input;
      /* driven from 2.55 V to 3 V */
      capacitance : 0.0229944;
      rise_capacitance : 0.0229376;
      fall_capacitance : 0.0229944;
      max_transition : 2.5;
    }
    pin (A_b) {
      direction : input;
      /* driven from 2.55 V to 3 V */
      capacitance : 0.023304;
      rise_capacitance : 0.0232604;
      fall_capacitance : 0.023304;
      max_transition : 2.5;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.452861, 0.473479, 0.498954, 0.541192, 0.61239, 0.699107, 0.825324, 1.01316", \
            "0.454892, 0.475512, 0.500985, 0.543231, 0.614437, 0.701142, 0.827359, 1.0152", \
            "0.459086, 0.479701, 0.505169, 0.547414, 0.618604, 0.705263, 0.831437, 1.01925", \
            "0.471533, 0.49217, 0.517628, 0.559846, 0.63091, 0.717432, 0.843453, 1.03116", \
            "0.498568, 0.519283, 0.544789, 0.586971, 0.657803, 0.743968, 0.869629, 1.05704", \
            "0.547234, 0.568639, 0.594768, 0.637605, 0.708627, 0.794291, 0.919077, 1.10563", \
            "0.605939, 0.629134, 0.65729, 0.703202, 0.777922, 0.865441, 0.990347, 1.17563", \
            "0.666316, 0.691665, 0.72225, 0.771776, 0.851783, 0.943444, 1.07194, 1.26", \
            "0.722294, 0.74999, 0.783538, 0.837529, 0.9239, 1.02121, 1.15468, 1.34791" \
          );
        }
        rise_transition (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.0606148, 0.0775458, 0.0997538, 0.139732, 0.217818, 0.326869, 0.497466, 0.75939", \
            "0.0606376, 0.0775738, 0.099774, 0.139749, 0.217828, 0.326873, 0.497461, 0.759388", \
            "0.0606981, 0.0776265, 0.0998186, 0.139781, 0.217825, 0.326838, 0.497417, 0.759347", \
            "0.0609311, 0.0778445, 0.100019, 0.139932, 0.217845, 0.32673, 0.497226, 0.759164", \
            "0.0618443, 0.0787394, 0.10089, 0.140658, 0.218188, 0.326667, 0.496916, 0.75874", \
            "0.0668833, 0.0838291, 0.105985, 0.145235, 0.221254, 0.327982, 0.496824, 0.758069", \
            "0.077193, 0.0949496, 0.118246, 0.158624, 0.233859, 0.337074, 0.501185, 0.758675", \
            "0.0903887, 0.109482, 0.133646, 0.175575, 0.252583, 0.355197, 0.516945, 0.769053", \
            "0.106847, 0.127585, 0.153619, 0.197592, 0.276601, 0.379619, 0.540705, 0.792811" \
          );
        }
        cell_fall (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.468691, 0.489129, 0.513763, 0.553369, 0.616007, 0.686505, 0.784636, 0.928127", \
            "0.471424, 0.491864, 0.516521, 0.556133, 0.618772, 0.689274, 0.787412, 0.930928", \
            "0.478324, 0.498764, 0.523416, 0.563018, 0.625625, 0.696096, 0.794207, 0.937709", \
            "0.499206, 0.519639, 0.54427, 0.583815, 0.646302, 0.716651, 0.814643, 0.958045", \
            "0.540605, 0.561053, 0.585685, 0.625167, 0.687497, 0.757637, 0.855387, 0.998564", \
            "0.6161, 0.636941, 0.661922, 0.701785, 0.764385, 0.834441, 0.931816, 1.07448", \
            "0.720641, 0.743385, 0.770509, 0.813355, 0.879792, 0.95204, 1.05001, 1.19222", \
            "0.846428, 0.871388, 0.901231, 0.948179, 1.02073, 1.09831, 1.19991, 1.34419", \
            "1.0029, 1.03028, 1.06309, 1.11496, 1.19462, 1.27925, 1.38663, 1.53465" \
          );
        }
        fall_transition (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.0644883, 0.0800768, 0.0988051, 0.129699, 0.184022, 0.25766, 0.375739, 0.562245", \
            "0.0645105, 0.0800972, 0.0988276, 0.129722, 0.184039, 0.257679, 0.375752, 0.562253", \
            "0.0645071, 0.0800891, 0.0988151, 0.129689, 0.183984, 0.257631, 0.375688, 0.562174", \
            "0.0645375, 0.0800839, 0.0987837, 0.129615, 0.183856, 0.257422, 0.375435, 0.561934", \
            "0.0650657, 0.0806049, 0.099268, 0.130002, 0.18404, 0.257369, 0.375188, 0.561492", \
            "0.0687924, 0.0844702, 0.103131, 0.133699, 0.187028, 0.259345, 0.375856, 0.561421", \
            "0.0808502, 0.0976341, 0.117435, 0.14891, 0.201354, 0.270429, 0.38263, 0.564188", \
            "0.0961119, 0.114594, 0.135914, 0.169877, 0.224723, 0.292382, 0.400682, 0.57647", \
            "0.115566, 0.135702, 0.159176, 0.196607, 0.254714, 0.322271, 0.427682, 0.59917" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.226592, 0.236745, 0.25327, 0.288082, 0.359599, 0.455943, 0.600836, 0.818042", \
            "0.226557, 0.236737, 0.253271, 0.288068, 0.359585, 0.455956, 0.600819, 0.818055", \
            "0.227454, 0.237631, 0.254178, 0.288954, 0.360431, 0.456784, 0.601648, 0.818884", \
            "0.231982, 0.242138, 0.258685, 0.293428, 0.364816, 0.461051, 0.605855, 0.823061", \
            "0.242892, 0.252979, 0.269435, 0.30401, 0.375131, 0.471157, 0.615751, 0.832866", \
            "0.26639, 0.276159, 0.292238, 0.326258, 0.396614, 0.491949, 0.636033, 0.852729", \
            "0.306664, 0.315854, 0.331239, 0.36441, 0.433632, 0.528038, 0.671221, 0.887197", \
            "0.366589, 0.375206, 0.389781, 0.421842, 0.489834, 0.58313, 0.725234, 0.940219", \
            "0.455272, 0.463319, 0.477025, 0.507765, 0.574227, 0.666233, 0.806957, 1.02065" \
          );
        }
        fall_power (energy_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "-0.0181844, -0.0330545, -0.054035, -0.0931821, -0.167669, -0.264942, -0.409885, -0.626848", \
            "-0.0174632, -0.0322793, -0.0531698, -0.0922719, -0.166723, -0.263984, -0.408921, -0.625845", \
            "-0.0154797, -0.0302418, -0.0510423, -0.0900934, -0.164524, -0.261791, -0.406742, -0.623636", \
            "-0.0098987, -0.0245707, -0.0452573, -0.0841823, -0.158609, -0.255949, -0.400915, -0.617839", \
            "0.000500855, -0.0141082, -0.0347377, -0.0736478, -0.148195, -0.245678, -0.390809, -0.607794", \
            "0.0213234, 0.00665141, -0.0141101, -0.0533382, -0.128458, -0.226491, -0.372087, -0.589461", \
            "0.0585726, 0.0435855, 0.022335, -0.0177331, -0.0940382, -0.193102, -0.339689, -0.557903", \
            "0.115189, 0.0998357, 0.0779912, 0.0368521, -0.040926, -0.14131, -0.289156, -0.508541", \
            "0.200902, 0.185159, 0.162715, 0.120405, 0.0408873, -0.0609969, -0.210433, -0.431378" \
          );
        }
      }
    }
  }
  cell (inv_hv) {
    area : 14.5152;
    cell_leakage_power : 108.673;
    leakage_power () {
      value : 22.1873;
      when : "!A";
    }
    leakage_power () {
      value : 195.159;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0127321;
      rise_capacitance : 0.0127321;
      fall_capacitance : 0.0127316;
      max_transition : 2.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.0328981, 0.0405382, 0.0511887, 0.0711067, 0.108923, 0.158175, 0.231387, 0.340865", \
            "0.0417926, 0.0486475, 0.0588922, 0.0787499, 0.116987, 0.166697, 0.240338, 0.350093", \
            "0.049333, 0.0598641, 0.0729652, 0.0936714, 0.131526, 0.181251, 0.255054, 0.365038", \
            "0.0577859, 0.0721011, 0.0898886, 0.118577, 0.16328, 0.21258, 0.286037, 0.395876", \
            "0.0656124, 0.0837051, 0.106111, 0.142461, 0.199355, 0.259718, 0.33474, 0.443905", \
            "0.0731462, 0.0959882, 0.124176, 0.169691, 0.240921, 0.316875, 0.410553, 0.526609", \
            "0.0787232, 0.10727, 0.142471, 0.19918, 0.28754, 0.381469, 0.497599, 0.642396", \
            "0.0802818, 0.115342, 0.158531, 0.228177, 0.336291, 0.450913, 0.592233, 0.768347", \
            "0.0752413, 0.117788, 0.17029, 0.254863, 0.386291, 0.52521, 0.696033, 0.908326" \
          );
        }
        fall_transition (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.016161, 0.0244323, 0.0368691, 0.0617599, 0.111563, 0.177965, 0.277554, 0.426961", \
            "0.0184357, 0.025253, 0.0367964, 0.0617611, 0.111565, 0.177964, 0.277567, 0.426971", \
            "0.0286195, 0.0367557, 0.0456737, 0.0657633, 0.111661, 0.177968, 0.277583, 0.42699", \
            "0.0423354, 0.0533593, 0.0667022, 0.0887182, 0.126038, 0.183488, 0.277849, 0.427002", \
            "0.0594919, 0.0735942, 0.0906177, 0.117954, 0.161454, 0.210844, 0.29362, 0.430683", \
            "0.0842157, 0.102429, 0.124184, 0.158368, 0.211708, 0.269632, 0.344188, 0.464245", \
            "0.118402, 0.141971, 0.169976, 0.213197, 0.278876, 0.348971, 0.437451, 0.550576", \
            "0.163422, 0.19337, 0.228851, 0.283593, 0.365118, 0.44998, 0.554941, 0.688842", \
            "0.223149, 0.261095, 0.305783, 0.374934, 0.476635, 0.580538, 0.706538, 0.863929" \
          );
        }
        cell_rise (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.0345592, 0.0436789, 0.0562777, 0.0796186, 0.123797, 0.181329, 0.266875, 0.394779", \
            "0.0442, 0.052243, 0.0641882, 0.0873798, 0.132062, 0.190152, 0.276204, 0.404479", \
            "0.0539034, 0.0656146, 0.0803367, 0.103032, 0.14721, 0.205324, 0.291596, 0.420151", \
            "0.0673296, 0.0825491, 0.101503, 0.132499, 0.180803, 0.23819, 0.324076, 0.452515", \
            "0.0830592, 0.102, 0.125475, 0.1638, 0.224691, 0.290152, 0.375278, 0.502989", \
            "0.103979, 0.127677, 0.1569, 0.204254, 0.279038, 0.359979, 0.460993, 0.58993", \
            "0.131058, 0.160509, 0.196818, 0.255344, 0.346979, 0.445387, 0.568734, 0.72431", \
            "0.164885, 0.200941, 0.24533, 0.316897, 0.428345, 0.547172, 0.694898, 0.881615", \
            "0.208307, 0.251931, 0.305762, 0.392446, 0.527386, 0.67048, 0.847403, 1.06917" \
          );
        }
        rise_transition (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.0215893, 0.0316719, 0.0468344, 0.0771772, 0.137868, 0.218799, 0.340184, 0.522247", \
            "0.0239759, 0.0321502, 0.0467943, 0.0771747, 0.137873, 0.218804, 0.340186, 0.522236", \
            "0.0361107, 0.0441847, 0.0548811, 0.0802048, 0.137862, 0.218802, 0.34018, 0.522242", \
            "0.0483705, 0.0605199, 0.0762366, 0.100974, 0.149225, 0.221884, 0.340181, 0.522274", \
            "0.065018, 0.0798308, 0.0984305, 0.129879, 0.180729, 0.244463, 0.350574, 0.523047", \
            "0.0893835, 0.107954, 0.13067, 0.167961, 0.229322, 0.29829, 0.39245, 0.547893", \
            "0.123074, 0.14673, 0.175213, 0.220767, 0.29282, 0.373438, 0.478439, 0.619766", \
            "0.167381, 0.197037, 0.232769, 0.28914, 0.375588, 0.468935, 0.589729, 0.74844", \
            "0.226895, 0.263383, 0.308219, 0.377927, 0.483613, 0.594487, 0.7332, 0.914445" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "-0.0372243, -0.0349459, -0.0326854, -0.0301732, -0.0280998, -0.027253, -0.0267487, -0.0255334", \
            "-0.0391138, -0.0377743, -0.0360508, -0.0335539, -0.0308477, -0.0291207, -0.0279199, -0.0271726", \
            "-0.0370306, -0.0366463, -0.0359308, -0.0344878, -0.0322949, -0.0305108, -0.0290598, -0.0279304", \
            "-0.0291995, -0.0298045, -0.0303451, -0.0307198, -0.0304757, -0.0297468, -0.0288506, -0.0280206", \
            "-0.0154676, -0.0168118, -0.0183714, -0.0204986, -0.0227508, -0.0240516, -0.0247966, -0.0251472", \
            "0.00876657, 0.00676646, 0.00427087, 0.000412319, -0.00476311, -0.00897353, -0.0126563, -0.0156908", \
            "0.0485983, 0.0460096, 0.0426676, 0.0371925, 0.029045, 0.0214395, 0.0137493, 0.0064375", \
            "0.109146, 0.106033, 0.101935, 0.0950072, 0.0840833, 0.0730432, 0.0608484, 0.0480979", \
            "0.200611, 0.197009, 0.192204, 0.183909, 0.170356, 0.15595, 0.139028, 0.12002" \
          );
        }
        rise_power (energy_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.0775947, 0.0802124, 0.0827597, 0.085427, 0.0876029, 0.0884668, 0.0891627, 0.0898885", \
            "0.0763259, 0.0776192, 0.0793343, 0.0818372, 0.0846508, 0.0863848, 0.0877197, 0.0884215", \
            "0.0789947, 0.0791828, 0.0796904, 0.0809252, 0.0830128, 0.0848008, 0.0862857, 0.0874765", \
            "0.0871724, 0.0863438, 0.0855737, 0.0848765, 0.0847918, 0.0853348, 0.0861956, 0.0871315", \
            "0.100986, 0.0993788, 0.0975656, 0.0951199, 0.0924598, 0.0908457, 0.0899066, 0.0895045", \
            "0.125194, 0.122855, 0.120016, 0.115755, 0.110163, 0.105606, 0.101595, 0.0983544", \
            "0.164921, 0.161897, 0.158086, 0.152013, 0.143271, 0.135291, 0.127248, 0.119597", \
            "0.225317, 0.221661, 0.216953, 0.209175, 0.197292, 0.185651, 0.17303, 0.159908", \
            "0.316608, 0.312338, 0.306761, 0.297347, 0.282359, 0.266906, 0.249194, 0.229676" \
          );
        }
      }
    }
  }
}
