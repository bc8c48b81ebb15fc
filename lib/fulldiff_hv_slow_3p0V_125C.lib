/* fulldiff_hv_slow_3p0V_125C.lib -- written by 'fulldiff char'; do not edit */
/* Corner slow_3p0V_125C: process ss, res wcs, cap wcs, hbt wcs, 3.0 V, 125 C. */
/* Extracted netlists (signoff extract); input a straight ramp from rail to rail, indexed by its 20-80 % time. */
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
