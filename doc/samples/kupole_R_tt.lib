/* written by kupole char --config signoff/ci.toml (kupole/char/liberty.py) */
library (kupole_R_tt) {
  comment : "characterised by Kupole from the kit netlists in ngspice; header read from asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz";
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.7;
    vimin : 0;
    vimax : 0.7;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.7;
    vomin : 0;
    vomax : 0.7;
  }
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
  }
  power_lut_template (power_template_9x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  power_lut_template (power_template_9x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
  }
  cell (INVx8_ASAP7_75t_R) {
    area : 0.1458;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!A";
      value : 283.944;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 301.134;
      related_pg_pin : VDD;
    }
    cell_leakage_power : 292.539;
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 4.53881;
      rise_capacitance : 4.5388;
      fall_capacitance : 4.53881;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      output_voltage : default_VDD_VSS_output;
      max_capacitance : 368.64;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "3.55689, 5.19808, 6.70922, 9.79883, 15.8241, 27.799, 51.8438, 99.8151, 195.77", \
            "4.6588, 6.71544, 8.2206, 11.3267, 17.4062, 29.3923, 53.3889, 101.405, 197.408", \
            "6.08578, 9.06777, 11.1289, 14.4574, 20.5594, 32.615, 56.5536, 104.643, 200.615", \
            "7.9605, 12.2926, 15.2893, 20.0338, 26.9076, 39.0217, 63.0396, 110.972, 207.054", \
            "10.432, 16.5934, 20.9648, 27.9147, 37.7849, 51.7787, 75.933, 123.881, 219.879", \
            "12.2465, 19.7142, 25.1119, 33.7834, 46.1324, 63.4004, 88.7423, 136.855, 232.773", \
            "13.7402, 22.2711, 28.4933, 38.5902, 53.0781, 73.2527, 101.515, 149.738, 245.64", \
            "16.1878, 26.4229, 33.9739, 46.3896, 64.4409, 89.7001, 124.608, 175.447, 271.553", \
            "18.1907, 29.8346, 38.4685, 52.74, 73.7362, 103.345, 144.173, 200.986, 297.349" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "2.61938, 5.48194, 8.63245, 15.4347, 29.1072, 56.4967, 111.258, 220.759, 439.686", \
            "3.93627, 6.30587, 9.14714, 15.6339, 29.1104, 56.4874, 111.206, 220.741, 439.756", \
            "5.82203, 8.78687, 11.1826, 17.0619, 29.815, 56.5334, 111.257, 220.679, 439.734", \
            "8.52198, 12.8761, 16.0341, 21.4064, 32.9627, 58.2493, 111.534, 220.688, 439.744", \
            "12.6117, 18.9251, 23.358, 30.632, 41.8671, 64.8657, 115.163, 221.347, 439.727", \
            "15.9718, 23.7634, 29.2814, 38.1649, 51.3776, 73.3509, 121.265, 224.239, 439.633", \
            "18.9184, 27.9029, 34.3706, 44.7237, 59.8207, 82.7151, 128.618, 228.949, 440.967", \
            "24.3136, 35.2947, 43.179, 55.9859, 74.5069, 101.523, 145.718, 241.345, 447.315", \
            "29.1111, 41.743, 50.8373, 65.7814, 87.3564, 118.178, 164.411, 256.187, 456.559" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "3.33524, 4.76036, 6.02696, 8.60913, 13.6462, 23.612, 43.5471, 83.6796, 163.842", \
            "4.2618, 6.1899, 7.50818, 10.1154, 15.1921, 25.2055, 45.1241, 84.9244, 165.186", \
            "5.51458, 8.23968, 10.1339, 13.1725, 18.2891, 28.3635, 48.3542, 88.1082, 167.962", \
            "7.17017, 11.0729, 13.8015, 18.1452, 24.4451, 34.6327, 54.6977, 94.6366, 173.947", \
            "9.28364, 14.8495, 18.7897, 25.0884, 34.1102, 46.9402, 67.312, 107.349, 187.192", \
            "10.7476, 17.5658, 22.4319, 30.2506, 41.4713, 57.2838, 79.861, 120.053, 200.015", \
            "11.8845, 19.7393, 25.3824, 34.4777, 47.5813, 66.0108, 91.9201, 132.643, 212.701", \
            "13.6047, 23.1745, 30.0872, 41.3129, 57.581, 80.5091, 112.466, 157.793, 238.114", \
            "14.8841, 25.8588, 33.8234, 46.8117, 65.7421, 92.5464, 129.789, 181.878, 263.341" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "2.13482, 4.36292, 6.82721, 12.2142, 23.0688, 44.8022, 88.3007, 175.164, 349.016", \
            "3.30069, 5.20856, 7.41466, 12.4813, 23.0966, 44.8187, 88.2684, 175.243, 349.11", \
            "4.75368, 7.44004, 9.43996, 13.9994, 23.9664, 44.9394, 88.265, 175.26, 348.956", \
            "7.22693, 10.7905, 13.4946, 18.2685, 27.2943, 46.9823, 88.7717, 175.143, 349.215", \
            "11.2332, 16.2434, 19.8369, 26.0162, 35.8728, 53.8982, 93.0577, 176.46, 349.04", \
            "14.5968, 20.7732, 25.2259, 32.5656, 43.9306, 62.3169, 99.6089, 180.125, 349.46", \
            "17.6595, 24.8627, 29.994, 38.356, 51.0986, 71.0899, 107.273, 185.257, 351.612", \
            "23.1974, 32.193, 38.5313, 48.6628, 63.8634, 86.9021, 123.995, 198.542, 359.273", \
            "28.2141, 38.6742, 46.0702, 57.8596, 75.2916, 101.228, 141.45, 213.839, 369.551" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "1.35822, 1.45242, 1.50233, 1.55151, 1.58475, 1.60502, 1.61022, 1.60948, 1.60103", \
            "1.34365, 1.40062, 1.44437, 1.50129, 1.55111, 1.58396, 1.6019, 1.6069, 1.60112", \
            "1.36114, 1.37979, 1.40377, 1.44852, 1.50401, 1.55223, 1.58308, 1.59828, 1.59699", \
            "1.43054, 1.41345, 1.41324, 1.42728, 1.46296, 1.51175, 1.55564, 1.58455, 1.59025", \
            "1.59815, 1.5442, 1.51726, 1.49044, 1.47954, 1.49495, 1.52947, 1.56318, 1.58272", \
            "1.77693, 1.69963, 1.65505, 1.59982, 1.55105, 1.52674, 1.5333, 1.55774, 1.57835", \
            "1.96029, 1.86536, 1.80707, 1.72916, 1.64862, 1.58671, 1.56048, 1.56525, 1.57872", \
            "2.33396, 2.21238, 2.13272, 2.01876, 1.88587, 1.75628, 1.66017, 1.612, 1.59731", \
            "2.71285, 2.57089, 2.47448, 2.33166, 2.15559, 1.96692, 1.80243, 1.69123, 1.63705" \
          );
        }
        fall_power (power_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "-0.543513, -0.439042, -0.390729, -0.34652, -0.317353, -0.302673, -0.288309, -0.275725, -0.273879", \
            "-0.570696, -0.497553, -0.448469, -0.391635, -0.346198, -0.315938, -0.3012, -0.292528, -0.286347", \
            "-0.564777, -0.532915, -0.499439, -0.445938, -0.389067, -0.344119, -0.314031, -0.301565, -0.298011", \
            "-0.506355, -0.516384, -0.508535, -0.481369, -0.433952, -0.381371, -0.339222, -0.310454, -0.303344", \
            "-0.351056, -0.406014, -0.428789, -0.444512, -0.438107, -0.406468, -0.364742, -0.32921, -0.305926", \
            "-0.18039, -0.26457, -0.308843, -0.356554, -0.388165, -0.390265, -0.366282, -0.335179, -0.310692", \
            "-0.0031202, -0.109777, -0.171328, -0.245855, -0.31107, -0.347968, -0.349772, -0.331454, -0.310233", \
            "0.361671, 0.22059, 0.131532, 0.0123005, -0.111732, -0.215267, -0.276979, -0.29738, -0.29525", \
            "0.73413, 0.566503, 0.455619, 0.299347, 0.12383, -0.0414879, -0.16597, -0.235808, -0.263802" \
          );
        }
      }
    }
  }
  cell (NAND2x1p5_ASAP7_75t_R) {
    area : 0.11664;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!A & !B";
      value : 64.6196;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 100.908;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 103.455;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 125.738;
      related_pg_pin : VDD;
    }
    cell_leakage_power : 98.6802;
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 1.46882;
      rise_capacitance : 1.46882;
      fall_capacitance : 1.4181;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 1.50485;
      rise_capacitance : 1.50481;
      fall_capacitance : 1.50485;
    }
    pin (Y) {
      direction : output;
      function : "!A | !B";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      output_voltage : default_VDD_VSS_output;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.26445, 8.234, 10.1096, 13.7477, 20.8807, 34.9303, 63.0441", \
            "8.73075, 9.70145, 11.5887, 15.2544, 22.424, 36.5536, 64.672", \
            "11.7837, 12.8208, 14.699, 18.366, 25.5607, 39.7482, 67.936", \
            "16.4034, 17.883, 20.4592, 24.7116, 31.936, 46.1638, 74.4006", \
            "22.965, 25.0912, 28.8017, 34.8808, 44.3218, 59.0528, 87.3372", \
            "27.9865, 30.5978, 35.1851, 42.7403, 54.4338, 71.8259, 100.302", \
            "32.2309, 35.2417, 40.5507, 49.3469, 62.9945, 83.1992, 113.262", \
            "39.4635, 43.1078, 49.5805, 60.3887, 77.333, 102.44, 138.557", \
            "45.7282, 49.8764, 57.2804, 69.7136, 89.3776, 118.691, 160.725" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.87484, 9.80365, 13.6669, 21.4187, 36.9582, 68.0554, 130.211", \
            "8.20957, 10.0301, 13.7582, 21.4289, 36.9582, 68.0512, 130.22", \
            "10.0279, 11.6708, 15.072, 22.2416, 37.1914, 68.0565, 130.208", \
            "14.5115, 16.2853, 19.2946, 25.7273, 39.5662, 68.9527, 130.212", \
            "21.2187, 23.6788, 27.921, 34.9201, 47.377, 74.4591, 132.677", \
            "26.5256, 29.5835, 34.8026, 43.3117, 56.6093, 82.1397, 137.834", \
            "31.07, 34.6565, 40.7405, 50.5818, 65.7752, 90.8302, 144.426", \
            "38.842, 43.2536, 50.8427, 63.0099, 81.572, 109.498, 160.152", \
            "45.5506, 50.6659, 59.4608, 73.6458, 95.2566, 127.238, 177.799" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.96391, 6.75692, 8.29775, 11.313, 17.2783, 29.1543, 52.872", \
            "7.19236, 7.99569, 9.55089, 12.5911, 18.5856, 30.4934, 54.2624", \
            "8.96421, 9.93574, 11.7158, 14.8626, 20.884, 32.8164, 56.5939", \
            "11.4724, 12.7264, 14.9331, 18.7291, 25.3048, 37.2896, 61.0988", \
            "14.5028, 16.3404, 19.4635, 24.5212, 32.6122, 46.0277, 70.0441", \
            "16.2142, 18.5737, 22.5379, 28.8262, 38.4846, 53.6342, 78.9567", \
            "17.2406, 20.0642, 24.7829, 32.2045, 43.3851, 60.3004, 87.4761", \
            "18.1969, 21.8206, 27.8447, 37.2484, 51.2229, 71.6165, 102.538", \
            "18.4396, 22.7068, 29.81, 40.904, 57.335, 80.9992, 115.676" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.22643, 6.76883, 9.86985, 16.0925, 28.5533, 53.4818, 103.338", \
            "5.48157, 6.9637, 9.98741, 16.1133, 28.5548, 53.4827, 103.342", \
            "6.6804, 7.9875, 10.8387, 16.7713, 28.8956, 53.5043, 103.334", \
            "8.79571, 10.4041, 13.4687, 19.0568, 30.5818, 54.5286, 103.57", \
            "12.9433, 14.8701, 18.3585, 24.6561, 36.0958, 58.5379, 105.922", \
            "16.97, 19.1528, 23.1143, 29.9695, 42.0275, 64.1204, 109.825", \
            "20.9289, 23.3634, 27.6613, 35.0599, 47.7607, 70.4722, 114.746", \
            "28.7457, 31.5546, 36.4408, 44.751, 58.7063, 82.6788, 126.438", \
            "36.4185, 39.4071, 44.881, 53.9776, 69.0264, 94.3882, 139.352" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.74064, 6.77066, 8.73098, 12.449, 19.6243, 33.6932, 61.741", \
            "7.20592, 8.19364, 10.1291, 13.8728, 21.1128, 35.3008, 63.3492", \
            "9.78391, 11.0775, 13.1822, 16.8853, 24.1512, 38.4103, 66.5763", \
            "13.3378, 15.1904, 18.242, 22.9951, 30.4138, 44.7023, 72.9707", \
            "18.3035, 20.9709, 25.3936, 32.2499, 42.3954, 57.4756, 85.8004", \
            "22.1034, 25.3753, 30.8314, 39.3586, 51.9622, 70.0697, 98.6853", \
            "25.3441, 29.0977, 35.3944, 45.3166, 60.0429, 81.1138, 111.6", \
            "30.9015, 35.4225, 43.0715, 55.2534, 73.5387, 99.766, 136.678", \
            "35.7258, 40.8761, 49.6163, 63.6161, 84.8431, 115.494, 158.499" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.75693, 7.67682, 11.5215, 19.2191, 34.6237, 65.4369, 127.082", \
            "6.31277, 8.02839, 11.632, 19.2199, 34.6223, 65.4399, 127.088", \
            "8.63096, 10.0504, 13.2134, 20.1163, 34.8385, 65.4413, 127.07", \
            "12.9657, 14.8711, 17.9139, 23.9129, 37.341, 66.3382, 127.078", \
            "18.9734, 21.7241, 26.2857, 33.508, 45.508, 71.9919, 129.545", \
            "23.7558, 27.1737, 32.8178, 41.6384, 55.0697, 79.8579, 134.735", \
            "27.8738, 31.8185, 38.4316, 48.6909, 64.1651, 88.7668, 141.393", \
            "35.024, 39.9017, 48.0183, 60.7596, 79.778, 107.79, 157.423", \
            "41.3537, 46.9567, 56.3213, 71.136, 93.2072, 125.428, 175.264" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.17322, 6.00638, 7.59867, 10.6601, 16.6581, 28.5554, 52.2736", \
            "6.50826, 7.33709, 8.93694, 12.0284, 18.0647, 29.9953, 53.752", \
            "8.35608, 9.58875, 11.6356, 14.8514, 20.9167, 32.8847, 56.6784", \
            "10.7628, 12.506, 15.3933, 19.908, 26.7041, 38.7024, 62.5303", \
            "13.7212, 16.1891, 20.3, 26.737, 36.3505, 50.408, 74.2755", \
            "15.6453, 18.6584, 23.6917, 31.618, 43.4745, 60.6652, 86.0604", \
            "17.0454, 20.5082, 26.3168, 35.4772, 49.2367, 69.1628, 97.7649", \
            "18.9466, 23.1535, 30.2275, 41.4499, 58.3725, 82.971, 118.002", \
            "20.138, 24.9528, 33.0774, 45.9981, 65.5698, 94.1165, 134.748" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.20987, 6.75668, 9.86855, 16.0953, 28.5535, 53.4796, 103.341", \
            "5.96666, 7.31861, 10.1711, 16.1472, 28.5522, 53.4807, 103.336", \
            "8.48862, 9.50753, 11.986, 17.4372, 29.1027, 53.4807, 103.336", \
            "11.447, 13.2658, 16.5298, 21.5363, 32.1517, 55.1082, 103.511", \
            "16.6295, 18.9419, 22.9685, 29.7028, 40.6747, 61.7151, 107.186", \
            "21.1156, 23.9189, 28.6238, 36.3801, 49.0427, 70.063, 113.399", \
            "25.1915, 28.3806, 33.7334, 42.4162, 56.3381, 78.9042, 120.912", \
            "32.5116, 36.3517, 42.9232, 53.263, 69.451, 95.1652, 137.758", \
            "39.1191, 43.6606, 51.1388, 62.9356, 81.2896, 109.66, 155.266" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.79149, 0.796743, 0.804013, 0.813384, 0.823016, 0.82991, 0.836989", \
            "0.771932, 0.777419, 0.786209, 0.798834, 0.812559, 0.824589, 0.833901", \
            "0.759149, 0.762776, 0.769767, 0.782357, 0.798814, 0.815055, 0.827773", \
            "0.761525, 0.762262, 0.764716, 0.772163, 0.7858, 0.80298, 0.819452", \
            "0.790449, 0.788009, 0.78476, 0.783195, 0.786918, 0.796851, 0.81169", \
            "0.82844, 0.823968, 0.817038, 0.808675, 0.803598, 0.804195, 0.812379", \
            "0.870059, 0.864057, 0.854321, 0.840733, 0.827707, 0.819375, 0.819173", \
            "0.958731, 0.950435, 0.936417, 0.915083, 0.888235, 0.86341, 0.845084", \
            "1.0516, 1.04151, 1.02403, 0.996601, 0.958849, 0.918745, 0.883253" \
          );
        }
        fall_power (power_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0823111, -0.0768404, -0.0706897, -0.0650497, -0.0610498, -0.0585133, -0.0570606", \
            "-0.0944688, -0.088551, -0.080667, -0.0725044, -0.0657551, -0.0612888, -0.0585835", \
            "-0.104938, -0.100172, -0.0926834, -0.0830123, -0.0735107, -0.0660975, -0.0613926", \
            "-0.109879, -0.107112, -0.102114, -0.0940602, -0.0836309, -0.0735456, -0.0660297", \
            "-0.102839, -0.102429, -0.10098, -0.0974339, -0.0906353, -0.0811648, -0.0718726", \
            "-0.085596, -0.0871534, -0.088751, -0.0893097, -0.08721, -0.08145, -0.0735723", \
            "-0.0616775, -0.0652059, -0.0698575, -0.0745583, -0.0774175, -0.0764387, -0.071771", \
            "0.000358709, -0.00720392, -0.0181755, -0.0316561, -0.045057, -0.0551339, -0.0597451", \
            "0.0754986, 0.063952, 0.0465934, 0.0240045, -0.000705317, -0.0229568, -0.0389048" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.569314, 0.586194, 0.608753, 0.631611, 0.648979, 0.660855, 0.667327", \
            "0.547143, 0.559873, 0.580449, 0.60688, 0.631928, 0.649893, 0.66173", \
            "0.535961, 0.542684, 0.555898, 0.57816, 0.606468, 0.632304, 0.650768", \
            "0.541922, 0.543292, 0.547635, 0.55871, 0.579961, 0.607891, 0.633508", \
            "0.574583, 0.571449, 0.567805, 0.565984, 0.570931, 0.587457, 0.612479", \
            "0.614297, 0.60858, 0.600386, 0.590971, 0.584474, 0.587734, 0.604323", \
            "0.656771, 0.64913, 0.637583, 0.622542, 0.607374, 0.599044, 0.604632", \
            "0.745814, 0.735236, 0.718574, 0.695091, 0.666574, 0.639302, 0.623452", \
            "0.837858, 0.824999, 0.804328, 0.774236, 0.735288, 0.692612, 0.657198" \
          );
        }
        fall_power (power_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.10554, -0.0949841, -0.0828077, -0.0720298, -0.0644399, -0.0597917, -0.0572323", \
            "-0.123442, -0.113525, -0.0997339, -0.0848941, -0.0727146, -0.0646168, -0.05982", \
            "-0.13489, -0.128347, -0.117107, -0.101504, -0.085333, -0.0726494, -0.064468", \
            "-0.13228, -0.130334, -0.125344, -0.11512, -0.0998899, -0.0840238, -0.0717585", \
            "-0.105078, -0.108109, -0.110999, -0.111257, -0.105612, -0.0937404, -0.0802491", \
            "-0.0692783, -0.0756452, -0.0839469, -0.0920497, -0.0959679, -0.0922233, -0.0824698", \
            "-0.0298045, -0.0388099, -0.051517, -0.0661011, -0.0785022, -0.0835387, -0.079883", \
            "0.0547772, 0.0416422, 0.0218888, -0.00360043, -0.0306635, -0.0526864, -0.0640102", \
            "0.143512, 0.127144, 0.101733, 0.0671544, 0.0272653, -0.010452, -0.0377763" \
          );
        }
      }
    }
  }
}
