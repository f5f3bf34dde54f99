/* safebody_ss_m40C: safebody cells at ss_m40C */
/* Written by safebody.characterise from its ngspice runs; do not edit. */
library (safebody_ss_m40C) {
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
  nom_temperature : -40;
  operating_conditions (ss_m40C) {
    process : 1;
    voltage : 0.5;
    temperature : -40;
  }
  default_operating_conditions : ss_m40C;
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
  default_max_transition : 40960;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("160, 640, 2560, 10240, 40960");
    index_2 ("7, 14, 28, 56, 112");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("160, 640, 2560, 10240, 40960");
    index_2 ("7, 14, 28, 56, 112");
  }

  cell (safebody__inv_1) {
    area : 150.1440;
    cell_leakage_power : 0.00236458;
    leakage_power () {
      when : "!A";
      value : 0.000216251;
    }
    leakage_power () {
      when : "A";
      value : 0.00451291;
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
      capacitance : 7.05134;
      rise_capacitance : 7.05232;
      fall_capacitance : 7.05037;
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
            "168.469, 239.098, 385.551, 700.164, 1414.49", \
            "399.418, 471.218, 620.416, 940.202, 1665.4", \
            "1086.25, 1304.3, 1549.45, 1888.98, 2646.7", \
            "2469.18, 3310.28, 4268.66, 5314.44, 6443.6", \
            "3174.93, 6304.1, 9912.61, 13915.8, 18234.1" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "207.732, 307.029, 530.489, 1125.61, 4864.4", \
            "464.902, 563.836, 786.705, 1379.33, 5081.19", \
            "1459.52, 1593.48, 1813.7, 2399.22, 5970.87", \
            "4613.91, 5141.6, 5758.03, 6512.14, 9766.64", \
            "13698.6, 15807.4, 18247.9, 21189.6, 26174.6" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "196.86, 363.548, 723.372, 1547.28, 3614.69", \
            "279.124, 416.043, 750.921, 1570.77, 3664.6", \
            "936.929, 991.964, 1188.37, 1869.95, 3879.64", \
            "3617.28, 3835.03, 4041.13, 4286.74, 5698.85", \
            "13572, 14441.2, 15324.2, 16186.2, 17101.2" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "268.614, 539.537, 1341.89, 13898.8, 81166.3", \
            "282.654, 541.753, 1337.83, 13799.2, 81047", \
            "566.031, 743.461, 1436.64, 13463.2, 80649.6", \
            "2257.15, 2417.67, 2784.59, 13481.7, 80072.4", \
            "9242.36, 9764.27, 10760.9, 20369.1, 84821.7" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "3.45541, 3.4494, 3.43711, 3.40877, 3.35269", \
            "3.44464, 3.43865, 3.4253, 3.3971, 3.34216", \
            "3.40087, 3.40676, 3.39157, 3.36143, 3.30505", \
            "3.25565, 3.27577, 3.29308, 3.27899, 3.22272", \
            "3.05326, 3.05747, 3.06299, 3.06803, 3.05499" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.0183788, 0.0145069, 0.124866, 0.466059, 0.458008", \
            "-0.0200487, 0.013463, 0.124293, 0.46588, 0.45794", \
            "-0.0236074, 0.010252, 0.119559, 0.465346, 0.457702", \
            "-0.0246408, 0.00380217, 0.110964, 0.463555, 0.456917", \
            "-0.0210399, 0.00690749, 0.103524, 0.458126, 0.453923" \
          );
        }
      }
    }
  }

  cell (safebody__xor2_1) {
    area : 230.2208;
    cell_leakage_power : 0.0058741;
    leakage_power () {
      when : "!A&!B";
      value : 0.0119826;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.000356221;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.000348022;
    }
    leakage_power () {
      when : "A&B";
      value : 0.0108095;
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
      capacitance : 4.042;
      rise_capacitance : 4.02039;
      fall_capacitance : 4.06361;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 4.13774;
      rise_capacitance : 4.14671;
      fall_capacitance : 4.12876;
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
            "21227.7, 23662.4, 26556.2, 29875.2, 33607.5", \
            "21029.8, 23483.2, 26392.9, 29729.1, 33484.2", \
            "21666.5, 24137.3, 27068, 30424.4, 34203.3", \
            "25282, 27771.8, 30736.8, 34123.2, 37926.6", \
            "40173.6, 42687.5, 45688.5, 49116.8, 52969" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "17376.6, 18579.9, 20086.1, 22127.4, 25682", \
            "17545.3, 18747.5, 20254.5, 22295.4, 25847.2", \
            "18318, 19520.2, 21027.4, 23068, 26619.8", \
            "21538.4, 22740.6, 24249.5, 26291.9, 29842.9", \
            "34765.2, 35972.4, 37487.4, 39534.4, 43084.4" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "10516.3, 11424.6, 12473, 13637.5, 15089.4", \
            "10579.9, 11499, 12550.8, 13718.7, 15163.3", \
            "10661.1, 11588.4, 12642.4, 13807.6, 15241.5", \
            "10763.3, 11705.8, 12764.6, 13924.4, 15350.9", \
            "10812.2, 11826.9, 12917.4, 14091.1, 15511.1" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "5412.7, 6062.44, 7195.35, 10046.8, 38857.1", \
            "5410.9, 6061.02, 7193.75, 10043.9, 38838.1", \
            "5406.63, 6058.3, 7190.28, 10041.6, 38808.8", \
            "5414.92, 6065.99, 7193.36, 10036.4, 38722.6", \
            "5461.43, 6104.45, 7212.58, 10042.6, 38644.5" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_template) {
          values ( \
            "7.22031, 7.27304, 7.33121, 7.38521, 7.4052", \
            "7.18676, 7.24739, 7.30578, 7.35443, 7.37859", \
            "7.16944, 7.2288, 7.28493, 7.3408, 7.3628", \
            "7.17373, 7.23148, 7.29217, 7.3458, 7.37243", \
            "7.17235, 7.23009, 7.28912, 7.34952, 7.38086" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "2.76124, 2.92751, 3.23506, 4.11824, 7.06102", \
            "2.73907, 2.906, 3.2161, 4.10454, 7.04061", \
            "2.70832, 2.8764, 3.18427, 4.0705, 7.01112", \
            "2.67666, 2.84332, 3.14979, 4.03664, 6.98328", \
            "2.64934, 2.81311, 3.12064, 4.00441, 6.96301" \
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
            "26476, 29105.4, 32183.3, 35670.3, 39556.7", \
            "26038.4, 28667.2, 31750, 35233.6, 39120.6", \
            "25742.7, 28366.4, 31442.4, 34927.1, 38806.1", \
            "26846.8, 29489.7, 32585.5, 36085.4, 39987", \
            "27087.2, 29727.8, 32899.1, 36522.8, 40553" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "21540.3, 22746.5, 24256.3, 26293.2, 29830.6", \
            "22134.6, 23342.8, 24853.9, 26890.6, 30429.8", \
            "23153.8, 24364.2, 25875.4, 27912.8, 31449.7", \
            "26736.7, 27945.5, 29457, 31494.5, 35037.1", \
            "37870.2, 39078, 40588.9, 42625.6, 46170.9" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "11645.8, 12504.2, 13449.2, 14493.7, 15823.5", \
            "11634.2, 12494.8, 13443.7, 14486.2, 15818.1", \
            "11595.2, 12464.6, 13417.6, 14465.9, 15796", \
            "11689.8, 12554, 13502.3, 14547.4, 15872.2", \
            "11300.4, 12395.2, 13613.7, 14911.8, 16341.8" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "5474.66, 6100.38, 7193.75, 10010, 38587", \
            "5472.37, 6100.25, 7195.12, 10010.3, 38586.5", \
            "5473.41, 6098, 7196.83, 10006.4, 38608.8", \
            "5470.36, 6095.12, 7191.36, 10012.4, 38677.8", \
            "5457.14, 6088.16, 7185.18, 10014, 38846.4" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_template) {
          values ( \
            "8.52359, 8.57568, 8.63503, 8.69341, 8.72703", \
            "8.47043, 8.52346, 8.58006, 8.63542, 8.6731", \
            "8.39046, 8.44316, 8.4996, 8.55809, 8.59039", \
            "8.35625, 8.41052, 8.46941, 8.52485, 8.56127", \
            "8.40799, 8.47587, 8.54385, 8.60406, 8.64874" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "2.43116, 2.57603, 2.82325, 3.48053, 5.61838", \
            "2.47641, 2.62235, 2.87032, 3.52968, 5.66445", \
            "2.46544, 2.61042, 2.86228, 3.52228, 5.6535", \
            "2.42844, 2.57586, 2.82344, 3.48012, 5.61583", \
            "2.39776, 2.54466, 2.79327, 3.45839, 5.58377" \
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
            "26370.1, 29062.1, 32215, 35757.2, 39701.2", \
            "26508.4, 29203.2, 32357.8, 35906.1, 39851.3", \
            "27496.7, 30196.1, 33349.5, 36904.6, 40850.4", \
            "31724.3, 34418.5, 37571.1, 41124.9, 45070.9", \
            "48265.5, 50963.8, 54118, 57674.7, 61624" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "22312.1, 23621.9, 25230.4, 27312.3, 30610", \
            "22512, 23821.9, 25430.5, 27512.6, 30808.9", \
            "23379.5, 24689.9, 26299.8, 28381.6, 31677.3", \
            "27059.2, 28369.5, 29979.5, 32062.7, 35359.1", \
            "41712.1, 43021.4, 44632.6, 46719.1, 50015.1" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "11950, 12793.3, 13716.5, 14736.5, 16034.3", \
            "11967.6, 12805.4, 13729.7, 14748.6, 16039.8", \
            "11985.1, 12823.5, 13738.9, 14755.4, 16052.7", \
            "11983, 12825.2, 13744, 14754.3, 16048", \
            "11988.4, 12838.1, 13762.6, 14773.7, 16060.9" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "5967.38, 6579.74, 7594.18, 9934.22, 23808.6", \
            "5967.36, 6579.38, 7595.93, 9934.33, 23799", \
            "5967.57, 6580.09, 7591.62, 9933.53, 23781.7", \
            "5969.82, 6584.02, 7595.06, 9932.98, 23730", \
            "5987.12, 6607.45, 7616.69, 9937.4, 23638.9" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_template) {
          values ( \
            "7.21727, 7.27422, 7.3287, 7.38592, 7.41767", \
            "7.18086, 7.23353, 7.29046, 7.35206, 7.38061", \
            "7.15496, 7.20676, 7.26583, 7.31819, 7.35289", \
            "7.1338, 7.18764, 7.24742, 7.29816, 7.33352", \
            "7.09305, 7.14793, 7.20193, 7.26132, 7.29022" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "3.12358, 3.27581, 3.54679, 4.22268, 7.61699", \
            "3.10454, 3.25769, 3.52607, 4.20363, 7.59892", \
            "3.0784, 3.23092, 3.50306, 4.17798, 7.57479", \
            "3.05333, 3.20529, 3.47703, 4.15241, 7.55232", \
            "3.03695, 3.18598, 3.45463, 4.12923, 7.5341" \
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
            "22480.4, 24773.3, 27516.7, 30671.9, 34258", \
            "22371.5, 24667.3, 27406.4, 30569.5, 34145.9", \
            "22817.7, 25111, 27856.4, 31014.5, 34591", \
            "24553.7, 26860.2, 29613.9, 32786.4, 36383.2", \
            "25595.6, 27918.4, 30738.8, 34002.9, 37706.4" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "19023, 20149.6, 21592.3, 23642, 27616.6", \
            "19275.1, 20403.4, 21846.3, 23896.2, 27871.8", \
            "20153.8, 21283, 22726.7, 24777.9, 28754.1", \
            "23606.5, 24734.9, 26178.2, 28229.1, 32207.8", \
            "34311.2, 35438.1, 36880.1, 38930.8, 42914.3" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "9915.68, 10819.5, 11851, 13012.4, 14511.5", \
            "9913.08, 10815.2, 11845, 13009.8, 14510.5", \
            "9908.21, 10811.5, 11845.7, 13007.9, 14506.9", \
            "9967.08, 10867.4, 11899.2, 13064.1, 14554.5", \
            "9963.87, 10956.7, 12101, 13376, 14929.7" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "5064.62, 5714.69, 6947.92, 10497.1, 52633.1", \
            "5065.3, 5714.53, 6950.02, 10497.7, 52641.2", \
            "5061.56, 5718.15, 6950.22, 10498.4, 52660.7", \
            "5059.58, 5714.01, 6948.71, 10503.9, 52722", \
            "5047.78, 5703.34, 6944.66, 10507.6, 52874.3" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_template) {
          values ( \
            "8.3106, 8.35989, 8.4119, 8.46031, 8.48348", \
            "8.28155, 8.32941, 8.3828, 8.43076, 8.45369", \
            "8.24265, 8.29283, 8.34281, 8.39077, 8.41499", \
            "8.23674, 8.28321, 8.33703, 8.38849, 8.40981", \
            "8.32615, 8.38464, 8.44187, 8.49845, 8.52912" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "2.10776, 2.26427, 2.55201, 3.45613, 5.14884", \
            "2.09915, 2.25491, 2.5411, 3.43522, 5.13931", \
            "2.06796, 2.2245, 2.50991, 3.41918, 5.10669", \
            "2.03285, 2.18811, 2.47564, 3.38424, 5.06907", \
            "2.00974, 2.16821, 2.45334, 3.3503, 5.04615" \
          );
        }
      }
    }
  }

  cell (safebody__xnor2_1) {
    area : 230.2208;
    cell_leakage_power : 0.0058748;
    leakage_power () {
      when : "!A&!B";
      value : 0.000346088;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0113975;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0113975;
    }
    leakage_power () {
      when : "A&B";
      value : 0.00035803;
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
      capacitance : 4.05172;
      rise_capacitance : 4.03011;
      fall_capacitance : 4.07332;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 4.15705;
      rise_capacitance : 4.16211;
      fall_capacitance : 4.152;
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
            "26394.5, 29025.3, 32102.7, 35587.6, 39454.7", \
            "26068.8, 28701.7, 31781.7, 35257.3, 39132.5", \
            "25807.1, 28433, 31513.5, 34985.3, 38847.8", \
            "26907.8, 29556, 32648.7, 36146.9, 40030.2", \
            "27155.9, 29799.7, 32973.3, 36586, 40605.9" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "21933.6, 23153.9, 24676.3, 26714.9, 30198.6", \
            "22398.8, 23621.2, 25145.2, 27184.3, 30664.6", \
            "23394.2, 24617.9, 26142.8, 28182.7, 31667.4", \
            "26955.9, 28178.9, 29703.3, 31743, 35228.2", \
            "38008.2, 39229.8, 40753.4, 42793, 46277.5" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "11654.6, 12501.9, 13432.9, 14456.6, 15771.8", \
            "11644.2, 12493.3, 13427.7, 14452.3, 15769", \
            "11607.1, 12464.7, 13402.4, 14430.4, 15749.1", \
            "11700.5, 12549.3, 13486, 14512.6, 15820.7", \
            "11325.6, 12407.4, 13608.1, 14877, 16288.8" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "5546.72, 6167.47, 7246.39, 9964.06, 35867.5", \
            "5546.32, 6170.08, 7246.14, 9964.46, 35866.8", \
            "5545.68, 6170.08, 7249.96, 9963.75, 35894.3", \
            "5543.29, 6167.85, 7246.86, 9967.5, 35962.9", \
            "5533.23, 6157.42, 7239.89, 9963.55, 36124" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_template) {
          values ( \
            "8.53963, 8.59294, 8.64986, 8.70076, 8.73007", \
            "8.49287, 8.54732, 8.60611, 8.6579, 8.67962", \
            "8.41645, 8.46944, 8.52755, 8.57757, 8.60442", \
            "8.38303, 8.43835, 8.4942, 8.54989, 8.57056", \
            "8.44068, 8.50695, 8.57071, 8.62699, 8.66394" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "2.39448, 2.54623, 2.81793, 3.54374, 6.10105", \
            "2.42078, 2.57408, 2.84529, 3.56235, 6.12784", \
            "2.40711, 2.56129, 2.82996, 3.5455, 6.11382", \
            "2.37122, 2.52506, 2.79284, 3.51355, 6.07554", \
            "2.33949, 2.49346, 2.76629, 3.49552, 6.04291" \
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
            "21182.1, 23617, 26509.3, 29829.8, 33579", \
            "20974.5, 23424.8, 26332.8, 29677.8, 33450.5", \
            "21612.7, 24077.9, 27012.3, 30374.5, 34167.2", \
            "25225.5, 27712, 30678.4, 34073.3, 37890.5", \
            "40115.3, 42627.5, 45627.8, 49072.7, 52931.2" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "17208.9, 18397.8, 19891.8, 21931.5, 25542.7", \
            "17374.4, 18563.6, 20058, 22096.7, 25709.4", \
            "18146.5, 19335.8, 20830, 22869.2, 26475", \
            "21362.8, 22551.2, 24047.1, 26087.8, 29696.1", \
            "34586.8, 35780.6, 37282.9, 39327.8, 42937.8" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "10506.1, 11423.4, 12485.1, 13669.9, 15135.5", \
            "10572, 11502.5, 12566.4, 13753.2, 15212", \
            "10654.4, 11593, 12663, 13845.3, 15295", \
            "10754.3, 11710.4, 12784.5, 13960.8, 15405", \
            "10797.9, 11827.6, 12939.3, 14130.2, 15569.2" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "5343.26, 5993.6, 7144.25, 10093.7, 41365.5", \
            "5341.87, 5992.73, 7142.39, 10091.4, 41352.4", \
            "5339.72, 5989.35, 7138.38, 10083, 41316.1", \
            "5344.08, 5998.53, 7142.19, 10081.3, 41230.6", \
            "5392.67, 6036.48, 7165.53, 10090.6, 41169.5" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_template) {
          values ( \
            "7.19725, 7.25163, 7.3115, 7.36985, 7.40399", \
            "7.16743, 7.22373, 7.28639, 7.34305, 7.37434", \
            "7.14732, 7.20604, 7.26956, 7.32717, 7.35779", \
            "7.15421, 7.20723, 7.27038, 7.33169, 7.3667", \
            "7.14661, 7.20651, 7.27292, 7.33662, 7.37502" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "2.80912, 2.9673, 3.25316, 4.07025, 6.58501", \
            "2.78905, 2.94822, 3.23432, 4.0492, 6.5643", \
            "2.75744, 2.91785, 3.2081, 4.02446, 6.53584", \
            "2.72464, 2.88403, 3.17087, 3.98713, 6.50799", \
            "2.69985, 2.85559, 3.14145, 3.95976, 6.48764" \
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
            "28421.8, 31052.4, 34140.6, 37618.8, 41491", \
            "28175.7, 30811.4, 33893.7, 37375.3, 41251.3", \
            "28431.9, 31067.5, 34150.6, 37634, 41513.7", \
            "30011.3, 32654.6, 35738.4, 39224.4, 43107.1", \
            "31054.4, 33780.5, 36974.1, 40583.4, 44573.4" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "24106.6, 25374.8, 26945.7, 29013.8, 32410.5", \
            "24295.4, 25566.1, 27136.9, 29205.4, 32601.2", \
            "25140.6, 26412.1, 27984.5, 30053.1, 33450.3", \
            "28656.5, 29927.8, 31499, 33567.4, 36966.5", \
            "39611.1, 40880.4, 42450.6, 44518.4, 47918.6" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "11664.2, 12513.8, 13440.3, 14461.2, 15774.6", \
            "11666.9, 12515.1, 13440.4, 14461.8, 15775.7", \
            "11667.9, 12518.7, 13442.2, 14465.9, 15777.9", \
            "11691, 12537, 13457.9, 14477.1, 15785.9", \
            "11823.3, 12823.4, 13866.6, 14925.3, 16216.8" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "5789.49, 6410.34, 7455.39, 9973.74, 29920.1", \
            "5788.26, 6409.45, 7455.98, 9976.99, 29933.4", \
            "5788.22, 6409.7, 7454.78, 9973.31, 29962.9", \
            "5784.93, 6404.6, 7452.9, 9976.7, 30040.8", \
            "5774.08, 6398.18, 7446.77, 9974.04, 30230.6" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_template) {
          values ( \
            "8.58098, 8.63619, 8.69232, 8.74238, 8.7668", \
            "8.53808, 8.594, 8.65248, 8.70342, 8.72497", \
            "8.48543, 8.5376, 8.59294, 8.64893, 8.67082", \
            "8.44915, 8.50281, 8.55794, 8.61419, 8.63764", \
            "8.52336, 8.58082, 8.6415, 8.70038, 8.73206" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "2.44972, 2.59507, 2.8593, 3.52231, 6.36064", \
            "2.43558, 2.58273, 2.84527, 3.51321, 6.34643", \
            "2.39654, 2.54437, 2.80905, 3.47773, 6.30802", \
            "2.35638, 2.50342, 2.7676, 3.43629, 6.26442", \
            "2.32844, 2.47564, 2.73876, 3.41354, 6.23466" \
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
            "21691.7, 24089.9, 26949.3, 30235.7, 33949.8", \
            "21811.4, 24212.3, 27079.5, 30367.1, 34088", \
            "22819.9, 25227.8, 28091.1, 31385.6, 35112.3", \
            "27081.9, 29489.3, 32355.1, 35647.6, 39358.5", \
            "43499.3, 45903.4, 48765.6, 52061.2, 55784.1" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "17596, 18753.7, 20218.6, 22257.6, 26031.2", \
            "17810.7, 18968.3, 20433.3, 22471.8, 26245.3", \
            "18665.1, 19823.8, 21289, 23327.2, 27102.9", \
            "21986, 23143.8, 24611.3, 26650.8, 30423.2", \
            "35269.9, 36433.2, 37905.4, 39948.5, 43720.3" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "10391.3, 11302.7, 12351.7, 13529, 14995.6", \
            "10412.6, 11323.2, 12372.5, 13548.3, 15016.6", \
            "10434.5, 11341.4, 12387.3, 13564.1, 15027.4", \
            "10426.7, 11333.9, 12380.4, 13547.5, 15019.4", \
            "10420.4, 11343.2, 12388.1, 13562.9, 15027.7" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "5197.96, 5844.61, 7028.31, 10249.4, 47018.6", \
            "5197.35, 5839.99, 7030.21, 10249, 47014.5", \
            "5195.98, 5840.56, 7025.86, 10249.4, 46993", \
            "5201.14, 5846.24, 7027.52, 10246.6, 46944.1", \
            "5242.52, 5880.33, 7044.33, 10248.2, 46866.7" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_template) {
          values ( \
            "7.17054, 7.22234, 7.27814, 7.33367, 7.36273", \
            "7.13387, 7.18697, 7.24442, 7.29796, 7.32784", \
            "7.1078, 7.16274, 7.21843, 7.27578, 7.30474", \
            "7.09215, 7.14244, 7.19953, 7.25414, 7.28513", \
            "7.06366, 7.1154, 7.16874, 7.22384, 7.25485" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "3.02144, 3.18522, 3.4883, 4.38879, 6.60399", \
            "3.00401, 3.16749, 3.46878, 4.3699, 6.58637", \
            "2.9794, 3.14388, 3.44657, 4.35834, 6.56348", \
            "2.95486, 3.1201, 3.42272, 4.32534, 6.54252", \
            "2.93211, 3.09579, 3.39754, 4.30396, 6.52765" \
          );
        }
      }
    }
  }

  cell (safebody__gt1_1) {
    area : 190.1824;
    cell_leakage_power : 0.00598522;
    leakage_power () {
      when : "!A&!B";
      value : 0.00827435;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.00767685;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.00031286;
    }
    leakage_power () {
      when : "A&B";
      value : 0.0076768;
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
      capacitance : 0.961356;
      rise_capacitance : 0.962085;
      fall_capacitance : 0.960628;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 2.41776;
      rise_capacitance : 2.41829;
      fall_capacitance : 2.41722;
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
            "18895.5, 20962.8, 23449.2, 26345.9, 29673.1", \
            "18902.9, 20966.7, 23453.9, 26349.8, 29675.5", \
            "19762.7, 21826.2, 24317, 27212.8, 30542.2", \
            "23518.2, 25579.7, 28067.7, 30963.9, 34288.3", \
            "38743.2, 40787.4, 43256.2, 46127.8, 49432" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "8914.71, 9574.05, 10459, 11823.9, 15152.3", \
            "9138.42, 9797.26, 10682.5, 12046.4, 15374.8", \
            "10050.4, 10710.7, 11595.5, 12959.2, 16287.5", \
            "13773.8, 14436.8, 15323.8, 16689, 20016.8", \
            "28791.6, 29462.7, 30356.6, 31725.4, 35057.3" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "9143.18, 10027.3, 11053.3, 12235.8, 13791", \
            "9138.86, 10025.2, 11053, 12234.6, 13788.7", \
            "9146.38, 10030.7, 11055.8, 12236.7, 13788.3", \
            "9144.05, 10027.2, 11052.2, 12232.5, 13783.8", \
            "9081.9, 9956.2, 10972, 12143.4, 13700" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "2971.18, 3473.06, 4465.14, 8287.04, 66743.5", \
            "2968.67, 3471.59, 4465.73, 8287.48, 66738.8", \
            "2970.59, 3470.49, 4462.25, 8287.38, 66727.3", \
            "2980.27, 3476.49, 4466.13, 8283.29, 66703.6", \
            "3025.18, 3505.21, 4481.79, 8290.3, 66743.3" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_template) {
          values ( \
            "5.26968, 5.31323, 5.36205, 5.4033, 5.41618", \
            "5.25437, 5.29643, 5.34531, 5.38674, 5.40002", \
            "5.24485, 5.28752, 5.33414, 5.3781, 5.39189", \
            "5.23312, 5.27856, 5.32488, 5.36591, 5.38109", \
            "5.19663, 5.23717, 5.28056, 5.32373, 5.33695" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "1.88674, 2.04233, 2.36534, 4.23444, 4.46459", \
            "1.88192, 2.03796, 2.36125, 4.23097, 4.46012", \
            "1.87239, 2.02989, 2.35579, 4.22706, 4.45172", \
            "1.85915, 2.01678, 2.34343, 4.22006, 4.44552", \
            "1.84716, 2.00267, 2.33333, 4.20879, 4.44314" \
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
            "20103, 22170.3, 24664.8, 27561.5, 30890.7", \
            "20042, 22115.6, 24604.9, 27504.6, 30829.7", \
            "20607, 22678.7, 25169.4, 28068.2, 31398.7", \
            "22321.7, 24393.8, 26894, 29799.8, 33136", \
            "23018.5, 25091.8, 27612.5, 30567.7, 33964.2" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "9375.3, 10028.6, 10915, 12316.5, 15971.3", \
            "9627.09, 10280.6, 11167.7, 12569.6, 16223.6", \
            "10623.8, 11277.7, 12164.7, 13567, 17222.7", \
            "14226.5, 14880.8, 15766.9, 17168.4, 20826.5", \
            "25159, 25809.6, 26694.4, 28095.3, 31757" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "9161.78, 10036.9, 11064.3, 12242.1, 13799", \
            "9157.77, 10036.3, 11062.6, 12243.8, 13797.9", \
            "9157.38, 10036.7, 11063.6, 12242.2, 13798.6", \
            "9190.02, 10069.3, 11094.3, 12273.1, 13820.2", \
            "9174.74, 10093.4, 11173, 12419.9, 14014.3" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "2942.81, 3460.32, 4520.72, 8965.14, 70398.9", \
            "2942.08, 3459.24, 4519.13, 8965.75, 70404.3", \
            "2943.52, 3462.31, 4522.05, 8969.43, 70414.8", \
            "2940.58, 3458.18, 4520.08, 8973.03, 70434.2", \
            "2922.57, 3438.11, 4501.33, 8973.02, 70492.4" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_template) {
          values ( \
            "6.33607, 6.3825, 6.43198, 6.47608, 6.49219", \
            "6.30852, 6.35656, 6.40707, 6.44915, 6.46663", \
            "6.28371, 6.33012, 6.38186, 6.42669, 6.44227", \
            "6.28146, 6.32426, 6.37722, 6.41873, 6.43845", \
            "6.32241, 6.37277, 6.42252, 6.47526, 6.49703" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "2.08095, 2.22678, 2.51979, 4.22752, 4.25573", \
            "2.07664, 2.22094, 2.51921, 4.2228, 4.25124", \
            "2.05697, 2.19953, 2.49489, 4.20246, 4.23094", \
            "2.03398, 2.18088, 2.47418, 4.17977, 4.20771", \
            "2.02022, 2.16679, 2.4644, 4.17093, 4.19676" \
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
