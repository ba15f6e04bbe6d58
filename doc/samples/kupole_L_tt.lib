/* written by kupole char --config signoff/ci.toml --driver INVx8_ASAP7_75t_R NAND2x1p5_ASAP7_75t_R (kupole/char/liberty.py) */
library (kupole_L_tt) {
  comment : "characterised by Kupole from the kit netlists in ngspice; header read from asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120.lib.gz";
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
  lu_table_template (delay_template_8x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
    index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  power_lut_template (power_template_8x8) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
    index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (XOR2xp5_ASAP7_75t_L) {
    area : 0.13122;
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
      value : 775.435;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 959.744;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 951.786;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 845.466;
      related_pg_pin : VDD;
    }
    cell_leakage_power : 883.108;
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.966972;
      rise_capacitance : 0.961754;
      fall_capacitance : 0.966972;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.851865;
      rise_capacitance : 0.851865;
      fall_capacitance : 0.851496;
    }
    pin (Y) {
      direction : output;
      function : "(A & !B) | (!A & B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      output_voltage : default_VDD_VSS_output;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise (delay_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.27318, 9.14581, 11.5138, 16.1541, 25.3135, 43.5301, 79.8891, 152.562", \
            "9.12514, 10.002, 12.3792, 17.0333, 26.2122, 44.4401, 80.8089, 153.488", \
            "10.6896, 11.6432, 14.0725, 18.7413, 27.9412, 46.1763, 82.5599, 155.245", \
            "12.986, 14.1019, 16.9848, 22.1793, 31.4957, 49.7547, 86.112, 158.783", \
            "16.7493, 18.0795, 21.4918, 27.5941, 38.3085, 57.1017, 93.4379, 165.985", \
            "22.8714, 24.5237, 28.7193, 36.0831, 48.7761, 70.5918, 108.411, 180.795", \
            "27.9617, 29.8714, 34.7212, 43.1331, 57.3962, 81.5147, 122.737, 195.874", \
            "32.4818, 34.6291, 40.0317, 49.361, 65.0037, 91.0898, 135.192, 211.012" \
          );
        }
        rise_transition (delay_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.0181, 13.8506, 18.9479, 29.14, 49.5323, 90.3497, 172.011, 335.333", \
            "12.355, 14.1512, 19.1213, 29.1543, 49.5323, 90.3484, 172.012, 335.334", \
            "13.6298, 15.3499, 20.1638, 29.9644, 49.9074, 90.3447, 172.02, 335.336", \
            "17.1584, 18.8774, 23.3186, 32.5783, 51.8201, 91.4235, 172.123, 335.337", \
            "23.4622, 25.3166, 30.2539, 39.5846, 57.6481, 95.7743, 174.651, 335.643", \
            "34.5419, 36.6462, 42.1946, 52.5586, 71.7686, 107.868, 183.324, 340.595", \
            "44.5248, 46.9031, 53.0046, 64.2253, 84.6418, 122.109, 195.103, 348.809", \
            "53.9639, 56.5714, 63.2056, 75.2132, 96.6958, 135.81, 208.501, 358.949" \
          );
        }
        cell_fall (delay_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.2283, 6.89642, 8.70911, 12.2464, 19.2273, 33.1028, 60.7943, 116.141", \
            "6.98949, 7.6505, 9.46087, 13.0141, 20.0019, 33.8826, 61.5776, 116.927", \
            "8.1515, 8.92217, 10.9217, 14.5559, 21.5503, 35.4348, 63.126, 118.473", \
            "9.766, 10.6921, 13.0489, 17.2392, 24.6979, 38.5944, 66.2703, 121.592", \
            "11.6911, 12.8797, 15.8647, 21.0136, 29.7519, 44.8859, 72.6446, 127.925", \
            "13.5715, 15.1195, 19.0139, 25.6862, 36.678, 54.6822, 85.2292, 140.776", \
            "14.3359, 16.1561, 20.7336, 28.5761, 41.4076, 62.0001, 95.6922, 153.66", \
            "14.5239, 16.5637, 21.7007, 30.5007, 44.902, 67.8178, 104.478, 165.911" \
          );
        }
        fall_transition (delay_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.9227, 10.2457, 13.9667, 21.5035, 36.6324, 66.9106, 127.477, 248.613", \
            "9.46838, 10.7471, 14.3605, 21.7247, 36.6359, 66.9134, 127.477, 248.615", \
            "11.0427, 12.2268, 15.6116, 22.6806, 37.2432, 67.0779, 127.483, 248.621", \
            "14.4469, 15.6842, 19.0731, 25.6548, 39.5114, 68.4242, 127.934, 248.631", \
            "20.9332, 22.2511, 25.7755, 32.6665, 46.0169, 73.3063, 130.943, 249.549", \
            "32.6677, 34.2475, 38.3154, 45.8541, 59.8411, 86.6604, 140.898, 255.706", \
            "43.2168, 45.0138, 49.8356, 58.1853, 73.0401, 100.736, 153.954, 265.162", \
            "53.0716, 55.2007, 60.5574, 69.7769, 85.6727, 114.276, 168.043, 276.233" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "~B";
        cell_rise (delay_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.1404, 15.0892, 17.6098, 22.4322, 31.7679, 50.1157, 86.5581, 159.282", \
            "15.3256, 16.2671, 18.7788, 23.5948, 32.9313, 51.2936, 87.7478, 160.479", \
            "17.5996, 18.5274, 21.0072, 25.7951, 35.1404, 53.5006, 89.9777, 162.723", \
            "20.9644, 21.8912, 24.3585, 29.1457, 38.4824, 56.9448, 93.4295, 166.193", \
            "25.5616, 26.4988, 28.9552, 33.6767, 42.9554, 61.4139, 97.9715, 170.808", \
            "31.7446, 32.7278, 35.2403, 39.9296, 49.1097, 67.4778, 104.146, 177.054", \
            "36.2959, 37.3269, 39.9237, 44.6407, 53.766, 72.0379, 108.601, 181.276", \
            "40.0316, 41.1025, 43.7882, 48.5705, 57.6574, 75.8637, 112.386, 185.365" \
          );
        }
        rise_transition (delay_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1579, 12.9123, 17.8401, 27.8635, 48.1374, 88.8878, 170.511, 333.801", \
            "11.1729, 12.9319, 17.8557, 27.8851, 48.1426, 88.8864, 170.511, 333.802", \
            "11.3036, 13.0429, 17.9472, 27.9414, 48.1929, 88.9045, 170.515, 333.801", \
            "11.8401, 13.5279, 18.3137, 28.1803, 48.3296, 88.9867, 170.516, 333.824", \
            "12.7104, 14.3381, 18.9726, 28.6274, 48.5604, 89.1242, 170.675, 333.844", \
            "14.2232, 15.7838, 20.2558, 29.6048, 49.1131, 89.3973, 170.818, 334.108", \
            "15.458, 16.9928, 21.332, 30.5001, 49.7705, 89.7126, 171.026, 334.135", \
            "16.5359, 18.0991, 22.3655, 31.3096, 50.3332, 90.1155, 171.119, 334.401" \
          );
        }
        cell_fall (delay_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.5597, 14.1439, 15.5933, 18.1109, 22.5884, 30.9772, 47.4045, 80.1303", \
            "14.4168, 14.9988, 16.4475, 18.9708, 23.4634, 31.8585, 48.2896, 81.0173", \
            "16.0616, 16.6427, 18.0954, 20.6314, 25.1385, 33.5588, 49.9974, 82.7235", \
            "18.4986, 19.1122, 20.6396, 23.2845, 27.9174, 36.3979, 52.8768, 85.6654", \
            "22.1454, 22.7942, 24.4032, 27.1605, 31.9144, 40.5359, 57.1514, 89.9872", \
            "27.5517, 28.2655, 30.0228, 32.9983, 38.0016, 46.8142, 63.4782, 96.4119", \
            "31.6133, 32.3779, 34.2648, 37.4355, 42.6955, 51.7676, 68.6072, 101.57", \
            "34.9106, 35.7223, 37.7131, 41.0594, 46.5598, 55.8984, 72.9954, 106.089" \
          );
        }
        fall_transition (delay_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.41298, 7.17977, 9.28609, 13.4126, 21.6218, 38.2382, 71.9447, 139.971", \
            "6.42213, 7.19406, 9.29127, 13.4269, 21.6457, 38.2549, 71.9499, 139.973", \
            "6.60733, 7.36064, 9.42263, 13.5074, 21.6943, 38.2846, 71.9579, 139.982", \
            "7.25456, 8.01751, 10.0892, 14.1255, 22.1748, 38.6054, 72.1405, 140.06", \
            "8.2519, 9.00425, 11.0374, 15.0004, 22.9589, 39.2847, 72.6109, 140.376", \
            "10.0064, 10.7623, 12.7765, 16.6626, 24.42, 40.37, 73.4582, 140.73", \
            "11.5351, 12.2923, 14.3293, 18.2431, 25.9014, 41.6348, 74.2762, 141.442", \
            "12.9175, 13.6994, 15.753, 19.6633, 27.3267, 42.9658, 75.4014, 142.077" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise (delay_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.69631, 8.63393, 11.1168, 15.8685, 25.116, 43.3889, 79.7841, 152.481", \
            "8.45437, 9.37272, 11.8593, 16.65, 25.9499, 44.2682, 80.6948, 153.411", \
            "9.84473, 10.8785, 13.4627, 18.2259, 27.5743, 45.9341, 82.4057, 155.149", \
            "11.7822, 12.9916, 16.0587, 21.4864, 30.9894, 49.3917, 85.878, 158.637", \
            "14.8738, 16.351, 20.0497, 26.4728, 37.5149, 56.5825, 93.0765, 165.75", \
            "19.5227, 21.4231, 26.1214, 34.073, 47.3445, 69.6562, 107.835, 180.414", \
            "23.0801, 25.3193, 30.8369, 40.0853, 55.2172, 80.0902, 121.876, 195.308", \
            "26.03, 28.5605, 34.7804, 45.1669, 61.9603, 89.0925, 133.986, 210.349" \
          );
        }
        rise_transition (delay_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.5433, 12.397, 17.506, 27.7015, 48.0846, 88.8812, 170.512, 333.801", \
            "10.8504, 12.6309, 17.5898, 27.6715, 48.0814, 88.8904, 170.515, 333.802", \
            "12.2726, 13.957, 18.7097, 28.4731, 48.3795, 88.9022, 170.522, 333.805", \
            "15.9677, 17.7289, 22.0509, 31.186, 50.3692, 89.8925, 170.608, 333.815", \
            "22.0655, 23.9384, 28.9283, 38.4227, 56.3102, 94.206, 173.115, 334.118", \
            "32.8706, 35.0333, 40.6818, 51.1609, 70.5733, 106.676, 181.937, 339.124", \
            "42.5578, 45.0387, 51.3369, 62.746, 83.3864, 121.104, 193.739, 347.31", \
            "51.6079, 54.2831, 61.2581, 73.5744, 95.2456, 134.68, 207.321, 357.373" \
          );
        }
        cell_fall (delay_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.33661, 7.01711, 8.85419, 12.4198, 19.4213, 33.3105, 61.0101, 116.362", \
            "7.47559, 8.14411, 9.97554, 13.5427, 20.5543, 34.4551, 62.1632, 117.519", \
            "9.41194, 10.2483, 12.3338, 15.8939, 22.8945, 36.787, 64.493, 119.849", \
            "11.8482, 12.9244, 15.6213, 20.2052, 27.6861, 41.5467, 69.2138, 124.541", \
            "14.9803, 16.3696, 19.8616, 25.8493, 35.6655, 51.2104, 78.835, 134.016", \
            "18.9287, 20.7382, 25.2689, 33.0449, 45.8885, 66.3847, 98.1857, 153.363", \
            "21.6106, 23.7323, 29.0281, 38.1229, 53.115, 77.1121, 114.53, 172.822", \
            "23.6746, 26.0393, 31.9776, 42.1426, 58.9034, 85.6847, 127.663, 192.06" \
          );
        }
        fall_transition (delay_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.81475, 10.155, 13.9254, 21.4875, 36.6334, 66.9115, 127.478, 248.614", \
            "9.65875, 10.8862, 14.3912, 21.6424, 36.6158, 66.9145, 127.481, 248.614", \
            "11.9412, 13.0568, 16.2778, 23.1092, 37.4043, 66.9623, 127.492, 248.618", \
            "16.1274, 17.5069, 21.0389, 27.3358, 40.699, 68.9374, 127.801, 248.636", \
            "22.8722, 24.5029, 28.6268, 36.1334, 49.4522, 75.9591, 132.054, 249.447", \
            "34.9335, 36.976, 41.9839, 50.8286, 66.374, 93.6407, 146.602, 258.418", \
            "45.8905, 48.2652, 54.0288, 64.0902, 81.1255, 110.957, 164.09, 271.866", \
            "56.2422, 58.9328, 65.4974, 76.5353, 94.9834, 126.78, 181.934, 287.797" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "~A";
        cell_rise (delay_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.5768, 15.4593, 17.8029, 22.3209, 31.2379, 49.165, 85.2842, 157.799", \
            "15.5777, 16.4509, 18.8023, 23.3595, 32.3415, 50.3162, 86.4529, 158.969", \
            "17.3049, 18.1884, 20.5674, 25.1968, 34.2971, 52.366, 88.5436, 161.07", \
            "20.0461, 20.9156, 23.2442, 27.8903, 37.1072, 55.3726, 91.6138, 164.149", \
            "23.8553, 24.7702, 27.1877, 31.8316, 40.9231, 59.0774, 95.594, 168.336", \
            "28.5577, 29.5316, 32.0347, 36.716, 45.8561, 64.0749, 100.162, 173.759", \
            "31.6621, 32.6904, 35.294, 40.0247, 49.1415, 67.3685, 103.702, 176.485", \
            "33.9439, 35.016, 37.7193, 42.5393, 51.6419, 69.8124, 106.222, 178.805" \
          );
        }
        rise_transition (delay_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.3861, 14.185, 19.1901, 29.2875, 49.5915, 90.3594, 172.012, 335.333", \
            "12.4521, 14.2294, 19.2379, 29.3073, 49.5998, 90.3619, 172.013, 335.333", \
            "12.7715, 14.5485, 19.4638, 29.4469, 49.65, 90.3788, 172.018, 335.338", \
            "12.5969, 14.362, 19.2537, 29.2475, 49.4782, 90.3075, 172.046, 335.343", \
            "13.0262, 14.6927, 19.3741, 28.9722, 49.2903, 89.9439, 171.74, 335.36", \
            "14.4149, 16.0286, 20.5715, 29.9874, 49.4771, 89.8046, 171.497, 334.968", \
            "15.6341, 17.2249, 21.6396, 30.8208, 50.1388, 90.0225, 171.485, 334.749", \
            "16.7115, 18.3379, 22.6857, 31.6841, 50.7357, 90.3431, 171.496, 334.635" \
          );
        }
        cell_fall (delay_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.0496, 13.6267, 15.0504, 17.5202, 21.9416, 30.2784, 46.6673, 79.3717", \
            "14.1196, 14.6912, 16.1125, 18.5915, 23.0275, 31.3704, 47.7597, 80.4635", \
            "16.4255, 16.9956, 18.4239, 20.9254, 25.3865, 33.7505, 50.1393, 82.8389", \
            "19.8639, 20.4645, 21.9651, 24.5823, 29.2084, 37.6428, 54.0852, 86.7995", \
            "24.8526, 25.4843, 27.0499, 29.7381, 34.4142, 42.985, 59.5998, 92.4097", \
            "32.1834, 32.8748, 34.5752, 37.4416, 42.28, 50.9235, 67.5104, 100.462", \
            "37.9947, 38.7362, 40.5571, 43.6035, 48.6437, 57.4473, 74.0928, 107.003", \
            "43.0024, 43.7855, 45.7099, 48.9213, 54.1698, 63.1549, 79.9481, 112.895" \
          );
        }
        fall_transition (delay_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.43839, 7.22741, 9.34807, 13.5119, 21.7233, 38.3138, 71.9845, 139.993", \
            "6.4682, 7.25068, 9.37814, 13.5267, 21.7447, 38.3175, 71.9879, 139.995", \
            "6.7416, 7.4951, 9.55622, 13.6307, 21.8038, 38.3702, 72.003, 139.997", \
            "7.41897, 8.16458, 10.2686, 14.3004, 22.336, 38.7675, 72.2482, 140.029", \
            "8.55452, 9.26356, 11.2034, 15.0707, 22.9699, 39.36, 72.6942, 140.472", \
            "10.4673, 11.1553, 13.034, 16.7395, 24.2956, 40.1354, 73.3526, 140.897", \
            "12.1172, 12.8332, 14.7051, 18.3364, 25.7064, 41.2124, 73.9295, 141.333", \
            "13.6319, 14.3336, 16.209, 19.8441, 27.0643, 42.4226, 74.8013, 141.608" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        when : "B";
        rise_power (power_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.511183, 0.512049, 0.513669, 0.515482, 0.517122, 0.518362, 0.519098, 0.519181", \
            "0.508593, 0.509409, 0.511245, 0.513569, 0.515743, 0.517472, 0.51855, 0.518836", \
            "0.50994, 0.51023, 0.511134, 0.512798, 0.515145, 0.516942, 0.518207, 0.518649", \
            "0.527598, 0.526465, 0.524323, 0.522169, 0.520807, 0.520696, 0.520231, 0.519693", \
            "0.5897, 0.585788, 0.577203, 0.565862, 0.553352, 0.542226, 0.534344, 0.528116", \
            "0.742374, 0.735511, 0.718885, 0.693294, 0.659789, 0.622815, 0.589104, 0.56369", \
            "0.903601, 0.895203, 0.874307, 0.840052, 0.79078, 0.730643, 0.669231, 0.61702", \
            "1.06779, 1.05834, 1.03449, 0.994365, 0.933301, 0.853689, 0.765911, 0.685294" \
          );
        }
        fall_power (power_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.117217, -0.116649, -0.115669, -0.114767, -0.114183, -0.113955, -0.114, -0.114224", \
            "-0.120875, -0.12029, -0.119131, -0.117872, -0.116882, -0.116301, -0.116112, -0.1162", \
            "-0.119161, -0.119119, -0.11886, -0.118323, -0.117705, -0.11731, -0.117244, -0.117394", \
            "-0.101201, -0.10265, -0.105477, -0.108568, -0.111313, -0.11342, -0.115211, -0.116666", \
            "-0.042513, -0.0467074, -0.0558801, -0.0678899, -0.0808683, -0.0925558, -0.101714, -0.108483", \
            "0.103435, 0.0957582, 0.0776135, 0.0506114, 0.0163494, -0.0196259, -0.0513678, -0.0758743", \
            "0.260646, 0.25095, 0.227279, 0.189862, 0.138206, 0.0781656, 0.0204112, -0.0272958", \
            "0.422151, 0.41105, 0.383485, 0.338443, 0.272942, 0.191415, 0.107153, 0.0337796" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        when : "!B";
        rise_power (power_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.186022, 0.188773, 0.19508, 0.203274, 0.211068, 0.216549, 0.219517, 0.220491", \
            "0.181326, 0.183726, 0.189381, 0.19715, 0.205213, 0.211329, 0.214848, 0.216153", \
            "0.18131, 0.183016, 0.187389, 0.194266, 0.202752, 0.209993, 0.214428, 0.216409", \
            "0.198371, 0.199232, 0.20186, 0.206864, 0.21439, 0.222911, 0.22863, 0.231664", \
            "0.254146, 0.254079, 0.25454, 0.256832, 0.261877, 0.269572, 0.277985, 0.282827", \
            "0.396321, 0.393824, 0.388075, 0.384889, 0.386013, 0.390576, 0.398532, 0.405324", \
            "0.545485, 0.542828, 0.536968, 0.528153, 0.522927, 0.524433, 0.529898, 0.535997", \
            "0.693073, 0.690562, 0.685541, 0.677353, 0.665179, 0.663859, 0.667015, 0.673087" \
          );
        }
        fall_power (power_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.654911, 0.657133, 0.661673, 0.666239, 0.668967, 0.670153, 0.670546, 0.670643", \
            "0.648182, 0.650227, 0.654665, 0.659549, 0.663225, 0.665038, 0.665787, 0.666074", \
            "0.645608, 0.647297, 0.651451, 0.656801, 0.66151, 0.664928, 0.666579, 0.6671", \
            "0.660166, 0.661086, 0.664125, 0.66909, 0.674389, 0.678476, 0.6814, 0.683387", \
            "0.713508, 0.713333, 0.714523, 0.718136, 0.723024, 0.72771, 0.731178, 0.734035", \
            "0.810473, 0.808953, 0.808653, 0.817403, 0.848047, 0.853781, 0.857683, 0.860878", \
            "0.939527, 0.936266, 0.931963, 0.933926, 0.951971, 0.989574, 0.993217, 0.996512", \
            "1.07608, 1.07159, 1.06457, 1.06292, 1.07589, 1.10777, 1.13228, 1.13526" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "A";
        rise_power (power_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.389819, 0.392912, 0.398706, 0.404585, 0.409154, 0.411961, 0.413254, 0.413301", \
            "0.383002, 0.385535, 0.391168, 0.398228, 0.40471, 0.409344, 0.411904, 0.412696", \
            "0.382378, 0.383536, 0.38679, 0.39236, 0.399506, 0.405614, 0.409699, 0.411561", \
            "0.399672, 0.398747, 0.397445, 0.397419, 0.399934, 0.404618, 0.408478, 0.410704", \
            "0.458863, 0.455029, 0.446854, 0.436672, 0.426838, 0.420184, 0.417504, 0.41564", \
            "0.601152, 0.59434, 0.578291, 0.554398, 0.523988, 0.491996, 0.464667, 0.445492", \
            "0.750702, 0.742288, 0.721849, 0.689555, 0.644466, 0.590785, 0.53753, 0.493645", \
            "0.902876, 0.893338, 0.869814, 0.831525, 0.775418, 0.703796, 0.626381, 0.556305" \
          );
        }
        fall_power (power_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0577391, -0.0562921, -0.0537013, -0.0511398, -0.0491393, -0.0478396, -0.0470879, -0.0466755", \
            "-0.0604171, -0.0592055, -0.0566109, -0.0535167, -0.0507594, -0.0487878, -0.0475726, -0.0468869", \
            "-0.0564302, -0.0562469, -0.0553841, -0.0535907, -0.0512291, -0.0491643, -0.0477863, -0.046951", \
            "-0.0354983, -0.0372244, -0.0404153, -0.0433793, -0.0451415, -0.0456556, -0.0457285, -0.0458365", \
            "0.0234268, 0.0190166, 0.00934986, -0.00314422, -0.0160397, -0.0266552, -0.033982, -0.0387782", \
            "0.161416, 0.153924, 0.136118, 0.109429, 0.0756918, 0.0409375, 0.0113192, -0.0102997", \
            "0.308089, 0.298757, 0.275914, 0.239626, 0.189374, 0.131537, 0.0768186, 0.0328833", \
            "0.458309, 0.447672, 0.421227, 0.377878, 0.314617, 0.236229, 0.156299, 0.0878307" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "!A";
        rise_power (power_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.246301, 0.24708, 0.247199, 0.243534, 0.23487, 0.224104, 0.214967, 0.20856", \
            "0.232182, 0.232647, 0.232917, 0.231116, 0.225338, 0.216696, 0.20833, 0.202013", \
            "0.214329, 0.215015, 0.216545, 0.218028, 0.217661, 0.213051, 0.20667, 0.200819", \
            "0.217327, 0.217901, 0.219514, 0.222147, 0.224812, 0.226095, 0.222108, 0.216774", \
            "0.260258, 0.260499, 0.262212, 0.264157, 0.2674, 0.270763, 0.272762, 0.270424", \
            "0.395693, 0.393164, 0.386605, 0.37963, 0.381922, 0.385264, 0.388025, 0.394942", \
            "0.534623, 0.532574, 0.527387, 0.517562, 0.508273, 0.510842, 0.513697, 0.519562", \
            "0.669457, 0.668096, 0.665515, 0.65872, 0.643886, 0.641134, 0.643384, 0.64797" \
          );
        }
        fall_power (power_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.612665, 0.613921, 0.615424, 0.614641, 0.610901, 0.606405, 0.60286, 0.600604", \
            "0.605594, 0.606569, 0.608099, 0.608152, 0.60572, 0.601979, 0.598696, 0.596516", \
            "0.605082, 0.605722, 0.607369, 0.608848, 0.608419, 0.606396, 0.603915, 0.601733", \
            "0.624911, 0.624945, 0.625991, 0.628094, 0.629451, 0.628777, 0.627425, 0.625843", \
            "0.678672, 0.678235, 0.67918, 0.681892, 0.68395, 0.684794, 0.683866, 0.683312", \
            "0.773036, 0.770575, 0.768612, 0.776172, 0.804943, 0.808354, 0.808431, 0.807377", \
            "0.901088, 0.896724, 0.89016, 0.888596, 0.903046, 0.937719, 0.938227, 0.937361", \
            "1.02835, 1.02412, 1.01883, 1.0172, 1.02188, 1.04984, 1.07045, 1.0696" \
          );
        }
      }
    }
  }
}
