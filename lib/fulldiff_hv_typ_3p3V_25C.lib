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
    cell_leakage_power : 1.73096e+09;
    leakage_power () {
      value : 1.49177e+09;
      when : "!A&A_b";
    }
    leakage_power () {
      value : 1.97015e+09;
      when : "A&!A_b";
    }
    pin (A) {
      direction : input;
      /* driven from 2.805 V to 3.3 V */
      capacitance : 0.0238135;
      rise_capacitance : 0.0237968;
      fall_capacitance : 0.0238135;
      max_transition : 2.5;
    }
    pin (A_b) {
      direction : input;
      /* driven from 2.805 V to 3.3 V */
      capacitance : 0.0240418;
      rise_capacitance : 0.024024;
      fall_capacitance : 0.0240418;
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
            "0.299751, 0.31313, 0.3296, 0.357007, 0.403075, 0.458984, 0.540462, 0.661907", \
            "0.301057, 0.314435, 0.3309, 0.358304, 0.404354, 0.460241, 0.5417, 0.663157", \
            "0.305076, 0.318453, 0.334901, 0.362275, 0.408244, 0.464042, 0.545414, 0.666812", \
            "0.321183, 0.334559, 0.350986, 0.378268, 0.423994, 0.479489, 0.560541, 0.681684", \
            "0.352527, 0.366149, 0.382755, 0.410134, 0.455632, 0.510562, 0.590879, 0.711328", \
            "0.394122, 0.409079, 0.427117, 0.456466, 0.504231, 0.559895, 0.639537, 0.758624", \
            "0.4366, 0.453102, 0.473043, 0.50518, 0.556999, 0.615966, 0.698159, 0.818562", \
            "0.470766, 0.489119, 0.511212, 0.546549, 0.602942, 0.666267, 0.752198, 0.876256", \
            "0.487617, 0.508015, 0.532318, 0.571674, 0.633306, 0.701885, 0.792945, 0.921496" \
          );
        }
        rise_transition (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.0414328, 0.0523115, 0.06669, 0.0925404, 0.142231, 0.211576, 0.320622, 0.488689", \
            "0.0414489, 0.0523229, 0.0666956, 0.0925389, 0.142216, 0.211558, 0.320609, 0.48867", \
            "0.0414677, 0.0523272, 0.066687, 0.0924943, 0.142128, 0.211431, 0.320469, 0.488539", \
            "0.041771, 0.0526017, 0.0669035, 0.0926089, 0.142033, 0.211133, 0.320096, 0.488183", \
            "0.0441675, 0.0549905, 0.0691573, 0.0945993, 0.143264, 0.211466, 0.319737, 0.487593", \
            "0.0523621, 0.063795, 0.0784472, 0.10423, 0.151861, 0.217024, 0.321886, 0.487282", \
            "0.0629141, 0.0754953, 0.0910092, 0.118214, 0.167172, 0.231951, 0.334121, 0.494512", \
            "0.076604, 0.0897739, 0.106829, 0.135159, 0.186334, 0.251706, 0.35357, 0.513598", \
            "0.0932747, 0.108421, 0.126171, 0.156535, 0.210345, 0.276478, 0.379005, 0.539205" \
          );
        }
        cell_fall (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.317707, 0.331544, 0.348297, 0.375356, 0.418533, 0.466306, 0.531019, 0.624546", \
            "0.320942, 0.334787, 0.351543, 0.378598, 0.421759, 0.469518, 0.534229, 0.62779", \
            "0.330015, 0.343832, 0.360556, 0.387548, 0.430604, 0.478255, 0.54288, 0.636389", \
            "0.357634, 0.371394, 0.388032, 0.414863, 0.457639, 0.505007, 0.569392, 0.662698", \
            "0.407678, 0.421499, 0.438159, 0.464926, 0.507506, 0.554598, 0.618625, 0.711551", \
            "0.487929, 0.502778, 0.520514, 0.548656, 0.59266, 0.640513, 0.704454, 0.796734", \
            "0.592689, 0.609209, 0.629027, 0.660366, 0.708938, 0.761167, 0.828128, 0.921359", \
            "0.723787, 0.742176, 0.764308, 0.799164, 0.853034, 0.910608, 0.982987, 1.07974", \
            "0.892068, 0.912525, 0.937022, 0.976057, 1.03617, 1.09974, 1.1792, 1.28195" \
          );
        }
        fall_transition (delay_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.046876, 0.0576001, 0.0703659, 0.0913137, 0.127048, 0.173114, 0.246302, 0.363659", \
            "0.0468647, 0.0575857, 0.0703475, 0.0912925, 0.127025, 0.173092, 0.246293, 0.363673", \
            "0.0467067, 0.0574041, 0.0701396, 0.0910486, 0.126732, 0.172786, 0.246018, 0.363442", \
            "0.0465579, 0.0571611, 0.069844, 0.0906521, 0.126205, 0.172195, 0.24542, 0.362933", \
            "0.0478624, 0.0584838, 0.0710772, 0.0917674, 0.126993, 0.172568, 0.245371, 0.362529", \
            "0.0561073, 0.0672279, 0.0801669, 0.100786, 0.134923, 0.178601, 0.248948, 0.3638", \
            "0.068974, 0.081465, 0.0960056, 0.118461, 0.154619, 0.19737, 0.263937, 0.372871", \
            "0.0850856, 0.0993768, 0.115443, 0.140506, 0.179089, 0.223416, 0.288275, 0.393435", \
            "0.106208, 0.121474, 0.139276, 0.167484, 0.210126, 0.256562, 0.321334, 0.423161" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "0.356105, 0.372161, 0.398214, 0.453113, 0.565921, 0.718278, 0.94782, 1.29248", \
            "0.357509, 0.373568, 0.399618, 0.454497, 0.567338, 0.719695, 0.949237, 1.29403", \
            "0.36168, 0.377742, 0.403832, 0.458652, 0.571426, 0.723717, 0.953226, 1.29798", \
            "0.374325, 0.390374, 0.416365, 0.471086, 0.583596, 0.735623, 0.964868, 1.30943", \
            "0.400668, 0.4164, 0.442028, 0.496188, 0.607741, 0.758877, 0.98733, 1.33126", \
            "0.450678, 0.465618, 0.49019, 0.542931, 0.652801, 0.802353, 1.02932, 1.3718", \
            "0.529387, 0.543535, 0.566787, 0.617647, 0.725537, 0.87334, 1.09833, 1.43903", \
            "0.643985, 0.657473, 0.679603, 0.728252, 0.833635, 0.979391, 1.20223, 1.54069", \
            "0.81222, 0.825081, 0.846188, 0.892593, 0.994708, 1.13809, 1.35839, 1.69407" \
          );
        }
        fall_power (energy_9x8) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1");
          values ( \
            "-0.107479, -0.130205, -0.16272, -0.224611, -0.343493, -0.49896, -0.730263, -1.076", \
            "-0.105306, -0.127966, -0.160451, -0.222333, -0.341218, -0.496685, -0.727955, -1.07349", \
            "-0.101195, -0.123831, -0.15627, -0.218152, -0.337031, -0.492531, -0.723801, -1.06937", \
            "-0.0913117, -0.113909, -0.146331, -0.208219, -0.327204, -0.482836, -0.714238, -1.05987", \
            "-0.0708064, -0.0934994, -0.1261, -0.188298, -0.30791, -0.464103, -0.696033, -1.04203", \
            "-0.0266673, -0.049809, -0.0830532, -0.146472, -0.2678, -0.425511, -0.658926, -1.00631", \
            "0.0488077, 0.025072, -0.00909616, -0.0742974, -0.198166, -0.358022, -0.593648, -0.943078", \
            "0.162185, 0.137954, 0.102961, 0.0360441, -0.0907615, -0.253225, -0.491491, -0.843659", \
            "0.331707, 0.306948, 0.271196, 0.202629, 0.0726553, -0.0929098, -0.334311, -0.68978" \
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
