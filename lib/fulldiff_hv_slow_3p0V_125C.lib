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
    cell_leakage_power : 8.48074e+08;
    leakage_power () {
      value : 6.96012e+08;
      when : "!A&A_b";
    }
    leakage_power () {
      value : 1.00014e+09;
      when : "A&!A_b";
    }
    pin (A) {
      direction : input;
      /* driven from 2.55 V to 3 V */
      capacitance : 0.0254718;
      rise_capacitance : 0.025376;
      fall_capacitance : 0.0254718;
      max_transition : 2.5;
    }
    pin (A_b) {
      direction : input;
      /* driven from 2.55 V to 3 V */
      capacitance : 0.0255436;
      rise_capacitance : 0.025492;
      fall_capacitance : 0.0255436;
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
            "0.469614, 0.489875, 0.515027, 0.556913, 0.627728, 0.714081, 0.839835, 1.02703", \
            "0.471228, 0.49148, 0.51663, 0.558503, 0.629301, 0.715625, 0.841361, 1.02856", \
            "0.47442, 0.494654, 0.519783, 0.561642, 0.632379, 0.718624, 0.844285, 1.03142", \
            "0.485093, 0.505324, 0.53042, 0.572195, 0.642749, 0.728766, 0.854175, 1.04112", \
            "0.510344, 0.530621, 0.555733, 0.597423, 0.667637, 0.753185, 0.878077, 1.06458", \
            "0.556808, 0.577675, 0.603306, 0.645516, 0.715743, 0.800604, 0.924399, 1.1098", \
            "0.61575, 0.638063, 0.665318, 0.710028, 0.78318, 0.869346, 0.992828, 1.17655", \
            "0.683134, 0.707079, 0.736228, 0.783744, 0.860923, 0.950063, 1.07595, 1.26136", \
            "0.754717, 0.780464, 0.811595, 0.862538, 0.944625, 1.03784, 1.16704, 1.3558" \
          );
        }
        rise_transition (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.0612204, 0.0781033, 0.100365, 0.140429, 0.218329, 0.326877, 0.496735, 0.757754", \
            "0.0612062, 0.0780925, 0.100339, 0.140395, 0.218277, 0.326807, 0.496677, 0.757706", \
            "0.0612057, 0.0780754, 0.10031, 0.140327, 0.218163, 0.326674, 0.496535, 0.757572", \
            "0.0613287, 0.0781585, 0.100358, 0.140277, 0.217947, 0.326315, 0.496116, 0.757193", \
            "0.0620681, 0.078872, 0.101002, 0.140723, 0.217962, 0.325928, 0.49545, 0.756513", \
            "0.066551, 0.0833943, 0.105375, 0.14473, 0.220454, 0.326629, 0.494752, 0.75524", \
            "0.0752215, 0.0925986, 0.115613, 0.155762, 0.230705, 0.333655, 0.497468, 0.754514", \
            "0.085624, 0.1038, 0.127619, 0.169223, 0.245111, 0.34726, 0.50879, 0.761055", \
            "0.0991977, 0.118025, 0.142769, 0.186104, 0.263551, 0.365391, 0.525938, 0.777708" \
          );
        }
        cell_fall (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.481454, 0.501047, 0.524665, 0.562446, 0.621669, 0.686692, 0.774868, 0.902044", \
            "0.48317, 0.502756, 0.526354, 0.564101, 0.623271, 0.688247, 0.776389, 0.903564", \
            "0.488387, 0.507932, 0.531486, 0.569154, 0.628195, 0.693053, 0.781097, 0.9082", \
            "0.507105, 0.526569, 0.550023, 0.587517, 0.646254, 0.710829, 0.798618, 0.925502", \
            "0.546499, 0.565911, 0.589282, 0.62659, 0.684973, 0.749176, 0.836576, 0.963099", \
            "0.617278, 0.637015, 0.66067, 0.698242, 0.756795, 0.820859, 0.907824, 1.03371", \
            "0.710875, 0.73226, 0.757757, 0.798064, 0.860221, 0.926717, 1.01463, 1.14027", \
            "0.820522, 0.843661, 0.871368, 0.915114, 0.982333, 1.05365, 1.14514, 1.27286", \
            "0.954041, 0.979294, 1.00966, 1.05748, 1.13059, 1.20789, 1.30469, 1.43578" \
          );
        }
        fall_transition (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.0654656, 0.0801436, 0.0976295, 0.126118, 0.174534, 0.237965, 0.339249, 0.500806", \
            "0.0653507, 0.0800177, 0.097488, 0.125955, 0.17436, 0.237779, 0.339106, 0.500679", \
            "0.0651212, 0.079753, 0.0971908, 0.1256, 0.173955, 0.237404, 0.33874, 0.500373", \
            "0.0647431, 0.0792918, 0.0966462, 0.124946, 0.173161, 0.236564, 0.337915, 0.499618", \
            "0.0648672, 0.0793427, 0.0965987, 0.124738, 0.17266, 0.23584, 0.337023, 0.498678", \
            "0.0682225, 0.0827788, 0.0999611, 0.127899, 0.175147, 0.237258, 0.337304, 0.497962", \
            "0.0790572, 0.0946887, 0.112728, 0.141624, 0.188502, 0.248145, 0.34423, 0.500786", \
            "0.0916462, 0.108969, 0.128613, 0.158984, 0.208543, 0.267612, 0.360533, 0.512463", \
            "0.10837, 0.125782, 0.148062, 0.181653, 0.233604, 0.293564, 0.383812, 0.531787" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.233, 0.243152, 0.259772, 0.294776, 0.366813, 0.464059, 0.610418, 0.829972", \
            "0.232454, 0.242665, 0.259273, 0.294274, 0.366317, 0.463567, 0.609926, 0.829479", \
            "0.232812, 0.24302, 0.259658, 0.294624, 0.366651, 0.463874, 0.610233, 0.829787", \
            "0.236687, 0.24689, 0.263531, 0.298493, 0.370422, 0.467548, 0.613817, 0.833341", \
            "0.246708, 0.256853, 0.273419, 0.308237, 0.379929, 0.47684, 0.622869, 0.842273", \
            "0.266988, 0.276845, 0.293069, 0.327386, 0.398343, 0.494606, 0.640095, 0.859048", \
            "0.297507, 0.306863, 0.322494, 0.356076, 0.42606, 0.521453, 0.666132, 0.884366", \
            "0.337724, 0.346589, 0.36152, 0.394202, 0.463197, 0.557659, 0.701378, 0.918772", \
            "0.393804, 0.402188, 0.416339, 0.447971, 0.515736, 0.609118, 0.751728, 0.968041" \
          );
        }
        fall_power (energy_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.00112444, -0.0143085, -0.0359533, -0.076207, -0.152049, -0.250637, -0.397321, -0.616658", \
            "0.000223913, -0.015086, -0.0366739, -0.0768376, -0.152614, -0.251183, -0.397858, -0.617181", \
            "-0.000149908, -0.0153788, -0.0368467, -0.0769144, -0.152604, -0.251161, -0.397818, -0.617143", \
            "0.00198845, -0.0131235, -0.0344173, -0.074263, -0.149886, -0.248465, -0.395143, -0.614459", \
            "0.00853499, -0.00646892, -0.0276368, -0.0673745, -0.143022, -0.24172, -0.388521, -0.607897", \
            "0.0221429, 0.00713898, -0.0140799, -0.0540246, -0.130158, -0.229354, -0.376575, -0.596282", \
            "0.0443463, 0.0291234, 0.00752355, -0.0331472, -0.11034, -0.210427, -0.358518, -0.578974", \
            "0.0756745, 0.0601786, 0.0381197, -0.00350803, -0.0820235, -0.183281, -0.332482, -0.553898", \
            "0.123864, 0.108038, 0.0854689, 0.0428212, -0.0373143, -0.139862, -0.290382, -0.513119" \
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
