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

  cell (safebody__inv_1) {
    area : 150.1440;
    cell_leakage_power : 1.5001;
    leakage_power () {
      when : "!A";
      value : 0.446172;
    }
    leakage_power () {
      when : "A";
      value : 2.55403;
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
      capacitance : 7.32335;
      rise_capacitance : 7.32428;
      fall_capacitance : 7.32242;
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
        cell_rise (delay_template) {
          values ( \
            "3.39938, 5.38481, 9.67402, 19.5094, 44.2327", \
            "6.105, 8.13913, 12.5374, 22.5954, 47.769", \
            "15.6561, 19.0509, 23.829, 34.5436, 61.1223", \
            "33.7276, 47.7568, 63.3178, 80.2592, 109.77", \
            "24.8386, 79.7003, 142.859, 211.248, 284.553" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "7.54541, 12.5953, 23.2203, 46.8806, 106.386", \
            "10.5259, 15.6001, 26.284, 50.0405, 109.767", \
            "22.4788, 27.6273, 38.4744, 62.6131, 123.474", \
            "65.5602, 75.1223, 87.1082, 112.311, 176.46", \
            "181.685, 218.693, 260.853, 307.683, 379.328" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "5.28383, 10.1219, 21.3764, 50.3544, 138.814", \
            "5.98876, 10.608, 21.9361, 51.4775, 141.301", \
            "14.5559, 17.3763, 27.0229, 55.9248, 148.881", \
            "60.5558, 63.2224, 66.3442, 87.1503, 177.354", \
            "224.828, 246.984, 263.64, 276.927, 329.03" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "12.2759, 23.1718, 47.8091, 112.453, 410.447", \
            "12.3349, 23.2807, 48.0328, 113.014, 414.124", \
            "14.1173, 24.22, 48.8463, 115.138, 427.732", \
            "38.0273, 42.5281, 61.4194, 125.018, 468.314", \
            "152.401, 159.703, 168.189, 209.062, 579.258" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "3.13617, 3.11251, 3.05516, 2.92676, 2.67544", \
            "3.11745, 3.09141, 3.03667, 2.90307, 2.65712", \
            "3.04025, 3.01138, 2.95079, 2.82198, 2.57536", \
            "2.71325, 2.70833, 2.65156, 2.51084, 2.27058", \
            "2.04358, 1.9637, 1.86099, 1.72201, 1.44857" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.0409292, -0.0196449, 0.0258732, 0.146144, 0.370817", \
            "-0.0414413, -0.0190934, 0.0269601, 0.147689, 0.370765", \
            "-0.0427877, -0.0177572, 0.0306908, 0.155634, 0.370875", \
            "-0.0411076, -0.0122445, 0.0412493, 0.17556, 0.371646", \
            "0.0295072, 0.0383757, 0.0807601, 0.225824, 0.383276" \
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
      value : 5.05375;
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
      capacitance : 4.21452;
      rise_capacitance : 4.21572;
      fall_capacitance : 4.21331;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 4.39917;
      rise_capacitance : 4.40017;
      fall_capacitance : 4.39817;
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
            "187.262, 205.289, 229.767, 267.664, 339.16", \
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
            "70.5913, 82.8394, 107.765, 166.601, 326.175", \
            "70.5865, 82.8202, 107.717, 166.558, 326.069", \
            "70.63, 82.8252, 107.703, 166.456, 325.695", \
            "70.7812, 83.0394, 107.761, 166.267, 325.059", \
            "72.8736, 84.1982, 108.375, 167.061, 327.894" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_template) {
          values ( \
            "5.13386, 5.14932, 5.12658, 5.00089, 4.67706", \
            "5.06918, 5.08656, 5.06345, 4.93498, 4.61422", \
            "4.98779, 5.00211, 4.97973, 4.85275, 4.53303", \
            "4.88851, 4.90444, 4.88134, 4.7634, 4.43474", \
            "4.57748, 4.58346, 4.55525, 4.42558, 4.0975" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "2.96459, 3.11986, 3.33454, 3.70347, 4.58526", \
            "2.94866, 3.10619, 3.32091, 3.68907, 4.57439", \
            "2.92605, 3.08441, 3.29596, 3.66596, 4.53539", \
            "2.93803, 3.09225, 3.30517, 3.67667, 4.55866", \
            "3.17032, 3.31633, 3.53082, 3.90456, 4.80347" \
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
            "70.8486, 83.0837, 108.631, 170.139, 339.427", \
            "70.752, 82.9853, 108.57, 170.213, 339.679", \
            "70.5207, 82.8142, 108.471, 170.314, 340.275", \
            "70.132, 82.5008, 108.262, 170.373, 341.037" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_template) {
          values ( \
            "6.09734, 6.09047, 6.05043, 5.92818, 5.6252", \
            "6.10734, 6.0982, 6.06529, 5.93135, 5.63152", \
            "6.01344, 6.0064, 5.96485, 5.84196, 5.53469", \
            "5.87095, 5.86423, 5.8268, 5.70467, 5.40054", \
            "5.70184, 5.71526, 5.68389, 5.56604, 5.27295" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "2.62889, 2.76953, 2.94868, 3.24115, 3.92157", \
            "2.68936, 2.83241, 3.01378, 3.30291, 3.99085", \
            "2.72655, 2.872, 3.04988, 3.34179, 4.02643", \
            "2.76055, 2.9043, 3.08644, 3.37544, 4.06105", \
            "2.99908, 3.1413, 3.31961, 3.61391, 4.29601" \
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
            "249.429, 268.527, 293.861, 331.941, 402.074", \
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
            "76.0955, 87.4823, 110.859, 166.692, 318.683", \
            "76.0724, 87.4976, 110.873, 166.686, 318.638", \
            "76.1938, 87.5688, 110.855, 166.67, 318.475", \
            "76.4075, 87.7673, 111.057, 166.683, 318.129", \
            "76.2784, 87.749, 111.023, 166.88, 319.301" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_template) {
          values ( \
            "5.19473, 5.20644, 5.18484, 5.07819, 4.78451", \
            "5.13808, 5.14941, 5.13289, 5.02381, 4.72419", \
            "5.06885, 5.08156, 5.06181, 4.95186, 4.65929", \
            "4.95578, 4.96502, 4.94525, 4.83798, 4.55077", \
            "4.57041, 4.57449, 4.54788, 4.43587, 4.14093" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "3.47238, 3.63557, 3.85851, 4.23248, 5.09565", \
            "3.45891, 3.61874, 3.84427, 4.21628, 5.07881", \
            "3.43598, 3.60054, 3.82574, 4.19776, 5.05276", \
            "3.45732, 3.62103, 3.84084, 4.21695, 5.07187", \
            "3.67679, 3.83162, 4.05077, 4.42386, 5.28196" \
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
            "67.3137, 80.1795, 107.133, 172.194, 350.969", \
            "67.2965, 80.1688, 107.164, 172.202, 351.084", \
            "67.2211, 80.1089, 107.151, 172.294, 351.416", \
            "67.027, 79.9179, 107.091, 172.457, 352.231", \
            "66.5563, 79.633, 106.917, 172.696, 353.559" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_template) {
          values ( \
            "6.14324, 6.14307, 6.09871, 5.96097, 5.62168", \
            "6.14286, 6.13488, 6.09312, 5.95275, 5.61914", \
            "6.07319, 6.06554, 6.0221, 5.8804, 5.53566", \
            "5.96824, 5.96543, 5.92208, 5.78313, 5.43986", \
            "5.80647, 5.83177, 5.80591, 5.65965, 5.33335" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "2.26157, 2.39878, 2.57197, 2.86446, 3.56398", \
            "2.26766, 2.40483, 2.57739, 2.86997, 3.57209", \
            "2.2533, 2.38964, 2.5629, 2.85626, 3.55779", \
            "2.27209, 2.40819, 2.57976, 2.87165, 3.58594", \
            "2.51113, 2.64439, 2.81891, 3.11163, 3.82709" \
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
      value : 0.700345;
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
      capacitance : 4.22268;
      rise_capacitance : 4.22389;
      fall_capacitance : 4.22148;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 4.36025;
      rise_capacitance : 4.36146;
      fall_capacitance : 4.35904;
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
            "6.08297, 6.06469, 6.01228, 5.85576, 5.50523", \
            "6.0996, 6.08398, 6.02961, 5.87975, 5.52272", \
            "6.00749, 5.99461, 5.94117, 5.7834, 5.43316", \
            "5.86819, 5.85802, 5.80351, 5.65546, 5.29653", \
            "5.70739, 5.71287, 5.66514, 5.52395, 5.17044" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "2.59442, 2.74431, 2.93906, 3.27091, 4.05174", \
            "2.64942, 2.7979, 2.9981, 3.32533, 4.0953", \
            "2.68069, 2.83147, 3.02752, 3.35742, 4.14017", \
            "2.71231, 2.86116, 3.0599, 3.39112, 4.17077", \
            "2.93931, 3.09181, 3.2897, 3.61845, 4.39637" \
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
            "5.1498, 5.17823, 5.17012, 5.07533, 4.8056", \
            "5.08466, 5.11272, 5.10185, 5.01029, 4.74046", \
            "5.00119, 5.02477, 5.01804, 4.92086, 4.6579", \
            "4.90322, 4.93068, 4.92005, 4.83058, 4.56383", \
            "4.5893, 4.60798, 4.59239, 4.49104, 4.21776" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "3.01523, 3.16306, 3.36098, 3.6952, 4.49407", \
            "3.0008, 3.15053, 3.34639, 3.6817, 4.47992", \
            "2.97866, 3.12839, 3.32863, 3.66126, 4.45785", \
            "2.99331, 3.14223, 3.33756, 3.67415, 4.47163", \
            "3.22675, 3.36998, 3.56792, 3.90537, 4.71475" \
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
            "6.3124, 6.29776, 6.25047, 6.10302, 5.73871", \
            "6.30247, 6.28919, 6.23806, 6.0924, 5.73532", \
            "6.21998, 6.20392, 6.1553, 6.00741, 5.64114", \
            "6.08851, 6.07445, 6.02094, 5.873, 5.51771", \
            "5.93108, 5.92075, 5.87453, 5.72968, 5.37969" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "2.71995, 2.87071, 3.07537, 3.41381, 4.20547", \
            "2.72622, 2.88007, 3.08433, 3.42628, 4.21575", \
            "2.71075, 2.86277, 3.06842, 3.40402, 4.20231", \
            "2.71681, 2.86963, 3.07286, 3.41482, 4.21019", \
            "2.94577, 3.09805, 3.30129, 3.63942, 4.43453" \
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
            "5.15027, 5.17339, 5.16091, 5.06143, 4.78817", \
            "5.10026, 5.12168, 5.10661, 5.01123, 4.74684", \
            "5.0265, 5.04995, 5.04106, 4.9463, 4.68004", \
            "4.94069, 4.9659, 4.95079, 4.86329, 4.58577", \
            "4.62319, 4.63898, 4.62385, 4.52403, 4.24827" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "3.2651, 3.41347, 3.60329, 3.93176, 4.72167", \
            "3.25036, 3.39617, 3.59213, 3.91931, 4.70499", \
            "3.23172, 3.38088, 3.57274, 3.89886, 4.68824", \
            "3.25044, 3.39793, 3.58939, 3.9217, 4.70801", \
            "3.47773, 3.61976, 3.8103, 4.14573, 4.93596" \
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
      capacitance : 1.14888;
      rise_capacitance : 1.14942;
      fall_capacitance : 1.14834;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 2.47538;
      rise_capacitance : 2.47575;
      fall_capacitance : 2.47501;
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
        cell_rise (delay_template) {
          values ( \
            "179.2, 203.013, 230.82, 263.156, 305.698", \
            "179.723, 203.478, 231.289, 263.635, 306.169", \
            "188.183, 212.008, 239.873, 272.239, 314.802", \
            "231.245, 255.072, 283.006, 315.42, 357.989", \
            "413.664, 437.004, 464.414, 496.433, 538.834" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "101.86, 112.638, 129.243, 159.934, 227.56", \
            "104.499, 115.278, 131.88, 162.573, 230.155", \
            "115.005, 125.801, 142.406, 173.072, 240.585", \
            "157.6, 168.439, 185.091, 215.805, 283.33", \
            "327.744, 339.182, 356.243, 387.57, 456.756" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "102.437, 111.237, 121.9, 142.311, 204.325", \
            "102.424, 111.215, 121.903, 142.288, 204.32", \
            "102.686, 111.465, 122.104, 142.439, 204.323", \
            "103.169, 111.947, 122.458, 142.646, 204.382", \
            "103.142, 111.302, 121.454, 141.661, 204.24" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "40.476, 51.6231, 76.701, 140.188, 333.346", \
            "40.4716, 51.6126, 76.6998, 140.111, 333.187", \
            "40.5233, 51.6251, 76.6642, 140.034, 332.856", \
            "40.7455, 51.7582, 76.7348, 140.138, 333.147", \
            "47.8017, 56.3485, 79.6885, 143.479, 342.784" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_template) {
          values ( \
            "3.67288, 3.6779, 3.64696, 3.52065, 3.23016", \
            "3.65091, 3.65373, 3.62297, 3.50018, 3.205", \
            "3.61267, 3.61594, 3.58344, 3.4582, 3.16887", \
            "3.52807, 3.53005, 3.49928, 3.37864, 3.0803", \
            "3.21959, 3.21004, 3.16637, 3.03896, 2.73483" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "2.01945, 2.12742, 2.28867, 2.62008, 3.58215", \
            "2.0181, 2.12621, 2.28699, 2.61618, 3.58193", \
            "2.02217, 2.13078, 2.29284, 2.6249, 3.5817", \
            "2.04699, 2.15593, 2.3192, 2.65749, 3.61705", \
            "2.23991, 2.34894, 2.51561, 2.85564, 3.864" \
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
            "192.165, 216.087, 244.019, 276.459, 319.032", \
            "193.52, 217.401, 245.271, 277.673, 320.215", \
            "200.534, 224.372, 252.149, 284.499, 327.029", \
            "218.615, 242.634, 270.657, 303.183, 345.792", \
            "202.061, 226.389, 254.752, 287.54, 330.105" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "114.154, 124.98, 141.74, 172.883, 241.641", \
            "117.264, 128.087, 144.846, 176.01, 244.775", \
            "128.815, 139.635, 156.402, 187.576, 256.434", \
            "172.843, 183.668, 200.44, 231.65, 300.585", \
            "296.087, 306.926, 323.696, 354.908, 423.826" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "103.137, 111.775, 122.342, 142.63, 204.425", \
            "102.793, 111.48, 122.101, 142.45, 204.357", \
            "102.373, 111.14, 121.846, 142.258, 204.285", \
            "103.595, 112.237, 122.777, 142.937, 204.539", \
            "105.121, 113.789, 124.086, 143.624, 203.825" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "40.5825, 51.9361, 77.5393, 142.342, 340.436", \
            "40.5733, 51.9289, 77.5652, 142.374, 340.594", \
            "40.5465, 51.9257, 77.5711, 142.5, 341.007", \
            "40.5092, 51.8576, 77.6045, 142.631, 341.579", \
            "40.563, 51.8323, 77.4863, 142.542, 341.521" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_template) {
          values ( \
            "4.77796, 4.78043, 4.75155, 4.62509, 4.3287", \
            "4.75408, 4.75612, 4.72439, 4.6001, 4.30496", \
            "4.68827, 4.69, 4.65789, 4.53187, 4.22569", \
            "4.60697, 4.6102, 4.57993, 4.45514, 4.15883", \
            "4.48227, 4.49998, 4.4889, 4.36529, 4.05819" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "2.20122, 2.29749, 2.43534, 2.72226, 3.547", \
            "2.20781, 2.30424, 2.44444, 2.72691, 3.5506", \
            "2.2012, 2.29803, 2.43597, 2.71876, 3.54838", \
            "2.23049, 2.32767, 2.46676, 2.7512, 3.579", \
            "2.45011, 2.54905, 2.6913, 2.97444, 3.8062" \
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
