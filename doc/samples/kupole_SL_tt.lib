/* written by kupole char --config signoff/ci.toml --driver INVx8_ASAP7_75t_R NAND2x1p5_ASAP7_75t_R (kupole/char/liberty.py) */
library (kupole_SL_tt) {
  comment : "characterised by Kupole from the kit netlists in ngspice; header read from asap7sc7p5t_AO_SLVT_TT_nldm_211120.lib.gz";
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
  cell (AOI22xp5_ASAP7_75t_SL) {
    area : 0.08748;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!A1 & !A2 & !B1 & !B2";
      value : 2153.46;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & !A2 & !B1 & B2";
      value : 3905.35;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & !A2 & B1 & !B2";
      value : 3960.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & !A2 & B1 & B2";
      value : 8058.19;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & !B1 & !B2";
      value : 3905.03;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & !B1 & B2";
      value : 5657.72;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & B1 & !B2";
      value : 5712.15;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & B1 & B2";
      value : 8053.26;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & !B1 & !B2";
      value : 3960.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & !B1 & B2";
      value : 5711.99;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & B1 & !B2";
      value : 5766.26;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & !A2 & B1 & B2";
      value : 8053.42;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & !B1 & !B2";
      value : 7763.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & !B1 & B2";
      value : 7632.59;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & B1 & !B2";
      value : 7632.43;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & B1 & B2";
      value : 2513.32;
      related_pg_pin : VDD;
    }
    cell_leakage_power : 5652.45;
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.555763;
      rise_capacitance : 0.555607;
      fall_capacitance : 0.555763;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.590347;
      rise_capacitance : 0.588761;
      fall_capacitance : 0.590347;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.58834;
      rise_capacitance : 0.58834;
      fall_capacitance : 0.586975;
    }
    pin (B2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.621151;
      rise_capacitance : 0.621088;
      fall_capacitance : 0.621151;
    }
    pin (Y) {
      direction : output;
      function : "(!A1 & !B1) | (!A1 & !B2) | (!A2 & !B1) | (!A2 & !B2)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      output_voltage : default_VDD_VSS_output;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.28224, 10.23, 14.0881, 21.7542, 37.0337, 67.5552, 128.574", \
            "8.90213, 10.8462, 14.7007, 22.3617, 37.6403, 68.1611, 129.182", \
            "10.175, 12.2101, 16.0241, 23.6319, 38.8449, 69.3301, 130.325", \
            "12.4367, 14.6332, 18.7821, 26.526, 41.5622, 71.8371, 132.686", \
            "16.435, 18.9657, 23.592, 32.0195, 47.6158, 77.4642, 137.862", \
            "22.925, 26.0607, 31.6622, 41.4118, 58.5616, 89.8043, 149.369", \
            "28.45, 32.0569, 38.4489, 49.4494, 68.1939, 101.162, 161.668", \
            "33.4637, 37.4686, 44.5346, 56.6141, 76.9029, 111.634, 174.217" \
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.9018, 17.3402, 26.2587, 44.133, 79.8799, 151.351, 294.261", \
            "13.4209, 17.7349, 26.4841, 44.148, 79.8781, 151.353, 294.262", \
            "15.0992, 19.1736, 27.5916, 44.8548, 80.0569, 151.362, 294.265", \
            "19.8095, 23.5558, 31.1833, 47.5389, 81.7365, 151.897, 294.281", \
            "29.2693, 33.0108, 40.5244, 55.6268, 87.6133, 155.547, 295.423", \
            "47.9251, 51.9345, 59.4691, 74.3899, 104.434, 167.984, 302.616", \
            "66.3951, 70.535, 78.4309, 93.424, 123.288, 183.939, 314.285", \
            "84.9049, 89.0004, 97.0414, 112.539, 142.297, 201.974, 328.494" \
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.3117, 7.84606, 10.8705, 16.865, 28.8002, 52.6325, 100.273", \
            "6.77285, 8.29738, 11.3156, 17.3021, 29.2286, 53.0572, 100.697", \
            "7.49081, 9.16784, 12.324, 18.2824, 30.1661, 53.9439, 101.555", \
            "8.4901, 10.4284, 13.9444, 20.3324, 32.2464, 55.9008, 103.38", \
            "9.43503, 11.8269, 16.0653, 23.4273, 36.3779, 60.172, 107.379", \
            "9.61905, 12.6387, 17.9903, 27.0901, 42.3209, 68.4651, 116.06", \
            "8.82576, 12.3205, 18.4905, 28.9669, 46.2539, 74.9078, 124.914", \
            "7.55381, 11.4293, 18.2745, 29.8956, 48.9477, 80.0448, 132.632" \
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.859, 14.148, 20.8191, 34.3648, 61.5146, 115.815, 224.399", \
            "11.5758, 14.7321, 21.2659, 34.5377, 61.5219, 115.819, 224.4", \
            "13.7359, 16.5705, 22.6878, 35.5002, 61.9824, 115.827, 224.398", \
            "18.5938, 21.3233, 26.9176, 38.7431, 64.0596, 116.88, 224.46", \
            "28.4679, 31.0722, 36.3946, 47.568, 70.9088, 121.356, 226.617", \
            "47.28, 50.1495, 55.8342, 66.6034, 88.8387, 135.332, 235.684", \
            "65.5153, 68.5826, 74.6646, 85.8563, 107.677, 152.626, 248.599", \
            "83.9166, 86.908, 92.9475, 104.969, 127.064, 171.096, 264.129" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.80766, 9.82822, 13.7669, 21.4998, 36.8278, 67.3777, 128.412", \
            "8.34851, 10.3525, 14.2882, 22.0397, 37.3937, 67.9638, 129.013", \
            "9.42652, 11.59, 15.5237, 23.2188, 38.5306, 69.0876, 130.133", \
            "11.2275, 13.6027, 17.9744, 25.9694, 41.1268, 71.52, 132.445", \
            "14.0876, 16.9475, 22.0009, 30.8871, 46.8999, 76.9737, 137.518", \
            "18.065, 21.7099, 28.033, 38.7105, 56.7846, 88.7959, 148.764", \
            "20.9223, 25.1887, 32.5458, 44.8129, 65.0015, 99.2845, 160.646", \
            "23.2143, 27.9996, 36.2278, 49.8632, 72.0202, 108.622, 172.586" \
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3492, 15.7929, 24.7102, 42.573, 78.3026, 149.758, 292.65", \
            "11.8786, 16.1716, 24.8721, 42.5821, 78.3055, 149.757, 292.651", \
            "13.6174, 17.6446, 26.0204, 43.3172, 78.4574, 149.762, 292.651", \
            "18.1918, 22.1032, 29.6297, 45.8817, 80.1939, 150.289, 292.658", \
            "27.1215, 30.9588, 38.6827, 53.8286, 85.9203, 153.932, 293.815", \
            "44.4135, 48.6794, 56.6819, 72.0011, 102.391, 166.224, 301.11", \
            "61.2932, 65.7628, 74.2763, 89.9333, 120.63, 181.913, 312.442", \
            "78.215, 82.5809, 91.4465, 107.932, 138.69, 199.357, 326.56" \
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.48251, 8.02776, 11.0646, 17.071, 29.0157, 52.8543, 100.499", \
            "7.39637, 8.92794, 11.9515, 17.9495, 29.8918, 53.7284, 101.372", \
            "8.91687, 10.7242, 13.8977, 19.8524, 31.7361, 55.5344, 103.154", \
            "10.9733, 13.17, 17.0646, 23.7986, 35.6604, 59.3199, 106.816", \
            "13.7458, 16.5004, 21.3371, 29.5833, 43.4485, 67.2732, 114.445", \
            "17.3103, 20.8531, 26.9826, 37.373, 54.4851, 82.7052, 130.47", \
            "19.8094, 23.9181, 31.0219, 42.9901, 62.5911, 94.5224, 146.789", \
            "21.7813, 26.3203, 34.2872, 47.5172, 69.192, 104.23, 161.187" \
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.827, 14.0941, 20.8043, 34.3636, 61.5153, 115.816, 224.399", \
            "11.8539, 14.9278, 21.2935, 34.4845, 61.5149, 115.817, 224.401", \
            "14.6176, 17.3765, 23.2915, 35.8157, 61.9707, 115.831, 224.406", \
            "20.1336, 23.1443, 28.55, 40.1491, 64.8334, 116.932, 224.419", \
            "30.0537, 33.1947, 39.2173, 50.8179, 73.7795, 123.14, 226.89", \
            "48.83, 52.6386, 59.2273, 71.5603, 95.1352, 141.42, 239.43", \
            "66.7973, 71.0874, 78.5649, 91.7084, 115.713, 162.202, 256.642", \
            "84.1414, 88.8974, 97.1494, 111.347, 136.226, 183.344, 276.082" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.96285, 9.92959, 13.8103, 21.4962, 36.7928, 67.3244, 128.349", \
            "8.94819, 10.8895, 14.7461, 22.4178, 37.7079, 68.2382, 129.264", \
            "11.0553, 13.0903, 16.8669, 24.4519, 39.6622, 70.1425, 131.137", \
            "14.4016, 16.7941, 21.1752, 28.8824, 43.8833, 74.166, 135.017", \
            "20.1418, 22.9782, 28.0917, 37.1878, 52.9665, 82.8173, 143.168", \
            "29.8833, 33.4306, 39.6848, 50.4845, 69.1405, 101.13, 160.641", \
            "38.5607, 42.6577, 49.8748, 62.0951, 82.7386, 118.076, 178.876", \
            "46.6851, 51.2781, 59.2385, 72.7123, 95.1378, 133.005, 197.445" \
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.8571, 17.3239, 26.26, 44.1341, 79.8794, 151.352, 294.262", \
            "13.5988, 17.8296, 26.4826, 44.1362, 79.8793, 151.352, 294.262", \
            "15.7655, 19.7197, 27.9238, 45.0203, 79.9858, 151.352, 294.267", \
            "21.0748, 24.6971, 32.2723, 48.2764, 82.1019, 151.715, 294.272", \
            "29.7572, 34.1381, 42.4552, 57.4645, 89.2131, 156.24, 295.269", \
            "46.8501, 51.7209, 60.6322, 77.2468, 107.859, 170.989, 304.795", \
            "63.2612, 68.6498, 78.3387, 95.7173, 127.925, 189.249, 318.279", \
            "79.4047, 85.179, 95.5646, 113.691, 146.851, 208.48, 334.436" \
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.60672, 7.21544, 10.2906, 16.3177, 28.2704, 52.1106, 99.7528", \
            "6.03932, 7.6369, 10.7027, 16.7311, 28.6914, 52.536, 100.181", \
            "6.48542, 8.2989, 11.6218, 17.6622, 29.5911, 53.4023, 101.03", \
            "6.92748, 9.06813, 12.8396, 19.4871, 31.5738, 55.2977, 102.813", \
            "6.63058, 9.32308, 14.0065, 21.8703, 35.2701, 59.3541, 106.687", \
            "4.80379, 8.35049, 14.3786, 24.2474, 40.1938, 66.8905, 115", \
            "2.28458, 6.44173, 13.4887, 24.9477, 43.2361, 72.8006, 123.407", \
            "-0.654306, 3.98175, 11.8318, 24.6386, 44.9431, 77.25, 130.761" \
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.03366, 12.3067, 19.0353, 32.5945, 59.7254, 113.999, 222.553", \
            "9.78224, 12.9379, 19.4565, 32.7248, 59.7314, 114.002, 222.554", \
            "12.0771, 14.7996, 20.8203, 33.7073, 60.1446, 114.014, 222.56", \
            "16.6198, 19.3885, 25.0872, 36.8663, 62.2379, 115.052, 222.611", \
            "25.7448, 28.5701, 34.1437, 45.4877, 68.9117, 119.371, 224.793", \
            "42.4186, 45.816, 52.1121, 63.5638, 86.2923, 133.215, 233.76", \
            "58.21, 61.9319, 68.9987, 81.5455, 104.369, 150.146, 246.456", \
            "73.9105, 77.5968, 85.2167, 98.7527, 122.486, 167.799, 261.679" \
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.43301, 9.46216, 13.4125, 21.1648, 36.5057, 67.0649, 128.105", \
            "8.35951, 10.3488, 14.2734, 22.0255, 37.3852, 67.9608, 129.013", \
            "10.2339, 12.4611, 16.3013, 23.974, 39.2701, 69.8233, 130.864", \
            "13.0743, 15.6756, 20.318, 28.2762, 43.3846, 73.768, 134.698", \
            "17.7094, 20.9116, 26.4815, 36.0531, 52.2537, 82.2749, 142.762", \
            "24.9808, 29.1375, 36.2159, 47.9783, 67.5234, 100.214, 160.011", \
            "31.0569, 35.9687, 44.2579, 57.8331, 79.914, 116.435, 177.94", \
            "36.5196, 42.0275, 51.3386, 66.5415, 90.8597, 130.443, 196.124" \
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3207, 15.7796, 24.7112, 42.5726, 78.3032, 149.756, 292.649", \
            "12.016, 16.2286, 24.8503, 42.5782, 78.3046, 149.756, 292.65", \
            "14.2031, 18.1168, 26.3059, 43.3461, 78.3873, 149.766, 292.652", \
            "19.2956, 23.1563, 30.6243, 46.691, 80.3367, 150.085, 292.67", \
            "27.4216, 32.0206, 40.6283, 55.8242, 87.4655, 154.502, 293.65", \
            "43.4289, 48.7022, 57.9487, 75.1339, 106.246, 169.454, 303.15", \
            "58.6524, 64.5252, 74.7437, 92.8299, 125.914, 187.545, 316.675", \
            "73.2735, 79.7349, 90.8532, 110.172, 144.279, 206.813, 333.021" \
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.72019, 7.33692, 10.4257, 16.4626, 28.4237, 52.2694, 99.9145", \
            "6.6346, 8.21101, 11.2906, 17.325, 29.2894, 53.1419, 100.792", \
            "7.77236, 9.76518, 13.1643, 19.1712, 31.0969, 54.9321, 102.567", \
            "9.17229, 11.6307, 15.8518, 22.9194, 34.9395, 58.6535, 106.2", \
            "10.5737, 13.7117, 19.0837, 27.9466, 42.3472, 66.429, 113.735", \
            "11.7283, 15.9394, 22.9482, 34.2327, 52.231, 81.1906, 129.453", \
            "12.3377, 17.2319, 25.435, 38.6206, 59.4212, 92.3907, 145.351", \
            "12.4229, 17.9163, 27.1107, 41.8103, 65.0106, 101.405, 159.381" \
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.98289, 12.273, 19.0365, 32.5925, 59.724, 113.999, 222.553", \
            "10.0217, 13.0628, 19.4513, 32.6573, 59.7244, 113.998, 222.554", \
            "12.8007, 15.4837, 21.3892, 33.9437, 60.1534, 113.997, 222.553", \
            "17.832, 20.9857, 26.5694, 38.1932, 63.0012, 115.033, 222.585", \
            "27.083, 30.4192, 36.7055, 48.7404, 71.8318, 121.26, 224.991", \
            "44.0012, 48.2559, 55.5628, 68.4801, 92.6787, 139.198, 237.461", \
            "59.7127, 64.6292, 73.2132, 87.5243, 112.522, 159.645, 254.674", \
            "74.9567, 80.4081, 89.9469, 105.692, 132.127, 180.511, 273.86" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : VDD;
        rise_power (power_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.509971, 0.511439, 0.513333, 0.515222, 0.516665, 0.517287, 0.516629", \
            "0.510227, 0.511312, 0.51304, 0.514791, 0.516267, 0.51697, 0.516379", \
            "0.529165, 0.526867, 0.524554, 0.522844, 0.521176, 0.519712, 0.517817", \
            "0.602279, 0.592154, 0.578536, 0.563293, 0.549264, 0.537312, 0.527873", \
            "0.793265, 0.772228, 0.739904, 0.697171, 0.650077, 0.607145, 0.571684", \
            "1.21422, 1.18307, 1.12995, 1.04915, 0.943676, 0.829019, 0.725162", \
            "1.64812, 1.61165, 1.5474, 1.44334, 1.29492, 1.11598, 0.936705", \
            "2.08671, 2.04666, 1.97498, 1.85504, 1.67469, 1.44111, 1.18931" \
          );
        }
        fall_power (power_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0501704, -0.049156, -0.0480776, -0.0471579, -0.0465581, -0.0462954, -0.0463557", \
            "-0.0476552, -0.0474275, -0.0469838, -0.0465912, -0.0463576, -0.0463047, -0.0464797", \
            "-0.0253479, -0.0287424, -0.0326813, -0.0364547, -0.0397233, -0.0424549, -0.0444174", \
            "0.0493901, 0.0380175, 0.0227214, 0.00570066, -0.0101356, -0.0231159, -0.0330663", \
            "0.239242, 0.216512, 0.181885, 0.137052, 0.0891724, 0.0461201, 0.0122094", \
            "0.659842, 0.625169, 0.567485, 0.481858, 0.373473, 0.260449, 0.160903", \
            "1.0962, 1.05473, 0.983332, 0.871121, 0.716158, 0.536364, 0.363944", \
            "1.53873, 1.49254, 1.41153, 1.28008, 1.08913, 0.850912, 0.605456" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : VDD;
        rise_power (power_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.465841, 0.471089, 0.476987, 0.482153, 0.485673, 0.487382, 0.487247", \
            "0.461731, 0.466025, 0.472097, 0.478224, 0.48313, 0.485989, 0.486596", \
            "0.477226, 0.477096, 0.478327, 0.481306, 0.484354, 0.486432, 0.486797", \
            "0.542838, 0.534634, 0.524379, 0.514208, 0.506246, 0.499811, 0.494326", \
            "0.713657, 0.695116, 0.667369, 0.631967, 0.59431, 0.560804, 0.532878", \
            "1.08857, 1.06046, 1.01351, 0.943894, 0.855154, 0.759578, 0.67205", \
            "1.47426, 1.44112, 1.38378, 1.29291, 1.16653, 1.01618, 0.864491", \
            "1.86385, 1.82731, 1.76297, 1.65746, 1.50244, 1.30563, 1.09271" \
          );
        }
        fall_power (power_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0540398, -0.0522604, -0.0502944, -0.0485612, -0.0473665, -0.0467349, -0.0465882", \
            "-0.0520193, -0.0513159, -0.0500915, -0.0487484, -0.0476953, -0.0470651, -0.0468903", \
            "-0.0311582, -0.0344218, -0.0378767, -0.0406938, -0.0427481, -0.0443483, -0.0455019", \
            "0.0364312, 0.0255786, 0.0111798, -0.00441453, -0.0182286, -0.0288683, -0.0366991", \
            "0.20468, 0.183551, 0.151476, 0.110357, 0.0670232, 0.0289636, -1.30718e-05", \
            "0.576265, 0.544192, 0.49096, 0.412279, 0.313925, 0.212583, 0.124617", \
            "0.961942, 0.923533, 0.857656, 0.75442, 0.612841, 0.451177, 0.297686", \
            "1.35319, 1.31035, 1.23556, 1.11459, 0.939552, 0.724142, 0.505147" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : VDD;
        rise_power (power_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.421876, 0.424241, 0.427266, 0.430238, 0.432495, 0.433628, 0.433249", \
            "0.424515, 0.425576, 0.427577, 0.429941, 0.432051, 0.433229, 0.432925", \
            "0.44749, 0.444219, 0.440951, 0.438671, 0.437076, 0.4359, 0.434267", \
            "0.518363, 0.507936, 0.493646, 0.477648, 0.463362, 0.451888, 0.443196", \
            "0.688601, 0.669405, 0.639557, 0.599297, 0.554397, 0.513791, 0.481277", \
            "1.05724, 1.02938, 0.981944, 0.909651, 0.814218, 0.709205, 0.614444", \
            "1.43627, 1.40371, 1.34653, 1.25405, 1.12197, 0.960945, 0.798583", \
            "1.81921, 1.78341, 1.71962, 1.61325, 1.45345, 1.24542, 1.01884" \
          );
        }
        fall_power (power_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.046453, -0.0415048, -0.0365845, -0.0327294, -0.0302784, -0.0289886, -0.0285405", \
            "-0.0454207, -0.0420252, -0.0376912, -0.0336452, -0.0307783, -0.0291043, -0.0284038", \
            "-0.0253336, -0.0268096, -0.0273996, -0.0270346, -0.0265393, -0.0266089, -0.0269594", \
            "0.0416555, 0.0312148, 0.0187813, 0.00672411, -0.00337221, -0.0114419, -0.0180029", \
            "0.208075, 0.186003, 0.154334, 0.116363, 0.0784598, 0.0455411, 0.0196018", \
            "0.642337, 0.605123, 0.545167, 0.459707, 0.356638, 0.25263, 0.144474", \
            "1.05722, 1.01321, 0.93952, 0.827293, 0.678227, 0.511794, 0.354032", \
            "1.47648, 1.42776, 1.34447, 1.21302, 1.02806, 0.806048, 0.581658" \
          );
        }
      }
      internal_power () {
        related_pin : "B2";
        related_pg_pin : VDD;
        rise_power (power_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.375263, 0.380876, 0.387464, 0.39343, 0.397609, 0.399744, 0.399842", \
            "0.374504, 0.378231, 0.383928, 0.390121, 0.395292, 0.39841, 0.399186", \
            "0.393822, 0.392431, 0.392272, 0.394193, 0.396868, 0.398934, 0.399379", \
            "0.458455, 0.44951, 0.437981, 0.426351, 0.417469, 0.411002, 0.405943", \
            "0.614448, 0.5968, 0.57013, 0.535407, 0.498066, 0.465363, 0.439368", \
            "0.950951, 0.924729, 0.881298, 0.816847, 0.733668, 0.643184, 0.561504", \
            "1.29648, 1.26551, 1.21246, 1.12907, 1.01283, 0.87284, 0.731314", \
            "1.64544, 1.6112, 1.5515, 1.45467, 1.31303, 1.13168, 0.933934" \
          );
        }
        fall_power (power_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0494905, -0.043941, -0.0382697, -0.0337314, -0.0308032, -0.0292289, -0.0286254", \
            "-0.048485, -0.0448881, -0.0399845, -0.0351979, -0.0316908, -0.0295788, -0.0286201", \
            "-0.0293909, -0.0310864, -0.0314913, -0.030414, -0.0289355, -0.0280729, -0.0277604", \
            "0.0327862, 0.0221836, 0.00987115, -0.0014306, -0.0100683, -0.0162606, -0.0210429", \
            "0.18475, 0.163133, 0.132354, 0.0960729, 0.0608039, 0.0313602, 0.00922879", \
            "0.570999, 0.535398, 0.478758, 0.399108, 0.304244, 0.18648, 0.114597", \
            "0.943195, 0.900901, 0.830972, 0.72584, 0.588198, 0.436204, 0.293384", \
            "1.31943, 1.27243, 1.19313, 1.06951, 0.89794, 0.69482, 0.49111" \
          );
        }
      }
    }
  }
}
