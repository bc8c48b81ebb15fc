/* fulldiff_hv_typ_3p3V_25C.lib -- written by 'fulldiff char'; do not edit */
/* Corner typ_3p3V_25C: process tt, res typ, cap typ, hbt typ, 3.3 V, 25 C. */
/* Extracted netlists (signoff extract); each input a straight ramp from rail to rail, or between the levels that the limits give its pin (noted in the pin group), indexed by its 20-80 % time; input thresholds are % of that swing. */
library (fulldiff_hv_typ_3p3V_25C) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  operating_conditions (typ_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : typ_3p3V_25C;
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
    cell_leakage_power : 1.71945e+09;
    leakage_power () {
      value : 1.49034e+09;
      when : "!A&A_b";
    }
    leakage_power () {
      value : 1.94856e+09;
      when : "A&!A_b";
    }
    pin (A) {
      direction : input;
      /* driven from 2.805 V to 3.3 V */
      capacitance : 0.0261685;
      rise_capacitance : 0.0261422;
      fall_capacitance : 0.0261685;
      max_transition : 2.5;
    }
    pin (A_b) {
      direction : input;
      /* driven from 2.805 V to 3.3 V */
      capacitance : 0.0262661;
      rise_capacitance : 0.0262515;
      fall_capacitance : 0.0262661;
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
            "0.314313, 0.32759, 0.344015, 0.371503, 0.417845, 0.474109, 0.556105, 0.678401", \
            "0.314531, 0.327799, 0.34421, 0.371664, 0.417952, 0.474162, 0.556109, 0.678405", \
            "0.31691, 0.330151, 0.346521, 0.373901, 0.420046, 0.476099, 0.557884, 0.68003", \
            "0.331019, 0.344216, 0.360515, 0.387724, 0.433493, 0.489099, 0.570394, 0.692098", \
            "0.360904, 0.374266, 0.390649, 0.417807, 0.463099, 0.517869, 0.598075, 0.718714", \
            "0.399941, 0.414617, 0.432428, 0.461498, 0.508937, 0.564189, 0.643208, 0.761726", \
            "0.438912, 0.455237, 0.475012, 0.50692, 0.558543, 0.617282, 0.698928, 0.818447", \
            "0.472632, 0.490614, 0.512584, 0.547734, 0.603981, 0.667281, 0.752995, 0.876437", \
            "0.490106, 0.510175, 0.534326, 0.573413, 0.634977, 0.703639, 0.794843, 0.923258" \
          );
        }
        rise_transition (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.0426754, 0.0535916, 0.068121, 0.0943643, 0.144512, 0.214089, 0.323535, 0.492361", \
            "0.0426009, 0.0535079, 0.0680258, 0.0942406, 0.144354, 0.213927, 0.323377, 0.492237", \
            "0.0424776, 0.053359, 0.0678434, 0.0940043, 0.144036, 0.213555, 0.323003, 0.491926", \
            "0.0424876, 0.0533357, 0.067745, 0.093714, 0.143497, 0.212799, 0.32212, 0.491129", \
            "0.0445573, 0.055262, 0.0695331, 0.0951981, 0.144086, 0.212448, 0.321051, 0.489733", \
            "0.0532818, 0.064599, 0.0792267, 0.105191, 0.152801, 0.217847, 0.322327, 0.488244", \
            "0.0646751, 0.0769767, 0.0926424, 0.119808, 0.168995, 0.233632, 0.335186, 0.494858", \
            "0.0788542, 0.092169, 0.108973, 0.137515, 0.188976, 0.254581, 0.356066, 0.515239", \
            "0.0958955, 0.111043, 0.129019, 0.159378, 0.213344, 0.280425, 0.383069, 0.54295" \
          );
        }
        cell_fall (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.335243, 0.348836, 0.365319, 0.391811, 0.433668, 0.479406, 0.539205, 0.623299", \
            "0.336847, 0.350424, 0.366852, 0.393271, 0.435021, 0.480648, 0.540362, 0.624454", \
            "0.344406, 0.3579, 0.374235, 0.400494, 0.442002, 0.487375, 0.546861, 0.630765", \
            "0.371693, 0.385045, 0.401198, 0.427135, 0.46813, 0.512967, 0.571972, 0.655524", \
            "0.422753, 0.436046, 0.452093, 0.477767, 0.518265, 0.562514, 0.620897, 0.703868", \
            "0.504376, 0.518562, 0.535485, 0.562248, 0.603754, 0.648501, 0.706659, 0.788804", \
            "0.608183, 0.623955, 0.642872, 0.672761, 0.71884, 0.767857, 0.829584, 0.913049", \
            "0.73757, 0.755098, 0.77633, 0.809792, 0.861145, 0.915389, 0.983092, 1.07104", \
            "0.905473, 0.92507, 0.948813, 0.986104, 1.04375, 1.10434, 1.17922, 1.27446" \
          );
        }
        fall_transition (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.0501341, 0.0605657, 0.0728702, 0.0926343, 0.125571, 0.165971, 0.228603, 0.329347", \
            "0.0498496, 0.0602563, 0.0725226, 0.0922491, 0.12514, 0.165531, 0.228236, 0.329052", \
            "0.049319, 0.0596485, 0.0718399, 0.0914796, 0.124273, 0.164671, 0.227442, 0.328396", \
            "0.0485564, 0.0587547, 0.0708002, 0.0902458, 0.122813, 0.163097, 0.225886, 0.327159", \
            "0.049163, 0.0592284, 0.0711568, 0.0903616, 0.122474, 0.162316, 0.224833, 0.325926", \
            "0.0570324, 0.0674768, 0.0795524, 0.0985104, 0.129437, 0.167452, 0.227735, 0.326577", \
            "0.0702905, 0.081975, 0.0955574, 0.116559, 0.149266, 0.186872, 0.243838, 0.336688", \
            "0.0869665, 0.100276, 0.115298, 0.138829, 0.174605, 0.214273, 0.270221, 0.359308", \
            "0.108784, 0.12334, 0.140313, 0.166952, 0.206276, 0.248835, 0.30603, 0.392552" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.356307, 0.371227, 0.395781, 0.447839, 0.55528, 0.700747, 0.92035, 1.2504", \
            "0.357099, 0.372111, 0.396655, 0.448736, 0.556178, 0.701645, 0.921247, 1.25136", \
            "0.361701, 0.376743, 0.40135, 0.453388, 0.560829, 0.70623, 0.925767, 1.25585", \
            "0.377544, 0.392587, 0.417154, 0.469158, 0.576369, 0.721539, 0.940778, 1.27066", \
            "0.410018, 0.42479, 0.44906, 0.500504, 0.606791, 0.75097, 0.969253, 1.29834", \
            "0.469344, 0.483291, 0.506406, 0.556365, 0.660804, 0.803235, 1.01967, 1.34688", \
            "0.556551, 0.56964, 0.591369, 0.639315, 0.741642, 0.882158, 1.09645, 1.42151", \
            "0.675993, 0.688421, 0.708962, 0.754565, 0.854285, 0.992756, 1.2048, 1.52742", \
            "0.846311, 0.858146, 0.877664, 0.920957, 1.01721, 1.15324, 1.36271, 1.6825" \
          );
        }
        fall_power (energy_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "-0.0694394, -0.0919608, -0.123949, -0.184629, -0.30008, -0.450095, -0.672494, -1.0043", \
            "-0.070555, -0.0929047, -0.124877, -0.185488, -0.300898, -0.450814, -0.673214, -1.00485", \
            "-0.0692959, -0.0915665, -0.12342, -0.183948, -0.29925, -0.449166, -0.671499, -1.00317", \
            "-0.0606233, -0.0827817, -0.114526, -0.174936, -0.290211, -0.44016, -0.66256, -0.994195", \
            "-0.0403824, -0.0625507, -0.094351, -0.154942, -0.270646, -0.421091, -0.643985, -0.976017", \
            "0.00226235, -0.0202887, -0.0526467, -0.114327, -0.231714, -0.383709, -0.608122, -0.941573", \
            "0.073002, 0.04989, 0.0166409, -0.0467552, -0.166914, -0.321154, -0.547876, -0.883538", \
            "0.178848, 0.15524, 0.121199, 0.0560873, -0.0671409, -0.224251, -0.453845, -0.792509", \
            "0.341048, 0.317012, 0.282245, 0.215549, 0.0890863, -0.071522, -0.304547, -0.64671" \
          );
        }
      }
    }
  }
  cell (inv_hv) {
    area : 14.5152;
    cell_leakage_power : 0.693118;
    leakage_power () {
      value : 0.138389;
      when : "!A";
    }
    leakage_power () {
      value : 1.24785;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0132978;
      rise_capacitance : 0.0132978;
      fall_capacitance : 0.0132978;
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
            "0.0226549, 0.0274792, 0.0343664, 0.0473538, 0.0719769, 0.103887, 0.151194, 0.221855", \
            "0.0284886, 0.0346312, 0.042353, 0.0548463, 0.0794044, 0.111503, 0.159058, 0.229895", \
            "0.0315492, 0.0398696, 0.0502496, 0.0669461, 0.0931424, 0.12493, 0.172371, 0.243211", \
            "0.0339682, 0.0448926, 0.0584593, 0.0806091, 0.115606, 0.153163, 0.200848, 0.271211", \
            "0.033951, 0.0477622, 0.064822, 0.0925022, 0.136129, 0.183103, 0.241622, 0.315227", \
            "0.0297755, 0.0471446, 0.0686025, 0.103239, 0.157505, 0.215603, 0.287979, 0.379199", \
            "0.0183481, 0.0399582, 0.0666429, 0.109693, 0.17693, 0.248535, 0.337282, 0.448617", \
            "-0.00372853, 0.0227825, 0.0552943, 0.107924, 0.190061, 0.277305, 0.385028, 0.519605", \
            "-0.0417535, -0.0102594, 0.0292813, 0.0928812, 0.192301, 0.29785, 0.427905, 0.589806" \
          );
        }
        fall_transition (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.00998405, 0.0152702, 0.0231956, 0.0390255, 0.0706854, 0.112906, 0.176201, 0.271224", \
            "0.0158029, 0.020032, 0.0260056, 0.0397911, 0.0706873, 0.112917, 0.176208, 0.271193", \
            "0.0231186, 0.0295453, 0.0373664, 0.050092, 0.0755007, 0.113968, 0.176231, 0.271163", \
            "0.0351246, 0.0436887, 0.0541066, 0.0709538, 0.0983755, 0.130364, 0.184257, 0.272685", \
            "0.0508007, 0.0618777, 0.0751335, 0.0960371, 0.129057, 0.165659, 0.213846, 0.291776", \
            "0.0733072, 0.0879719, 0.105155, 0.131791, 0.172255, 0.215975, 0.272096, 0.345444", \
            "0.104963, 0.123898, 0.146296, 0.180461, 0.231638, 0.284648, 0.350938, 0.436626", \
            "0.14752, 0.17135, 0.199963, 0.243639, 0.308121, 0.373854, 0.453324, 0.553293", \
            "0.205518, 0.23555, 0.270968, 0.326031, 0.407606, 0.489584, 0.587133, 0.706456" \
          );
        }
        cell_rise (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.0240581, 0.0297157, 0.0377835, 0.0529818, 0.0817425, 0.118956, 0.174056, 0.256294", \
            "0.032836, 0.0397137, 0.0473466, 0.0618959, 0.0905388, 0.128004, 0.183474, 0.265992", \
            "0.0414537, 0.0501519, 0.0609501, 0.0788202, 0.107102, 0.14414, 0.199471, 0.282041", \
            "0.0553121, 0.0665882, 0.0805507, 0.103436, 0.140068, 0.179282, 0.23379, 0.315793", \
            "0.072509, 0.0867296, 0.104213, 0.1325, 0.177387, 0.226362, 0.287719, 0.368879", \
            "0.0969169, 0.114837, 0.136828, 0.172192, 0.227491, 0.287089, 0.362354, 0.45784", \
            "0.131101, 0.153439, 0.180894, 0.224885, 0.293324, 0.366178, 0.456983, 0.572464", \
            "0.177256, 0.20451, 0.23815, 0.292172, 0.376, 0.464682, 0.57419, 0.711668", \
            "0.240765, 0.274007, 0.314619, 0.380251, 0.482132, 0.589614, 0.721673, 0.886182" \
          );
        }
        rise_transition (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.0136929, 0.0201639, 0.0298608, 0.0492422, 0.0879897, 0.139657, 0.217143, 0.333341", \
            "0.0200495, 0.02426, 0.0319361, 0.0492397, 0.0879881, 0.139644, 0.217147, 0.33336", \
            "0.0273985, 0.0345321, 0.0438052, 0.057618, 0.0907038, 0.139643, 0.217149, 0.333378", \
            "0.0387295, 0.0476451, 0.0589353, 0.0782688, 0.109039, 0.151153, 0.220756, 0.333399", \
            "0.0536857, 0.0647802, 0.0785201, 0.101243, 0.139139, 0.181055, 0.242818, 0.344478", \
            "0.075091, 0.0894442, 0.106806, 0.13454, 0.178858, 0.229122, 0.294358, 0.38541", \
            "0.104816, 0.123317, 0.145435, 0.180339, 0.233862, 0.292187, 0.368355, 0.46846", \
            "0.14476, 0.167441, 0.195125, 0.239188, 0.305461, 0.375005, 0.462181, 0.577084", \
            "0.198586, 0.22715, 0.261367, 0.315967, 0.398221, 0.483066, 0.586453, 0.717358" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "-0.0494198, -0.0469699, -0.0442424, -0.0408368, -0.0376487, -0.0361284, -0.0352678, -0.0333231", \
            "-0.0482724, -0.0474243, -0.0461109, -0.0438187, -0.0407266, -0.0389822, -0.0368574, -0.0357958", \
            "-0.0405283, -0.0409877, -0.0412319, -0.0410111, -0.0398845, -0.038545, -0.0371636, -0.0359476", \
            "-0.0214338, -0.0230859, -0.0249798, -0.027491, -0.0300444, -0.0314095, -0.0321671, -0.0325239", \
            "0.00938639, 0.00683341, 0.0036631, -0.00119755, -0.00761538, -0.0127468, -0.0171914, -0.0208437", \
            "0.0622654, 0.0589024, 0.0545652, 0.0474702, 0.0369567, 0.0272056, 0.0174079, 0.00811298", \
            "0.148088, 0.143987, 0.138583, 0.129427, 0.114961, 0.100318, 0.0841219, 0.0671613", \
            "0.27776, 0.272994, 0.266627, 0.255612, 0.237538, 0.218237, 0.19547, 0.169793", \
            "0.473022, 0.467643, 0.460366, 0.447592, 0.426116, 0.402382, 0.373138, 0.33826" \
          );
        }
        rise_power (energy_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.0950024, 0.0976315, 0.100642, 0.104368, 0.108098, 0.109649, 0.111164, 0.112639", \
            "0.0967864, 0.0973774, 0.0984591, 0.100635, 0.103933, 0.106362, 0.108656, 0.109906", \
            "0.105212, 0.104487, 0.103916, 0.103691, 0.104485, 0.105877, 0.107425, 0.109015", \
            "0.12475, 0.12283, 0.120673, 0.117781, 0.114668, 0.11285, 0.111903, 0.111688", \
            "0.155724, 0.152883, 0.149436, 0.144254, 0.137422, 0.131799, 0.126849, 0.122866", \
            "0.208642, 0.204941, 0.200257, 0.192758, 0.181899, 0.171884, 0.161641, 0.151767", \
            "0.294417, 0.289908, 0.284064, 0.274339, 0.259334, 0.244461, 0.228112, 0.210791", \
            "0.423987, 0.418724, 0.411807, 0.400023, 0.381084, 0.361294, 0.338359, 0.312678", \
            "0.619129, 0.61313, 0.605174, 0.591416, 0.568702, 0.544038, 0.514209, 0.479236" \
          );
        }
      }
    }
  }
}
