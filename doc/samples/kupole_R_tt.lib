/* written by kupole char --config signoff/ci.toml --step-check (kupole/char/liberty.py) */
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
      capacitance : 4.54014;
      rise_capacitance : 4.53985;
      fall_capacitance : 4.54014;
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
            "3.55686, 5.19937, 6.7099, 9.80362, 15.8666, 27.8963, 51.8957, 99.8607, 195.773", \
            "4.6589, 6.71534, 8.22151, 11.3304, 17.4134, 29.4615, 53.477, 101.451, 197.368", \
            "6.08615, 9.06808, 11.1289, 14.4576, 20.5636, 32.6284, 56.6568, 104.645, 200.57", \
            "7.96118, 12.2945, 15.2918, 20.0342, 26.907, 39.0169, 63.0405, 111.051, 206.982", \
            "10.4324, 16.5928, 20.9677, 27.9159, 37.7868, 51.7784, 75.9098, 123.879, 219.84", \
            "12.2502, 19.7184, 25.1161, 33.7887, 46.1356, 63.3999, 88.7607, 136.801, 232.681", \
            "13.7412, 22.272, 28.4962, 38.5965, 53.0805, 73.2537, 101.517, 149.736, 245.663", \
            "16.1823, 26.4288, 33.9806, 46.3911, 64.4405, 89.7023, 124.613, 175.454, 271.466", \
            "18.195, 29.8412, 38.4759, 52.7469, 73.7401, 103.349, 144.172, 200.982, 297.349" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "2.62036, 5.48415, 8.63247, 15.435, 29.1088, 56.467, 111.196, 220.657, 439.583", \
            "3.93566, 6.30752, 9.15422, 15.6275, 29.1261, 56.4672, 111.198, 220.657, 439.583", \
            "5.81588, 8.7715, 11.1732, 17.0554, 29.7792, 56.5161, 111.206, 220.655, 439.587", \
            "8.50269, 12.8472, 16.0242, 21.3979, 32.958, 58.2489, 111.507, 220.655, 439.595", \
            "12.5774, 18.8876, 23.3396, 30.6137, 41.8149, 64.8469, 115.121, 221.229, 439.632", \
            "15.9464, 23.7115, 29.2242, 38.136, 51.3545, 73.4149, 121.294, 224.197, 439.668", \
            "18.9364, 27.8959, 34.3191, 44.6707, 59.8145, 82.7284, 128.675, 228.868, 440.747", \
            "24.2829, 35.2144, 43.1565, 55.959, 74.5068, 101.491, 145.824, 241.354, 447.595", \
            "29.1581, 41.6855, 50.8433, 65.7086, 87.2913, 118.183, 164.416, 256.415, 456.365" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "3.33524, 4.76078, 6.02807, 8.60837, 13.666, 23.7077, 43.7486, 83.8075, 163.913", \
            "4.26217, 6.18977, 7.5086, 10.1158, 15.1876, 25.249, 45.3002, 85.3648, 165.474", \
            "5.5146, 8.23971, 10.1344, 13.1723, 18.2876, 28.3615, 48.419, 88.4929, 168.606", \
            "7.1702, 11.0745, 13.8009, 18.1468, 24.4459, 34.633, 54.6811, 94.7719, 174.888", \
            "9.28574, 14.8535, 18.7945, 25.0898, 34.113, 46.9399, 67.3076, 107.365, 187.466", \
            "10.7503, 17.5716, 22.4384, 30.2563, 41.4785, 57.2872, 79.8613, 120.012, 200.06", \
            "11.887, 19.7462, 25.3827, 34.4819, 47.5904, 66.0162, 91.9187, 132.639, 212.724", \
            "13.6071, 23.1772, 30.0854, 41.3153, 57.5882, 80.5188, 112.469, 157.798, 238.108", \
            "14.8841, 25.8624, 33.8365, 46.8237, 65.7559, 92.5405, 129.806, 181.878, 263.341" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "2.135, 4.35995, 6.82502, 12.2241, 23.0677, 44.7844, 88.2303, 175.131, 348.935", \
            "3.3015, 5.204, 7.41604, 12.4885, 23.0859, 44.7867, 88.2305, 175.134, 348.935", \
            "4.75467, 7.43332, 9.43036, 14.0086, 23.9467, 44.9698, 88.2308, 175.138, 348.94", \
            "7.21953, 10.7783, 13.4999, 18.2378, 27.2757, 46.987, 88.7622, 175.177, 348.95", \
            "11.2179, 16.2093, 19.8402, 26.002, 35.8565, 53.932, 93.0745, 176.374, 348.975", \
            "14.6092, 20.7626, 25.1679, 32.4878, 43.8657, 62.2619, 99.5776, 180.029, 349.759", \
            "17.6549, 24.8522, 29.9524, 38.3165, 51.0243, 71.0169, 107.183, 185.326, 351.412", \
            "23.1655, 32.141, 38.4526, 48.6223, 63.7704, 86.8993, 124.053, 198.514, 359.314", \
            "28.2132, 38.6907, 46.0391, 57.8313, 75.2059, 101.087, 141.363, 213.808, 369.517" \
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
            "1.35822, 1.45246, 1.5024, 1.55114, 1.58423, 1.60271, 1.61047, 1.60985, 1.60013", \
            "1.3436, 1.4006, 1.44436, 1.50129, 1.55079, 1.58303, 1.59974, 1.60421, 1.59722", \
            "1.3611, 1.37969, 1.40369, 1.44842, 1.50386, 1.55168, 1.58126, 1.59419, 1.59203", \
            "1.43049, 1.41334, 1.41306, 1.42705, 1.46269, 1.51169, 1.55445, 1.57821, 1.58337", \
            "1.5981, 1.54408, 1.51712, 1.49022, 1.47917, 1.49445, 1.52876, 1.56055, 1.57236", \
            "1.77689, 1.69951, 1.65492, 1.59965, 1.5507, 1.52621, 1.53307, 1.55612, 1.56903", \
            "1.96026, 1.86523, 1.80686, 1.729, 1.64832, 1.58615, 1.55959, 1.56359, 1.57362", \
            "2.33396, 2.21227, 2.13254, 2.01858, 1.88562, 1.75573, 1.65818, 1.60924, 1.59377", \
            "2.71283, 2.5708, 2.47429, 2.33145, 2.15536, 1.96642, 1.80142, 1.69064, 1.63345" \
          );
        }
        fall_power (power_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "-0.54354, -0.439117, -0.390733, -0.346981, -0.318628, -0.302391, -0.29372, -0.289251, -0.286997", \
            "-0.570739, -0.497617, -0.448569, -0.391866, -0.346821, -0.318453, -0.302372, -0.293822, -0.289427", \
            "-0.564824, -0.533, -0.499543, -0.446095, -0.389392, -0.344997, -0.317458, -0.301925, -0.293677", \
            "-0.506422, -0.516489, -0.50867, -0.481544, -0.434192, -0.381835, -0.340367, -0.314974, -0.300704", \
            "-0.351118, -0.406098, -0.42896, -0.444746, -0.4384, -0.406831, -0.365355, -0.330506, -0.309658", \
            "-0.180451, -0.264705, -0.309032, -0.356824, -0.388523, -0.390591, -0.366803, -0.335928, -0.312415", \
            "-0.00317721, -0.109915, -0.171526, -0.246136, -0.311431, -0.348461, -0.350303, -0.331678, -0.310446", \
            "0.361623, 0.220453, 0.131322, 0.0119926, -0.112112, -0.21578, -0.277651, -0.297739, -0.295438", \
            "0.734093, 0.566369, 0.455407, 0.299007, 0.123421, -0.0420185, -0.166734, -0.236342, -0.263991" \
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
      capacitance : 1.46936;
      rise_capacitance : 1.46936;
      fall_capacitance : 1.41846;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 1.50546;
      rise_capacitance : 1.50534;
      fall_capacitance : 1.50546;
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
            "7.2641, 8.23165, 10.1043, 13.744, 20.8804, 35.0214, 63.2024", \
            "8.73006, 9.70043, 11.5858, 15.2446, 22.4116, 36.5793, 64.7795", \
            "11.7854, 12.8209, 14.6992, 18.3651, 25.5477, 39.7385, 67.9641", \
            "16.403, 17.8838, 20.4568, 24.711, 31.9347, 46.1477, 74.3763", \
            "22.9643, 25.0888, 28.7998, 34.883, 44.3181, 59.0568, 87.319", \
            "27.9844, 30.6023, 35.1805, 42.7348, 54.4298, 71.823, 100.283", \
            "32.2285, 35.2415, 40.5495, 49.3373, 62.9896, 83.1942, 113.285", \
            "39.4749, 43.1123, 49.5714, 60.3867, 77.3232, 102.427, 138.547", \
            "45.7219, 49.8717, 57.2732, 69.707, 89.3712, 118.674, 160.7" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.87773, 9.8064, 13.6736, 21.4199, 36.9577, 68.0432, 130.202", \
            "8.20993, 10.0327, 13.7721, 21.4465, 36.9702, 68.0497, 130.205", \
            "10.041, 11.6766, 15.1015, 22.2726, 37.2378, 68.0697, 130.213", \
            "14.5037, 16.2972, 19.3083, 25.7658, 39.6036, 69.0225, 130.265", \
            "21.2238, 23.6853, 27.9373, 34.9476, 47.4025, 74.6256, 132.912", \
            "26.5398, 29.6149, 34.8567, 43.3302, 56.6983, 82.2534, 137.898", \
            "31.0723, 34.6724, 40.7413, 50.6274, 65.8727, 91.0199, 144.597", \
            "38.8711, 43.2926, 50.8766, 63.0388, 81.6595, 109.613, 160.332", \
            "45.5484, 50.6734, 59.5135, 73.6833, 95.3292, 127.47, 178.073" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.96388, 6.75668, 8.29526, 11.3112, 17.2798, 29.1692, 52.9161", \
            "7.19318, 7.99575, 9.55218, 12.5953, 18.5889, 30.4903, 54.2464", \
            "8.96501, 9.93487, 11.7166, 14.8652, 20.8886, 32.8267, 56.5934", \
            "11.4723, 12.727, 14.9337, 18.7304, 25.3065, 37.2977, 61.1162", \
            "14.5037, 16.3399, 19.463, 24.5201, 32.6132, 46.0314, 70.0545", \
            "16.2177, 18.5752, 22.5385, 28.8247, 38.4829, 53.6354, 78.9583", \
            "17.2408, 20.0631, 24.7845, 32.2036, 43.3828, 60.2975, 87.4842", \
            "18.1979, 21.8199, 27.845, 37.2468, 51.2228, 71.6121, 102.538", \
            "18.4429, 22.7081, 29.811, 40.9007, 57.3299, 80.9873, 115.672" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.22643, 6.76816, 9.87558, 16.0963, 28.5557, 53.4797, 103.336", \
            "5.48169, 6.96951, 9.98037, 16.1265, 28.5699, 53.4876, 103.335", \
            "6.6787, 7.98921, 10.8451, 16.7855, 28.9171, 53.5161, 103.351", \
            "8.79111, 10.4048, 13.4799, 19.0618, 30.6076, 54.5903, 103.694", \
            "12.9448, 14.861, 18.3684, 24.6853, 36.1252, 58.6097, 106.059", \
            "16.9641, 19.16, 23.1099, 29.9612, 42.0923, 64.2312, 110.034", \
            "20.9288, 23.336, 27.6749, 35.0657, 47.7906, 70.5436, 114.916", \
            "28.7208, 31.5448, 36.431, 44.7848, 58.6952, 82.7993, 126.77", \
            "36.4278, 39.4404, 44.8096, 53.9515, 69.0235, 94.4954, 139.594" \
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
            "5.74061, 6.76888, 8.72861, 12.4473, 19.6242, 33.7549, 61.8656", \
            "7.20589, 8.19338, 10.1274, 13.8686, 21.1038, 35.2929, 63.4452", \
            "9.78366, 11.0777, 13.1839, 16.8873, 24.1418, 38.3837, 66.5962", \
            "13.3367, 15.1894, 18.2409, 22.9951, 30.4195, 44.6882, 72.9296", \
            "18.3016, 20.9714, 25.3906, 32.2477, 42.3945, 57.4923, 85.7852", \
            "22.1052, 25.3728, 30.8302, 39.3549, 51.9591, 70.0659, 98.6914", \
            "25.3456, 29.0969, 35.3987, 45.3118, 60.0363, 81.1074, 111.592", \
            "30.9024, 35.4239, 43.0763, 55.2465, 73.5351, 99.7533, 136.678", \
            "35.7284, 40.8778, 49.6154, 63.6121, 84.8344, 115.476, 158.484" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.757, 7.67729, 11.5218, 19.2198, 34.623, 65.4382, 127.072", \
            "6.31078, 8.02737, 11.6389, 19.2321, 34.6285, 65.4426, 127.073", \
            "8.63003, 10.0547, 13.2268, 20.1318, 34.8905, 65.4649, 127.075", \
            "12.9555, 14.8752, 17.9288, 23.9385, 37.4113, 66.468, 127.087", \
            "18.9811, 21.722, 26.2886, 33.5524, 45.5832, 72.0928, 129.772", \
            "23.7314, 27.168, 32.8196, 41.6686, 55.1323, 80.0008, 134.967", \
            "27.8636, 31.8266, 38.4063, 48.7377, 64.2529, 88.8719, 141.625", \
            "35.0231, 39.8378, 48.0214, 60.8128, 79.8328, 107.928, 157.72", \
            "41.3471, 46.9054, 56.2818, 71.107, 93.3109, 125.535, 175.686" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.17324, 6.00632, 7.59814, 10.6577, 16.6575, 28.5656, 52.3226", \
            "6.50836, 7.33713, 8.93734, 12.0282, 18.0529, 29.9888, 53.7614", \
            "8.35729, 9.58911, 11.6354, 14.8507, 20.9095, 32.865, 56.6574", \
            "10.7646, 12.5071, 15.3925, 19.9054, 26.7046, 38.6951, 62.4889", \
            "13.7237, 16.1899, 20.2995, 26.7369, 36.3417, 50.4058, 74.2648", \
            "15.6494, 18.6634, 23.6943, 31.614, 43.4625, 60.6597, 86.0632", \
            "17.0471, 20.5128, 26.3117, 35.4789, 49.226, 69.1546, 97.7487", \
            "18.9485, 23.1662, 30.2267, 41.4479, 58.3646, 82.9538, 117.965", \
            "20.1335, 24.9553, 33.0839, 45.9927, 65.5582, 94.1001, 134.738" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.20986, 6.757, 9.87165, 16.0974, 28.5558, 53.4799, 103.336", \
            "5.96866, 7.31624, 10.1774, 16.1638, 28.5636, 53.4792, 103.339", \
            "8.48359, 9.51203, 11.9839, 17.4548, 29.1413, 53.4954, 103.35", \
            "11.4261, 13.2707, 16.5291, 21.5512, 32.2102, 55.1758, 103.721", \
            "16.6042, 18.9328, 22.9605, 29.7288, 40.7409, 61.7777, 107.339", \
            "21.0854, 23.8841, 28.6274, 36.4022, 49.0789, 70.2013, 113.601", \
            "25.1824, 28.3311, 33.7168, 42.4275, 56.3584, 78.9948, 121.053", \
            "32.4889, 36.4014, 42.9105, 53.274, 69.545, 95.254, 138.069", \
            "39.142, 43.6122, 51.1479, 63.0208, 81.2945, 109.871, 155.482" \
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
            "0.791413, 0.796718, 0.804037, 0.813369, 0.822964, 0.831231, 0.837907", \
            "0.771785, 0.777323, 0.786177, 0.798902, 0.81266, 0.824393, 0.833392", \
            "0.758989, 0.762631, 0.76966, 0.782365, 0.799029, 0.814976, 0.827458", \
            "0.761318, 0.762031, 0.764553, 0.772087, 0.785899, 0.80336, 0.819467", \
            "0.790172, 0.787737, 0.784504, 0.78303, 0.786943, 0.797107, 0.811979", \
            "0.828113, 0.823639, 0.816726, 0.808414, 0.803564, 0.804414, 0.812565", \
            "0.86967, 0.863681, 0.853959, 0.840439, 0.827578, 0.819583, 0.819228", \
            "0.958304, 0.950035, 0.936015, 0.914711, 0.887968, 0.863532, 0.845642", \
            "1.05117, 1.04107, 1.02362, 0.996207, 0.958504, 0.918625, 0.88386" \
          );
        }
        fall_power (power_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0823744, -0.0769297, -0.07073, -0.0652123, -0.0612825, -0.0588885, -0.057559", \
            "-0.0945034, -0.0886018, -0.0807395, -0.0725331, -0.0658925, -0.0615108, -0.0589674", \
            "-0.104941, -0.100203, -0.0927263, -0.0830658, -0.0735108, -0.0662192, -0.0616153", \
            "-0.109898, -0.107135, -0.102143, -0.0940861, -0.0836523, -0.0735754, -0.066002", \
            "-0.102845, -0.102431, -0.101004, -0.0974456, -0.0906296, -0.0811216, -0.071762", \
            "-0.0856122, -0.0871762, -0.0887788, -0.0893204, -0.0871954, -0.0813876, -0.0734183", \
            "-0.0616952, -0.0652295, -0.0698825, -0.0745772, -0.0773792, -0.0763687, -0.0715772", \
            "0.000340774, -0.00722369, -0.018205, -0.0316746, -0.0450436, -0.0550509, -0.0595415", \
            "0.0754843, 0.0639313, 0.0465607, 0.0239795, -0.000692917, -0.0228767, -0.0386756" \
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
            "0.569336, 0.586242, 0.609022, 0.631833, 0.649029, 0.659437, 0.664673", \
            "0.547151, 0.559838, 0.58056, 0.60725, 0.632377, 0.650102, 0.660299", \
            "0.535948, 0.542688, 0.555947, 0.578325, 0.606946, 0.632927, 0.650417", \
            "0.541915, 0.543293, 0.547603, 0.558799, 0.580204, 0.608533, 0.633899", \
            "0.574579, 0.571453, 0.567823, 0.566016, 0.571106, 0.587847, 0.613052", \
            "0.614292, 0.608582, 0.600403, 0.591017, 0.584627, 0.588083, 0.60471", \
            "0.656763, 0.649132, 0.637585, 0.622608, 0.607483, 0.599383, 0.605343", \
            "0.74581, 0.735234, 0.718585, 0.695132, 0.666667, 0.639597, 0.624141", \
            "0.837864, 0.824984, 0.804334, 0.77427, 0.735379, 0.692848, 0.657924" \
          );
        }
        fall_power (power_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.105604, -0.0950776, -0.0828935, -0.0721474, -0.0646585, -0.0601752, -0.0577214", \
            "-0.123483, -0.113578, -0.0997828, -0.0849094, -0.0727519, -0.0647981, -0.0602011", \
            "-0.134932, -0.128388, -0.117138, -0.101511, -0.0852873, -0.0725954, -0.0646199", \
            "-0.132316, -0.130366, -0.125367, -0.115126, -0.0998497, -0.083896, -0.0714489", \
            "-0.10511, -0.108138, -0.111019, -0.111259, -0.105577, -0.0936209, -0.0799534", \
            "-0.0693103, -0.0756748, -0.0839683, -0.0920539, -0.0959329, -0.0921028, -0.0821657", \
            "-0.0298357, -0.0388409, -0.051518, -0.066112, -0.0784503, -0.0834201, -0.0795624", \
            "0.0547508, 0.0416065, 0.0218627, -0.00360852, -0.0306315, -0.0525661, -0.0637029", \
            "0.143496, 0.127116, 0.101703, 0.0671427, 0.027296, -0.0103334, -0.0374557" \
          );
        }
      }
    }
  }
}
