/* safebody_tt_027C: safebody cells at tt_027C */
/* Written by safebody.characterise from its ngspice runs; do not edit. */
library (safebody_tt_027C) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 0.5;
  nom_temperature : 27;
  operating_conditions (tt_027C) {
    process : 1;
    voltage : 0.5;
    temperature : 27;
  }
  default_operating_conditions : tt_027C;
  voltage_map (VDD, 0.5);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 512;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 8, 32, 128, 512");
    index_2 ("7, 14, 28, 56, 112");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 8, 32, 128, 512");
    index_2 ("7, 14, 28, 56, 112");
  }
  lu_table_template (safebody__inv_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 8, 32, 128, 512");
    index_2 ("7, 12.04, 14, 28, 56, 64.75, 78.04, 89.72, 112");
  }
  power_lut_template (safebody__inv_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 8, 32, 128, 512");
    index_2 ("7, 12.04, 14, 28, 56, 64.75, 78.04, 89.72, 112");
  }
  lu_table_template (safebody__gt1_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 8, 32, 128, 512");
    index_2 ("7, 14, 28, 56, 71.75, 112");
  }
  power_lut_template (safebody__gt1_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 8, 32, 128, 512");
    index_2 ("7, 14, 28, 56, 71.75, 112");
  }

  cell (safebody__inv_1) {
    area : 150.1440;
    cell_leakage_power : 1.5001;
    leakage_power () {
      when : "!A";
      value : 0.446172;
    }
    leakage_power () {
      when : "A";
      value : 2.55402;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 7.32332;
      rise_capacitance : 7.3242;
      fall_capacitance : 7.32244;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 112;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (safebody__inv_1_delay) {
          values ( \
            "3.39938, 4.8182, 5.38481, 9.67402, 19.5094, 22.9313, 28.4304, 33.5793, 44.2327", \
            "6.105, 7.55631, 8.13913, 12.5374, 22.5954, 26.0825, 31.6883, 36.9308, 47.769", \
            "15.6561, 18.2675, 19.0509, 23.829, 34.5436, 38.2395, 44.1635, 49.7063, 61.1223", \
            "33.7276, 44.5561, 47.7568, 63.3178, 80.2592, 84.3903, 90.9882, 97.1373, 109.77", \
            "24.8386, 66.9671, 79.7003, 142.859, 211.248, 226.064, 245.534, 260.389, 284.553" \
          );
        }
        cell_fall (safebody__inv_1_delay) {
          values ( \
            "7.54541, 11.1594, 12.5953, 23.2203, 46.8806, 54.9923, 68.0838, 80.3495, 106.386", \
            "10.5259, 14.1582, 15.6001, 26.284, 50.0405, 58.1814, 71.3313, 83.6851, 109.767", \
            "22.4788, 26.1644, 27.6273, 38.4744, 62.6131, 70.8889, 84.2177, 96.8391, 123.474", \
            "65.5602, 72.9433, 75.1223, 87.1082, 112.311, 121.019, 135.051, 148.295, 176.46", \
            "181.685, 210.159, 218.693, 260.853, 307.683, 318.225, 333.615, 348.161, 379.328" \
          );
        }
        rise_transition (safebody__inv_1_delay) {
          values ( \
            "5.28383, 8.71408, 10.1219, 21.3764, 50.3544, 61.3165, 79.8767, 98.1807, 138.814", \
            "5.98876, 9.23765, 10.608, 21.9361, 51.4775, 62.596, 81.423, 100.023, 141.301", \
            "14.5559, 16.3943, 17.3763, 27.0229, 55.9248, 67.2769, 86.6513, 105.915, 148.881", \
            "60.5558, 62.6929, 63.2224, 66.3442, 87.1503, 97.2753, 115.442, 134.17, 177.354", \
            "224.828, 242.629, 246.984, 263.64, 276.927, 279.963, 287.134, 297.881, 329.03" \
          );
        }
        fall_transition (safebody__inv_1_delay) {
          values ( \
            "12.2759, 20.0324, 23.1718, 47.8091, 112.453, 138.79, 187.415, 242.436, 410.447", \
            "12.3349, 20.1262, 23.2807, 48.0328, 113.014, 139.549, 188.492, 244.034, 414.124", \
            "14.1173, 21.2172, 24.22, 48.8463, 115.138, 142.32, 192.665, 250.13, 427.732", \
            "38.0273, 40.7885, 42.5281, 61.4194, 125.018, 153.111, 206.492, 269.346, 468.314", \
            "152.401, 158.077, 159.703, 168.189, 209.062, 234.618, 288.154, 357.847, 579.258" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (safebody__inv_1_energy) {
          values ( \
            "2.38527, 2.3894, 2.38906, 2.38422, 2.37756, 2.37243, 2.37244, 2.36598, 2.36102", \
            "2.38365, 2.38304, 2.38691, 2.38299, 2.37777, 2.37359, 2.36645, 2.36444, 2.36049", \
            "2.37872, 2.37836, 2.37736, 2.37014, 2.36885, 2.36237, 2.36324, 2.35497, 2.34949", \
            "2.35759, 2.35927, 2.35722, 2.35526, 2.34799, 2.34088, 2.33774, 2.33434, 2.32657", \
            "2.38436, 2.36321, 2.3572, 2.3405, 2.3271, 2.3179, 2.31397, 2.30813, 2.29677" \
          );
        }
        fall_power (safebody__inv_1_energy) {
          values ( \
            "-0.575149, -0.573932, -0.573846, -0.571799, -0.568014, -0.567608, -0.567143, -0.568758, -0.578901", \
            "-0.591832, -0.590239, -0.590229, -0.587655, -0.583519, -0.582685, -0.582437, -0.584112, -0.594293", \
            "-0.658965, -0.655348, -0.65414, -0.650062, -0.645878, -0.644884, -0.643959, -0.645849, -0.656691", \
            "-0.92251, -0.916168, -0.914102, -0.90678, -0.899408, -0.898263, -0.898199, -0.900801, -0.915147", \
            "-1.95472, -1.95504, -1.95425, -1.95209, -1.94833, -1.9454, -1.94784, -1.95205, -1.96648" \
          );
        }
      }
    }
  }

  cell (safebody__xor2_1) {
    area : 230.2208;
    cell_leakage_power : 2.79535;
    leakage_power () {
      when : "!A&!B";
      value : 4.68364;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.72572;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.71829;
    }
    leakage_power () {
      when : "A&B";
      value : 5.05374;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 4.17826;
      rise_capacitance : 4.17965;
      fall_capacitance : 4.17722;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 4.23875;
      rise_capacitance : 4.24034;
      fall_capacitance : 4.23815;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "(A^B)";
      max_capacitance : 112;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template) {
          values ( \
            "194.813, 222.466, 254.129, 289.824, 334.435", \
            "194.596, 222.262, 253.979, 289.691, 334.304", \
            "200.496, 228.327, 260.182, 296.034, 340.727", \
            "241.011, 269.058, 301.215, 337.332, 382.148", \
            "421.471, 449.102, 481.003, 516.988, 561.741" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "187.262, 205.289, 229.767, 267.664, 339.159", \
            "189.162, 207.197, 231.672, 269.56, 341.04", \
            "197.845, 215.897, 240.383, 278.238, 349.625", \
            "233.064, 251.102, 275.607, 313.453, 384.741", \
            "379.503, 397.624, 422.18, 460.188, 532.03" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "117.622, 126.235, 135.792, 153.162, 206.361", \
            "117.592, 126.335, 135.874, 153.278, 206.372", \
            "117.866, 126.837, 136.483, 153.743, 206.577", \
            "118.609, 128.091, 137.791, 154.778, 206.991", \
            "117.58, 127.761, 137.664, 154.695, 206.993" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "70.5913, 82.8394, 107.765, 166.601, 326.176", \
            "70.5865, 82.8202, 107.717, 166.558, 326.069", \
            "70.63, 82.8252, 107.703, 166.456, 325.695", \
            "70.7812, 83.0394, 107.761, 166.267, 325.06", \
            "72.8736, 84.1982, 108.375, 167.061, 327.894" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_template) {
          values ( \
            "5.02549, 5.02556, 5.03019, 5.0532, 5.04485", \
            "4.97578, 4.97965, 4.98783, 4.9996, 4.9899", \
            "5.0031, 4.98905, 4.99613, 5.00879, 5.00044", \
            "5.35976, 5.35095, 5.35432, 5.37337, 5.36568", \
            "6.97144, 6.94365, 6.94928, 6.94139, 6.94687" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "1.26955, 1.28395, 1.29541, 1.30389, 1.31515", \
            "1.22913, 1.24331, 1.25484, 1.2635, 1.27397", \
            "1.096, 1.11094, 1.12326, 1.13185, 1.14242", \
            "0.668394, 0.681024, 0.693052, 0.704792, 0.717331", \
            "-0.896316, -0.887472, -0.87648, -0.862863, -0.845962" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template) {
          values ( \
            "241.523, 272.498, 307.122, 345.087, 390.801", \
            "245.647, 276.594, 311.195, 349.134, 394.839", \
            "248.934, 279.68, 314.081, 351.9, 397.543", \
            "259.901, 290.829, 325.388, 363.312, 409.004", \
            "242.05, 271.227, 304.339, 341.392, 387.236" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "232.646, 250.616, 275.243, 313.889, 388.012", \
            "239.899, 257.868, 282.498, 321.134, 395.265", \
            "253.965, 271.951, 296.57, 335.222, 409.369", \
            "298.215, 316.16, 340.76, 379.414, 453.705", \
            "426.003, 443.889, 468.465, 507.142, 581.568" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "135.322, 143.441, 150.599, 164.009, 211.623", \
            "135.162, 143.291, 150.44, 163.923, 211.497", \
            "134.136, 142.337, 149.723, 163.419, 211.325", \
            "134.56, 142.761, 150.11, 163.753, 211.466", \
            "126.722, 135.248, 144.092, 160.02, 208.857" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "70.8672, 83.1123, 108.642, 170.183, 339.422", \
            "70.8486, 83.0838, 108.631, 170.139, 339.427", \
            "70.752, 82.9853, 108.57, 170.213, 339.679", \
            "70.5207, 82.8142, 108.471, 170.314, 340.275", \
            "70.1321, 82.5008, 108.262, 170.374, 341.037" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_template) {
          values ( \
            "6.73717, 6.73266, 6.73892, 6.74486, 6.73877", \
            "6.80074, 6.78732, 6.78176, 6.78412, 6.79346", \
            "6.79306, 6.77045, 6.77704, 6.78005, 6.76434", \
            "7.0046, 6.99305, 6.99279, 6.99479, 6.99107", \
            "7.94121, 7.93361, 7.92989, 7.9454, 7.93317" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.691374, -0.679078, -0.664809, -0.650413, -0.633367", \
            "-0.684093, -0.671395, -0.657147, -0.642721, -0.626074", \
            "-0.792799, -0.779593, -0.765538, -0.751118, -0.734206", \
            "-1.28435, -1.27049, -1.25644, -1.2429, -1.2271", \
            "-2.90804, -2.89471, -2.87977, -2.8657, -2.85038" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template) {
          values ( \
            "241.795, 275.35, 312.208, 351.694, 398.187", \
            "243.521, 277.176, 313.985, 353.512, 400.021", \
            "253.336, 287.05, 324.031, 363.646, 410.204", \
            "299.846, 333.895, 371.074, 410.828, 457.473", \
            "490.689, 524.179, 560.974, 600.578, 647.126" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "237.187, 256.257, 281.56, 319.64, 389.8", \
            "239.502, 258.57, 283.879, 321.96, 392.116", \
            "249.429, 268.527, 293.861, 331.941, 402.073", \
            "290.391, 309.517, 334.87, 372.981, 443.046", \
            "446.638, 465.617, 490.891, 529.019, 599.368" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "147.686, 154.703, 159.842, 170.574, 214.756", \
            "147.849, 154.89, 159.998, 170.658, 214.828", \
            "148.541, 155.551, 160.548, 171.035, 215.087", \
            "150.008, 157.03, 161.762, 171.817, 215.439", \
            "147.942, 155.758, 161.058, 171.503, 215.337" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "76.0955, 87.4822, 110.859, 166.692, 318.683", \
            "76.0723, 87.4976, 110.873, 166.686, 318.638", \
            "76.1938, 87.569, 110.855, 166.67, 318.476", \
            "76.4075, 87.7673, 111.057, 166.683, 318.129", \
            "76.2783, 87.749, 111.023, 166.88, 319.301" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_template) {
          values ( \
            "5.80701, 5.80293, 5.80034, 5.80805, 5.79967", \
            "5.77404, 5.76953, 5.78311, 5.78596, 5.77404", \
            "5.81952, 5.81917, 5.82193, 5.81659, 5.81295", \
            "6.18656, 6.1773, 6.1783, 6.17703, 6.18291", \
            "7.77568, 7.76349, 7.73687, 7.74426, 7.73704" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "1.53126, 1.54592, 1.56227, 1.57666, 1.59228", \
            "1.48768, 1.50213, 1.51849, 1.53341, 1.54897", \
            "1.35272, 1.36685, 1.38459, 1.39986, 1.41568", \
            "0.907305, 0.920408, 0.936986, 0.953027, 0.969472", \
            "-0.715013, -0.706454, -0.694314, -0.678933, -0.658376" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template) {
          values ( \
            "209.528, 235.851, 266.184, 300.874, 344.981", \
            "212.694, 238.99, 269.323, 303.968, 348.081", \
            "220.075, 246.169, 276.453, 311.043, 355.122", \
            "239.027, 265.268, 295.631, 330.305, 374.409", \
            "229.075, 255.386, 285.791, 320.515, 364.585" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "213.198, 230.508, 254.721, 293.695, 370.018", \
            "216.765, 234.077, 258.286, 297.262, 373.655", \
            "227.589, 244.892, 269.098, 308.088, 384.477", \
            "269.493, 286.738, 310.929, 349.952, 426.554", \
            "388.88, 406.06, 430.216, 469.298, 546.161" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "112.473, 121.169, 131.036, 149.496, 204.763", \
            "112.333, 121.015, 130.891, 149.401, 204.726", \
            "111.833, 120.537, 130.542, 149.097, 204.636", \
            "112.251, 120.917, 130.875, 149.388, 204.711", \
            "111.984, 120.915, 130.974, 149.398, 203.613" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "67.3137, 80.1795, 107.133, 172.193, 350.969", \
            "67.2965, 80.1688, 107.164, 172.202, 351.084", \
            "67.2211, 80.1089, 107.151, 172.294, 351.416", \
            "67.027, 79.9179, 107.091, 172.457, 352.231", \
            "66.5562, 79.633, 106.917, 172.696, 353.559" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_template) {
          values ( \
            "6.11892, 6.13121, 6.11711, 6.1282, 6.12906", \
            "6.15023, 6.13536, 6.13718, 6.1643, 6.15364", \
            "6.19277, 6.17169, 6.17257, 6.19745, 6.18295", \
            "6.47739, 6.47917, 6.47621, 6.47815, 6.45517", \
            "7.50931, 7.50736, 7.49467, 7.50486, 7.50343" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.917193, -0.904817, -0.892925, -0.882312, -0.868868", \
            "-0.947438, -0.935736, -0.923495, -0.912436, -0.899069", \
            "-1.09185, -1.08044, -1.06898, -1.05843, -1.04463", \
            "-1.58606, -1.57397, -1.56316, -1.55319, -1.54038", \
            "-3.16006, -3.14834, -3.13784, -3.1272, -3.11441" \
          );
        }
      }
    }
  }

  cell (safebody__xnor2_1) {
    area : 230.2208;
    cell_leakage_power : 2.79692;
    leakage_power () {
      when : "!A&!B";
      value : 0.700344;
    }
    leakage_power () {
      when : "!A&B";
      value : 4.87175;
    }
    leakage_power () {
      when : "A&!B";
      value : 4.87175;
    }
    leakage_power () {
      when : "A&B";
      value : 0.74386;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 4.18675;
      rise_capacitance : 4.18813;
      fall_capacitance : 4.18569;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 4.21937;
      rise_capacitance : 4.22112;
      fall_capacitance : 4.21855;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      max_capacitance : 112;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template) {
          values ( \
            "240.887, 271.498, 305.685, 343.248, 388.913", \
            "245.522, 276.179, 310.371, 347.914, 393.579", \
            "249.444, 279.899, 313.94, 351.368, 396.977", \
            "260.906, 291.496, 325.659, 363.19, 408.833", \
            "243.857, 272.8, 305.575, 342.317, 388.102" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "235.443, 253.545, 278.194, 316.507, 389.298", \
            "242.267, 260.375, 285.018, 323.331, 396.187", \
            "255.933, 274.052, 298.694, 337.019, 409.912", \
            "299.977, 318.042, 342.66, 380.994, 453.99", \
            "426.484, 444.508, 469.095, 507.439, 580.593" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "134.297, 142.055, 148.968, 162.792, 212.404", \
            "134.162, 141.941, 148.884, 162.707, 212.356", \
            "133.247, 141.108, 148.186, 162.213, 212.112", \
            "133.688, 141.495, 148.589, 162.557, 212.288", \
            "125.96, 134.166, 142.791, 158.991, 209.713" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "71.6591, 83.7116, 108.647, 168.591, 332.798", \
            "71.5916, 83.6546, 108.603, 168.539, 332.847", \
            "71.5311, 83.5763, 108.561, 168.603, 333.106", \
            "71.3022, 83.4183, 108.452, 168.676, 333.683", \
            "70.9009, 83.0894, 108.267, 168.732, 334.404" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_template) {
          values ( \
            "6.06117, 6.04597, 6.03822, 6.05195, 6.02785", \
            "6.11512, 6.1085, 6.09196, 6.0954, 6.08442", \
            "6.11537, 6.10166, 6.09204, 6.10708, 6.08388", \
            "6.31989, 6.31058, 6.29777, 6.29991, 6.29299", \
            "7.22167, 7.2298, 7.22287, 7.22548, 7.20343" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.1321, -0.119959, -0.106955, -0.0931287, -0.0768982", \
            "-0.127696, -0.115208, -0.101922, -0.0883852, -0.0723413", \
            "-0.23625, -0.223537, -0.209841, -0.196825, -0.180608", \
            "-0.711051, -0.69834, -0.684913, -0.672, -0.656799", \
            "-2.27288, -2.25973, -2.24556, -2.23206, -2.21778" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template) {
          values ( \
            "194.416, 222.379, 254.312, 290.355, 334.983", \
            "193.955, 221.954, 253.883, 289.964, 334.615", \
            "199.876, 227.888, 260.031, 296.252, 340.966", \
            "240.389, 268.725, 301.135, 337.604, 382.461", \
            "421.114, 449.017, 481.283, 517.594, 562.394" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "185.986, 203.891, 228.36, 266.616, 339.512", \
            "187.895, 205.812, 230.284, 268.529, 341.404", \
            "196.574, 214.507, 238.993, 277.211, 349.999", \
            "231.722, 249.645, 274.143, 312.35, 385.026", \
            "377.899, 395.863, 420.415, 458.813, 532.182" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "118.337, 127.293, 137.037, 154.143, 205.377", \
            "118.255, 127.337, 137.144, 154.22, 205.418", \
            "118.533, 127.838, 137.733, 154.69, 205.676", \
            "119.192, 129.093, 139.027, 155.762, 206.153", \
            "118.287, 128.852, 139.022, 155.714, 206.166" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "69.8532, 82.2726, 107.834, 168.425, 333.465", \
            "69.8715, 82.2651, 107.801, 168.381, 333.339", \
            "69.9103, 82.2921, 107.751, 168.263, 332.938", \
            "70.0823, 82.4793, 107.856, 168.084, 332.329", \
            "72.1161, 83.6231, 108.378, 168.977, 335.536" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_template) {
          values ( \
            "5.68726, 5.70727, 5.70797, 5.71724, 5.69944", \
            "5.63755, 5.65683, 5.64119, 5.66132, 5.64856", \
            "5.6605, 5.65117, 5.65915, 5.66902, 5.66647", \
            "6.02675, 6.02964, 6.03657, 6.05465, 6.04806", \
            "7.72742, 7.71505, 7.70965, 7.69169, 7.71501" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.737673, 0.75292, 0.76504, 0.77402, 0.786572", \
            "0.695947, 0.711957, 0.724568, 0.734063, 0.745289", \
            "0.56043, 0.575809, 0.589937, 0.599256, 0.610959", \
            "0.118028, 0.131447, 0.144594, 0.156986, 0.170371", \
            "-1.51695, -1.50881, -1.49716, -1.48271, -1.46351" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template) {
          values ( \
            "264.924, 296.602, 331.69, 369.895, 415.863", \
            "267.692, 299.366, 334.462, 372.583, 418.541", \
            "273.674, 305.225, 340.23, 378.341, 424.277", \
            "290.434, 322.144, 357.224, 395.422, 441.392", \
            "280.322, 311.453, 346.563, 385.458, 431.98" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "259.574, 278.227, 303.325, 341.756, 413.785", \
            "263.284, 281.944, 307.031, 345.456, 417.505", \
            "273.895, 292.554, 317.633, 356.072, 428.138", \
            "316.387, 334.98, 360.04, 398.476, 470.655", \
            "440.936, 459.456, 484.451, 522.893, 595.214" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "139.759, 147.116, 153.049, 165.527, 213.622", \
            "139.581, 146.932, 152.879, 165.428, 213.624", \
            "138.97, 146.437, 152.542, 165.201, 213.489", \
            "139.642, 146.981, 152.964, 165.5, 213.674", \
            "135.778, 144.486, 152.382, 166.384, 214.548" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "74.2856, 86.0804, 110.346, 168.671, 328.084", \
            "74.2422, 86.0089, 110.336, 168.648, 328.144", \
            "74.1663, 85.9388, 110.25, 168.708, 328.304", \
            "73.9188, 85.7753, 110.119, 168.721, 328.87", \
            "73.469, 85.348, 109.939, 168.77, 329.608" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_template) {
          values ( \
            "6.42377, 6.42291, 6.43256, 6.43309, 6.4232", \
            "6.46801, 6.44078, 6.43, 6.44226, 6.42985", \
            "6.46466, 6.45479, 6.46325, 6.46231, 6.45608", \
            "6.71151, 6.7029, 6.6806, 6.67998, 6.6829", \
            "7.64117, 7.6579, 7.65005, 7.6446, 7.62832" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0715359, 0.0838587, 0.098454, 0.11329, 0.129956", \
            "0.0451591, 0.0576439, 0.0723444, 0.0871601, 0.103717", \
            "-0.0973989, -0.0846556, -0.0700151, -0.0553421, -0.0385565", \
            "-0.588508, -0.575872, -0.561302, -0.54726, -0.530826", \
            "-2.14195, -2.12938, -2.11454, -2.10049, -2.0854" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template) {
          values ( \
            "200.065, 227.842, 259.701, 295.597, 340.156", \
            "202.014, 229.833, 261.719, 297.636, 342.208", \
            "211.95, 239.892, 271.882, 307.909, 352.52", \
            "259.741, 287.846, 320.125, 356.329, 401.033", \
            "449.745, 477.535, 509.511, 545.606, 590.237" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "193.178, 210.772, 235.06, 273.569, 347.948", \
            "195.358, 212.957, 237.25, 275.735, 350.135", \
            "204.724, 222.345, 246.646, 285.121, 359.473", \
            "240.689, 258.323, 282.657, 321.158, 395.408", \
            "386.193, 403.845, 428.228, 466.87, 541.645" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "118.598, 127.335, 136.842, 153.866, 205.147", \
            "118.745, 127.466, 136.95, 153.903, 205.252", \
            "119.327, 128.053, 137.433, 154.27, 205.343", \
            "120.582, 129.33, 138.542, 155.033, 205.66", \
            "119.975, 129.015, 138.317, 154.823, 205.646" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "68.5737, 81.127, 107.197, 169.786, 340.875", \
            "68.6116, 81.124, 107.199, 169.731, 340.861", \
            "68.6788, 81.1623, 107.228, 169.687, 340.569", \
            "68.87, 81.4143, 107.349, 169.64, 340.125", \
            "70.0824, 82.1139, 107.793, 170.314, 342.45" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_template) {
          values ( \
            "5.73659, 5.72581, 5.74061, 5.74004, 5.733", \
            "5.70129, 5.70353, 5.70724, 5.70908, 5.70756", \
            "5.75043, 5.75959, 5.76232, 5.7621, 5.76468", \
            "6.18071, 6.16958, 6.17474, 6.17846, 6.17275", \
            "7.88954, 7.8973, 7.89202, 7.89625, 7.89401" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.765136, 0.77872, 0.790937, 0.80162, 0.814517", \
            "0.72142, 0.736083, 0.748381, 0.758897, 0.771565", \
            "0.586668, 0.600962, 0.613929, 0.624802, 0.637485", \
            "0.145343, 0.158013, 0.171309, 0.183956, 0.197559", \
            "-1.49574, -1.48725, -1.47553, -1.46124, -1.4427" \
          );
        }
      }
    }
  }

  cell (safebody__gt1_1) {
    area : 190.1824;
    cell_leakage_power : 3.09693;
    leakage_power () {
      when : "!A&!B";
      value : 3.82776;
    }
    leakage_power () {
      when : "!A&B";
      value : 3.95504;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.651165;
    }
    leakage_power () {
      when : "A&B";
      value : 3.95375;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 1.29249;
      rise_capacitance : 1.2931;
      fall_capacitance : 1.29237;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 2.16841;
      rise_capacitance : 2.16841;
      fall_capacitance : 2.16813;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "(A&!B)";
      max_capacitance : 112;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (safebody__gt1_1_delay) {
          values ( \
            "179.2, 203.013, 230.82, 263.156, 276.546, 305.698", \
            "179.723, 203.478, 231.289, 263.635, 277.015, 306.169", \
            "188.183, 212.008, 239.873, 272.239, 285.645, 314.802", \
            "231.245, 255.072, 283.006, 315.42, 328.819, 357.989", \
            "413.664, 437.004, 464.414, 496.433, 509.742, 538.834" \
          );
        }
        cell_fall (safebody__gt1_1_delay) {
          values ( \
            "101.86, 112.638, 129.243, 159.934, 177.842, 227.56", \
            "104.499, 115.278, 131.88, 162.573, 180.454, 230.155", \
            "115.005, 125.801, 142.406, 173.072, 190.973, 240.585", \
            "157.6, 168.439, 185.091, 215.805, 233.693, 283.33", \
            "327.744, 339.182, 356.243, 387.57, 405.892, 456.756" \
          );
        }
        rise_transition (safebody__gt1_1_delay) {
          values ( \
            "102.437, 111.237, 121.9, 142.311, 156.519, 204.325", \
            "102.424, 111.215, 121.903, 142.288, 156.559, 204.32", \
            "102.686, 111.465, 122.104, 142.439, 156.675, 204.323", \
            "103.169, 111.947, 122.458, 142.646, 156.846, 204.382", \
            "103.142, 111.302, 121.454, 141.661, 156.036, 204.24" \
          );
        }
        fall_transition (safebody__gt1_1_delay) {
          values ( \
            "40.476, 51.6231, 76.701, 140.188, 184.098, 333.346", \
            "40.4716, 51.6126, 76.6998, 140.111, 184.03, 333.187", \
            "40.5233, 51.6251, 76.6642, 140.034, 183.834, 332.856", \
            "40.7455, 51.7582, 76.7348, 140.138, 183.978, 333.147", \
            "47.8017, 56.3485, 79.6885, 143.479, 188.382, 342.784" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (safebody__gt1_1_energy) {
          values ( \
            "3.48841, 3.49726, 3.5065, 3.49933, 3.5061, 3.49308", \
            "3.48806, 3.48675, 3.49813, 3.5018, 3.49364, 3.48806", \
            "3.54024, 3.54084, 3.54665, 3.54263, 3.54384, 3.54915", \
            "3.83983, 3.83874, 3.83312, 3.85235, 3.84146, 3.8363", \
            "5.09602, 5.07611, 5.08601, 5.07392, 5.06772, 5.07421" \
          );
        }
        fall_power (safebody__gt1_1_energy) {
          values ( \
            "1.39292, 1.40331, 1.41082, 1.41766, 1.42048, 1.42398", \
            "1.36995, 1.38047, 1.38791, 1.39344, 1.39693, 1.40156", \
            "1.2759, 1.28687, 1.29374, 1.30073, 1.30314, 1.30854", \
            "0.916638, 0.926579, 0.937136, 0.946644, 0.950211, 0.955304", \
            "-0.448538, -0.439263, -0.428511, -0.415866, -0.410869, -0.402768" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (safebody__gt1_1_delay) {
          values ( \
            "192.165, 216.087, 244.019, 276.459, 289.869, 319.032", \
            "193.52, 217.401, 245.271, 277.673, 291.06, 320.215", \
            "200.534, 224.372, 252.149, 284.499, 297.878, 327.029", \
            "218.615, 242.634, 270.657, 303.183, 316.606, 345.792", \
            "202.061, 226.389, 254.752, 287.54, 301.012, 330.105" \
          );
        }
        cell_fall (safebody__gt1_1_delay) {
          values ( \
            "114.154, 124.98, 141.74, 172.883, 191.106, 241.641", \
            "117.264, 128.087, 144.846, 176.01, 194.234, 244.775", \
            "128.815, 139.635, 156.402, 187.576, 205.827, 256.434", \
            "172.843, 183.668, 200.44, 231.65, 249.913, 300.585", \
            "296.087, 306.926, 323.696, 354.908, 373.184, 423.826" \
          );
        }
        rise_transition (safebody__gt1_1_delay) {
          values ( \
            "103.137, 111.775, 122.342, 142.63, 156.783, 204.425", \
            "102.793, 111.48, 122.101, 142.45, 156.702, 204.357", \
            "102.373, 111.14, 121.846, 142.258, 156.538, 204.285", \
            "103.595, 112.237, 122.777, 142.937, 157.06, 204.539", \
            "105.121, 113.789, 124.086, 143.624, 157.438, 203.825" \
          );
        }
        fall_transition (safebody__gt1_1_delay) {
          values ( \
            "40.5825, 51.9361, 77.5393, 142.342, 187.213, 340.436", \
            "40.5733, 51.9289, 77.5652, 142.374, 187.267, 340.594", \
            "40.5465, 51.9257, 77.5711, 142.5, 187.444, 341.007", \
            "40.5092, 51.8576, 77.6045, 142.631, 187.66, 341.579", \
            "40.563, 51.8323, 77.4863, 142.542, 187.608, 341.521" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (safebody__gt1_1_energy) {
          values ( \
            "4.64797, 4.66762, 4.66055, 4.67432, 4.68006, 4.67115", \
            "4.6428, 4.64239, 4.65642, 4.65971, 4.66189, 4.65877", \
            "4.66577, 4.66093, 4.67376, 4.67584, 4.68522, 4.66995", \
            "4.89752, 4.89913, 4.88671, 4.90503, 4.91123, 4.90337", \
            "5.67313, 5.65877, 5.67593, 5.67306, 5.67894, 5.66977" \
          );
        }
        fall_power (safebody__gt1_1_energy) {
          values ( \
            "1.14678, 1.15633, 1.16166, 1.16678, 1.16963, 1.17297", \
            "1.12624, 1.13578, 1.14095, 1.14703, 1.14875, 1.15299", \
            "1.01763, 1.02623, 1.03162, 1.03721, 1.04001, 1.04379", \
            "0.642347, 0.652124, 0.657598, 0.662596, 0.664378, 0.667915", \
            "-0.561976, -0.551608, -0.543061, -0.536055, -0.53375, -0.53026" \
          );
        }
      }
    }
  }

  cell (safebody__tap_1) {
    area : 5.0048;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
