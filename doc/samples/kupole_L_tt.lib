/* written by kupole char --config signoff/ci.toml --step-check (kupole/char/liberty.py) */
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
  lu_table_template (delay_template_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  power_lut_template (power_template_8x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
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
      capacitance : 0.967324;
      rise_capacitance : 0.962397;
      fall_capacitance : 0.967324;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.851852;
      rise_capacitance : 0.851852;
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
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.14616, 11.5138, 16.1541, 25.3135, 43.5301, 79.8891, 152.562", \
            "10.0021, 12.3793, 17.0333, 26.2122, 44.4401, 80.8089, 153.488", \
            "11.643, 14.0724, 18.7413, 27.9412, 46.1763, 82.5599, 155.245", \
            "14.1021, 16.9845, 22.1799, 31.496, 49.755, 86.112, 158.783", \
            "18.0783, 21.4922, 27.5947, 38.3094, 57.1018, 93.4376, 165.985", \
            "24.5213, 28.715, 36.08, 48.7769, 70.5884, 108.41, 180.795", \
            "29.8709, 34.7226, 43.1348, 57.3913, 81.5157, 122.738, 195.874", \
            "34.6168, 40.037, 49.3647, 64.9939, 91.0912, 135.193, 211.012" \
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8506, 18.9479, 29.14, 49.5323, 90.3497, 172.011, 335.333", \
            "14.1506, 19.1218, 29.1543, 49.5323, 90.3484, 172.012, 335.334", \
            "15.3501, 20.1618, 29.9631, 49.9074, 90.3447, 172.02, 335.336", \
            "18.876, 23.3126, 32.5781, 51.8171, 91.4262, 172.123, 335.337", \
            "25.3112, 30.2377, 39.5824, 57.6656, 95.7763, 174.651, 335.643", \
            "36.6377, 42.2231, 52.5542, 71.7137, 107.848, 183.302, 340.595", \
            "46.9004, 53.0282, 64.1894, 84.6921, 122.167, 195.14, 348.809", \
            "56.5257, 63.175, 75.2176, 96.7186, 135.891, 208.466, 358.949" \
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.89632, 8.70911, 12.2464, 19.2273, 33.1028, 60.7943, 116.141", \
            "7.65056, 9.46074, 13.0141, 20.0019, 33.8826, 61.5776, 116.927", \
            "8.92219, 10.9216, 14.5559, 21.5504, 35.4348, 63.126, 118.473", \
            "10.692, 13.0488, 17.2394, 24.6978, 38.5944, 66.2703, 121.592", \
            "12.8797, 15.867, 21.0145, 29.7524, 44.8862, 72.6448, 127.925", \
            "15.123, 19.0187, 25.6873, 36.6814, 54.6827, 85.2279, 140.776", \
            "16.1526, 20.7358, 28.5628, 41.4024, 62.0033, 95.6933, 153.66", \
            "16.57, 21.7028, 30.5087, 44.905, 67.8151, 104.475, 165.911" \
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2462, 13.9667, 21.5035, 36.6324, 66.9106, 127.477, 248.613", \
            "10.7483, 14.3598, 21.724, 36.6359, 66.9134, 127.477, 248.615", \
            "12.2269, 15.6118, 22.6803, 37.2433, 67.0779, 127.483, 248.621", \
            "15.6886, 19.0627, 25.6573, 39.5129, 68.4213, 127.934, 248.631", \
            "22.2538, 25.8138, 32.6702, 46.0176, 73.3009, 130.943, 249.549", \
            "34.2473, 38.3334, 45.8749, 59.8766, 86.6784, 140.916, 255.706", \
            "45.0556, 49.847, 58.1981, 73.1031, 100.748, 153.945, 265.162", \
            "55.1327, 60.5737, 69.7768, 85.6379, 114.172, 168.018, 276.233" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "~B";
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.0892, 17.6098, 22.4322, 31.7679, 50.1157, 86.5581, 159.282", \
            "16.2661, 18.7792, 23.5948, 32.9313, 51.2936, 87.7478, 160.479", \
            "18.527, 21.0062, 25.7938, 35.1406, 53.5006, 89.9777, 162.723", \
            "21.8899, 24.3559, 29.1456, 38.4769, 56.9438, 93.4295, 166.193", \
            "26.4984, 28.9571, 33.6764, 42.9603, 61.4148, 97.9725, 170.808", \
            "32.7283, 35.237, 39.9272, 49.119, 67.4793, 104.143, 177.054", \
            "37.3273, 39.9226, 44.6407, 53.7574, 72.0322, 108.598, 181.276", \
            "41.1024, 43.7885, 48.5652, 57.6564, 75.8571, 112.384, 185.365" \
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.9123, 17.8401, 27.8635, 48.1374, 88.8878, 170.511, 333.801", \
            "12.9328, 17.8509, 27.8851, 48.1426, 88.8864, 170.511, 333.802", \
            "13.0438, 17.9509, 27.9428, 48.1941, 88.9045, 170.515, 333.801", \
            "13.5376, 18.3267, 28.1845, 48.334, 88.9889, 170.516, 333.824", \
            "14.3441, 18.9668, 28.6453, 48.551, 89.1246, 170.672, 333.844", \
            "15.7956, 20.2607, 29.6152, 49.1406, 89.4037, 170.818, 334.108", \
            "16.9832, 21.3431, 30.4989, 49.7803, 89.7108, 171.03, 334.135", \
            "18.08, 22.3736, 31.282, 50.2581, 90.0713, 171.121, 334.401" \
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.1439, 15.5933, 18.1109, 22.5884, 30.9772, 47.4045, 80.1303", \
            "14.9988, 16.4475, 18.9708, 23.4634, 31.8585, 48.2896, 81.0173", \
            "16.6427, 18.0954, 20.6314, 25.1386, 33.5588, 49.9974, 82.7235", \
            "19.1119, 20.6395, 23.2846, 27.9173, 36.3979, 52.8768, 85.6654", \
            "22.7947, 24.4036, 27.1605, 31.9147, 40.5364, 57.1514, 89.9872", \
            "28.2639, 30.0228, 32.9982, 38.0011, 46.8136, 63.4783, 96.4119", \
            "32.3793, 34.2632, 37.4356, 42.6962, 51.768, 68.6068, 101.57", \
            "35.7226, 37.7145, 41.0612, 46.5608, 55.9006, 72.9964, 106.089" \
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.18065, 9.28557, 13.4126, 21.6218, 38.2382, 71.9447, 139.971", \
            "7.20185, 9.29203, 13.4265, 21.6459, 38.2549, 71.9499, 139.973", \
            "7.3613, 9.42303, 13.5068, 21.6938, 38.2839, 71.9579, 139.982", \
            "8.01117, 10.0863, 14.1197, 22.1729, 38.6071, 72.14, 140.06", \
            "9.00603, 11.035, 15.0096, 22.9581, 39.2862, 72.61, 140.376", \
            "10.7615, 12.7726, 16.6806, 24.4207, 40.3611, 73.4589, 140.73", \
            "12.3047, 14.3492, 18.2423, 25.8952, 41.6131, 74.2853, 141.442", \
            "13.6952, 15.7475, 19.666, 27.3095, 42.9382, 75.3868, 142.077" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.63483, 11.1168, 15.8685, 25.116, 43.3889, 79.7841, 152.481", \
            "9.37276, 11.8594, 16.65, 25.9499, 44.2682, 80.6948, 153.411", \
            "10.878, 13.4627, 18.2259, 27.5743, 45.9341, 82.4057, 155.149", \
            "12.9918, 16.0591, 21.4871, 30.9896, 49.392, 85.878, 158.637", \
            "16.3518, 20.049, 26.474, 37.5128, 56.583, 93.076, 165.75", \
            "21.4238, 26.1199, 34.0718, 47.3458, 69.6562, 107.835, 180.414", \
            "25.3247, 30.8388, 40.0896, 55.2143, 80.0886, 121.878, 195.308", \
            "28.5664, 34.7857, 45.1672, 61.9566, 89.0939, 133.988, 210.349" \
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.3955, 17.506, 27.7015, 48.0846, 88.8812, 170.512, 333.801", \
            "12.6299, 17.5894, 27.6715, 48.0814, 88.8904, 170.515, 333.802", \
            "13.9565, 18.7104, 28.4718, 48.3826, 88.9022, 170.522, 333.805", \
            "17.7136, 22.0426, 31.1852, 50.3714, 89.8984, 170.608, 333.815", \
            "23.9384, 28.9568, 38.4155, 56.311, 94.2182, 173.117, 334.118", \
            "35.0643, 40.7, 51.1702, 70.4953, 106.679, 181.916, 339.124", \
            "45.0147, 51.3395, 62.7161, 83.3854, 121.031, 193.72, 347.31", \
            "54.2919, 61.2228, 73.5383, 95.3684, 134.643, 207.299, 357.373" \
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.0183, 8.85419, 12.4198, 19.4213, 33.3105, 61.0101, 116.362", \
            "8.14409, 9.97553, 13.5427, 20.5543, 34.4551, 62.1632, 117.519", \
            "10.2485, 12.3338, 15.8939, 22.8946, 36.787, 64.493, 119.849", \
            "12.9222, 15.6188, 20.2057, 27.6862, 41.5463, 69.2138, 124.541", \
            "16.3713, 19.8588, 25.8459, 35.6658, 51.2107, 78.8354, 134.016", \
            "20.7262, 25.2754, 33.0439, 45.8864, 66.3746, 98.1861, 153.363", \
            "23.7215, 29.036, 38.1265, 53.1276, 77.1038, 114.525, 172.822", \
            "26.0378, 32, 42.1509, 58.8951, 85.6955, 127.669, 192.06" \
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.1516, 13.9254, 21.4875, 36.6334, 66.9115, 127.478, 248.614", \
            "10.8845, 14.3915, 21.6429, 36.6158, 66.9145, 127.481, 248.614", \
            "13.0588, 16.2738, 23.1099, 37.4052, 66.9623, 127.492, 248.618", \
            "17.5097, 21.0398, 27.3335, 40.701, 68.9436, 127.801, 248.636", \
            "24.4916, 28.6231, 36.178, 49.4346, 75.9482, 132.059, 249.447", \
            "36.9466, 41.9334, 50.8096, 66.3018, 93.6021, 146.587, 258.418", \
            "48.2182, 54.1282, 64.0859, 81.1745, 111.012, 164.106, 271.866", \
            "58.964, 65.4919, 76.5184, 95.0408, 126.776, 181.946, 287.797" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "~A";
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.4593, 17.8029, 22.3209, 31.2379, 49.165, 85.2842, 157.799", \
            "16.4505, 18.8023, 23.3595, 32.3415, 50.3162, 86.4529, 158.969", \
            "18.1883, 20.567, 25.1969, 34.2971, 52.366, 88.5436, 161.07", \
            "20.9169, 23.2441, 27.8902, 37.1074, 55.3729, 91.6138, 164.149", \
            "24.7687, 27.1866, 31.8322, 40.9229, 59.0768, 95.593, 168.336", \
            "29.5307, 32.0313, 36.7185, 45.8588, 64.076, 100.163, 173.759", \
            "32.6899, 35.2936, 40.0291, 49.1473, 67.3689, 103.701, 176.485", \
            "35.0165, 37.7192, 42.5375, 51.647, 69.8168, 106.22, 178.805" \
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.185, 19.1901, 29.2875, 49.5915, 90.3594, 172.012, 335.333", \
            "14.2259, 19.2355, 29.3073, 49.5998, 90.3619, 172.013, 335.333", \
            "14.5504, 19.4609, 29.4471, 49.65, 90.3788, 172.018, 335.338", \
            "14.3653, 19.2556, 29.2433, 49.4778, 90.3061, 172.046, 335.343", \
            "14.6902, 19.3473, 28.9829, 49.2931, 89.9467, 171.74, 335.36", \
            "16.0249, 20.5612, 29.9639, 49.4493, 89.809, 171.498, 334.968", \
            "17.2177, 21.6622, 30.8653, 50.0921, 90.0247, 171.483, 334.749", \
            "18.3531, 22.6942, 31.7213, 50.6725, 90.3702, 171.495, 334.635" \
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.6267, 15.0504, 17.5202, 21.9416, 30.2784, 46.6673, 79.3717", \
            "14.6912, 16.1125, 18.5916, 23.0257, 31.3704, 47.7597, 80.4635", \
            "16.9956, 18.4239, 20.9254, 25.3865, 33.7505, 50.1393, 82.8389", \
            "20.4641, 21.9652, 24.5823, 29.2084, 37.6454, 54.0852, 86.7995", \
            "25.4849, 27.0499, 29.738, 34.4142, 42.9848, 59.5998, 92.4097", \
            "32.8751, 34.5757, 37.4424, 42.2805, 50.9222, 67.5103, 100.462", \
            "38.7362, 40.5586, 43.6037, 48.6437, 57.4471, 74.0919, 107.003", \
            "43.7865, 45.7114, 48.9234, 54.1695, 63.1563, 79.949, 112.895" \
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.22334, 9.35255, 13.5119, 21.7233, 38.3138, 71.9845, 139.993", \
            "7.25087, 9.37516, 13.5272, 21.755, 38.3175, 71.9879, 139.995", \
            "7.49574, 9.55535, 13.631, 21.8036, 38.3691, 72.003, 139.997", \
            "8.16676, 10.2694, 14.3019, 22.3372, 38.7512, 72.2482, 140.029", \
            "9.26289, 11.2012, 15.0661, 22.9708, 39.3593, 72.6944, 140.472", \
            "11.1569, 13.0477, 16.7307, 24.3015, 40.132, 73.3514, 140.897", \
            "12.832, 14.6894, 18.3347, 25.6813, 41.2421, 73.9264, 141.333", \
            "14.3306, 16.2116, 19.8108, 27.0954, 42.4074, 74.7948, 141.608" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        when : "B";
        rise_power (power_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.512054, 0.513669, 0.515482, 0.517122, 0.518362, 0.519098, 0.519181", \
            "0.509399, 0.511245, 0.513569, 0.515743, 0.517472, 0.51855, 0.518836", \
            "0.510231, 0.511136, 0.5128, 0.515145, 0.516942, 0.518207, 0.518649", \
            "0.526467, 0.524325, 0.52217, 0.520808, 0.520696, 0.520231, 0.519693", \
            "0.58574, 0.577206, 0.565866, 0.553354, 0.542226, 0.534343, 0.528116", \
            "0.735511, 0.718889, 0.693299, 0.65979, 0.622817, 0.589105, 0.56369", \
            "0.895208, 0.874307, 0.840055, 0.79078, 0.730651, 0.669235, 0.61702", \
            "1.05834, 1.03451, 0.994367, 0.933303, 0.853579, 0.765917, 0.685294" \
          );
        }
        fall_power (power_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.116647, -0.115669, -0.114767, -0.114183, -0.113955, -0.114, -0.114224", \
            "-0.120291, -0.119131, -0.117873, -0.116882, -0.116301, -0.116112, -0.1162", \
            "-0.119119, -0.11886, -0.118324, -0.117705, -0.11731, -0.117244, -0.117394", \
            "-0.10265, -0.105477, -0.108567, -0.111312, -0.113419, -0.115211, -0.116666", \
            "-0.0467067, -0.0558798, -0.0678879, -0.0808682, -0.0925534, -0.101715, -0.108483", \
            "0.0957593, 0.0776151, 0.0506127, 0.016351, -0.0196222, -0.0513676, -0.0758743", \
            "0.250951, 0.227282, 0.189865, 0.138208, 0.0781686, 0.0204139, -0.0272958", \
            "0.411052, 0.383488, 0.338446, 0.272946, 0.191418, 0.107155, 0.0337796" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        when : "!B";
        rise_power (power_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.188772, 0.19508, 0.203274, 0.211068, 0.216549, 0.219517, 0.220491", \
            "0.183733, 0.189379, 0.19715, 0.205213, 0.211329, 0.214848, 0.216153", \
            "0.183015, 0.187386, 0.194267, 0.202721, 0.209993, 0.214428, 0.216409", \
            "0.199229, 0.201859, 0.206862, 0.214388, 0.222904, 0.22863, 0.231664", \
            "0.254077, 0.254537, 0.25683, 0.261867, 0.269584, 0.27799, 0.282827", \
            "0.393823, 0.388071, 0.384887, 0.386016, 0.39059, 0.398511, 0.405324", \
            "0.542826, 0.536961, 0.528152, 0.522915, 0.524397, 0.529834, 0.535997", \
            "0.690561, 0.685537, 0.677347, 0.665176, 0.663822, 0.66694, 0.673087" \
          );
        }
        fall_power (power_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.657133, 0.661673, 0.666239, 0.668967, 0.670153, 0.670546, 0.670643", \
            "0.650199, 0.654665, 0.659549, 0.663225, 0.665038, 0.665787, 0.666074", \
            "0.647297, 0.651452, 0.656802, 0.66151, 0.664928, 0.666579, 0.6671", \
            "0.661086, 0.664125, 0.669109, 0.67439, 0.678477, 0.681399, 0.683387", \
            "0.713333, 0.714525, 0.718137, 0.723005, 0.727711, 0.731179, 0.734035", \
            "0.808957, 0.808659, 0.817404, 0.848048, 0.853782, 0.857684, 0.860878", \
            "0.936259, 0.931966, 0.933926, 0.952003, 0.989567, 0.993218, 0.996512", \
            "1.07159, 1.06458, 1.0629, 1.07591, 1.10779, 1.13228, 1.13526" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "A";
        rise_power (power_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.392831, 0.398706, 0.404585, 0.409154, 0.411961, 0.413254, 0.413301", \
            "0.385537, 0.391168, 0.398228, 0.40471, 0.409344, 0.411904, 0.412696", \
            "0.383537, 0.386791, 0.392361, 0.399507, 0.405614, 0.409699, 0.411561", \
            "0.398748, 0.397447, 0.397421, 0.399935, 0.40462, 0.408478, 0.410704", \
            "0.45503, 0.446856, 0.436674, 0.42684, 0.420187, 0.417504, 0.41564", \
            "0.594342, 0.578293, 0.554401, 0.523991, 0.491997, 0.46467, 0.445492", \
            "0.742291, 0.721852, 0.689558, 0.644469, 0.590789, 0.537535, 0.493645", \
            "0.893341, 0.869817, 0.831528, 0.775421, 0.703755, 0.626386, 0.556305" \
          );
        }
        fall_power (power_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0563179, -0.0537013, -0.0511398, -0.0491393, -0.0478396, -0.0470879, -0.0466755", \
            "-0.0592056, -0.0566109, -0.0535167, -0.0507594, -0.0487878, -0.0475726, -0.0468869", \
            "-0.0562467, -0.0553839, -0.0535903, -0.0512288, -0.0491643, -0.0477863, -0.046951", \
            "-0.037219, -0.0404146, -0.0433784, -0.0451408, -0.0456549, -0.0457285, -0.0458365", \
            "0.0190164, 0.00935099, -0.00314285, -0.0160382, -0.0266542, -0.0339804, -0.0387782", \
            "0.153926, 0.13612, 0.109431, 0.0756945, 0.0409406, 0.0113222, -0.0102997", \
            "0.298759, 0.275917, 0.239629, 0.189378, 0.131541, 0.0768215, 0.0328833", \
            "0.447677, 0.421231, 0.377882, 0.314621, 0.236225, 0.156302, 0.0878307" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "!A";
        rise_power (power_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.24708, 0.247199, 0.243534, 0.23487, 0.224104, 0.214967, 0.20856", \
            "0.232638, 0.232917, 0.231116, 0.225338, 0.216696, 0.20833, 0.202013", \
            "0.215013, 0.216544, 0.218025, 0.217661, 0.213051, 0.20667, 0.200819", \
            "0.2179, 0.219513, 0.222145, 0.224816, 0.226098, 0.222108, 0.216774", \
            "0.2605, 0.262211, 0.264155, 0.267402, 0.270754, 0.272754, 0.270424", \
            "0.393163, 0.386595, 0.379628, 0.381919, 0.385274, 0.388022, 0.394942", \
            "0.532574, 0.527386, 0.517563, 0.508272, 0.51084, 0.513703, 0.519562", \
            "0.668094, 0.665516, 0.658713, 0.643891, 0.641142, 0.643382, 0.64797" \
          );
        }
        fall_power (power_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.613899, 0.615426, 0.614641, 0.610901, 0.606405, 0.60286, 0.600604", \
            "0.606569, 0.608099, 0.608111, 0.605688, 0.601979, 0.598696, 0.596516", \
            "0.605723, 0.607369, 0.608849, 0.60842, 0.606397, 0.603915, 0.601733", \
            "0.624945, 0.625991, 0.628094, 0.629451, 0.628758, 0.627426, 0.625843", \
            "0.678233, 0.679179, 0.681886, 0.68395, 0.684794, 0.683866, 0.683312", \
            "0.770568, 0.768618, 0.776159, 0.804931, 0.808353, 0.808428, 0.807377", \
            "0.896728, 0.890166, 0.888597, 0.90308, 0.937719, 0.938227, 0.937361", \
            "1.02412, 1.01882, 1.01719, 1.02187, 1.04981, 1.07045, 1.0696" \
          );
        }
      }
    }
  }
}
