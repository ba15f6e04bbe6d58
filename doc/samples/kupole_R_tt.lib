/* written by kupole char --config signoff/ci.toml --driver INVx8_ASAP7_75t_R NAND2x1p5_ASAP7_75t_R (kupole/char/liberty.py) */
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
  lu_table_template (delay_template_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.184, 0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
  }
  lu_table_template (delay_template_9x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 47.9");
  }
  power_lut_template (power_template_9x10) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.184, 0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
  }
  power_lut_template (power_template_9x8) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 47.9");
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
      capacitance : 4.53975;
      rise_capacitance : 4.5396;
      fall_capacitance : 4.53975;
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
        cell_rise (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.184, 0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "3.43648, 3.55701, 5.1995, 6.70979, 9.80362, 15.8666, 27.8963, 51.8957, 99.8607, 195.773", \
            "4.47118, 4.65891, 6.71535, 8.21977, 11.3313, 17.4134, 29.4615, 53.477, 101.451, 197.368", \
            "5.81582, 6.08605, 9.06815, 11.129, 14.4576, 20.5636, 32.6284, 56.6568, 104.645, 200.57", \
            "7.57628, 7.96098, 12.2954, 15.291, 20.0343, 26.907, 39.0171, 63.0405, 111.051, 206.982", \
            "9.90134, 10.4332, 16.5929, 20.9683, 27.914, 37.7883, 51.7783, 75.9095, 123.879, 219.84", \
            "11.6103, 12.2496, 19.7191, 25.1157, 33.7899, 46.1366, 63.4001, 88.7604, 136.801, 232.681", \
            "13.0202, 13.7436, 22.2711, 28.4964, 38.5966, 53.0752, 73.2576, 101.516, 149.722, 245.663", \
            "15.3194, 16.1828, 26.4288, 33.9825, 46.393, 64.4404, 89.6957, 124.61, 175.478, 271.466", \
            "17.2091, 18.1919, 29.8414, 38.4728, 52.7503, 73.7388, 103.357, 144.171, 200.983, 297.349" \
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.184, 0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "2.46059, 2.61901, 5.48446, 8.63365, 15.435, 29.1088, 56.467, 111.196, 220.657, 439.583", \
            "3.83712, 3.93649, 6.30325, 9.15566, 15.6359, 29.1261, 56.4672, 111.198, 220.657, 439.583", \
            "5.5549, 5.81318, 8.77448, 11.1713, 17.0563, 29.7812, 56.5161, 111.206, 220.655, 439.587", \
            "8.12333, 8.50082, 12.8523, 16.0171, 21.3895, 32.9558, 58.2478, 111.507, 220.655, 439.595", \
            "12.0425, 12.5864, 18.8785, 23.3384, 30.6244, 41.8036, 64.8525, 115.122, 221.229, 439.632", \
            "15.2673, 15.9444, 23.7137, 29.2291, 38.1235, 51.3666, 73.4067, 121.284, 224.208, 439.668", \
            "18.1629, 18.9336, 27.8935, 34.3401, 44.6814, 59.7986, 82.7372, 128.697, 229.035, 440.747", \
            "23.3569, 24.2602, 35.2251, 43.1417, 55.9722, 74.4991, 101.481, 145.731, 241.385, 447.595", \
            "28.0371, 29.122, 41.686, 50.838, 65.7016, 87.274, 118.085, 164.353, 256.434, 456.365" \
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.184, 0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "3.22186, 3.33526, 4.76078, 6.02807, 8.60837, 13.666, 23.7077, 43.7486, 83.8075, 163.913", \
            "4.08818, 4.26191, 6.1899, 7.50874, 10.1158, 15.1879, 25.249, 45.3002, 85.3648, 165.474", \
            "5.27028, 5.5144, 8.2396, 10.1348, 13.1723, 18.2875, 28.3614, 48.419, 88.4929, 168.606", \
            "6.82411, 7.17004, 11.0748, 13.8008, 18.1465, 24.4458, 34.633, 54.681, 94.7719, 174.888", \
            "8.80021, 9.28574, 14.8551, 18.7955, 25.0922, 34.1134, 46.9397, 67.308, 107.364, 187.466", \
            "10.1592, 10.7522, 17.5716, 22.4356, 30.2556, 41.4824, 57.2853, 79.8612, 120.046, 200.06", \
            "11.2083, 11.8887, 19.7456, 25.3826, 34.4825, 47.5928, 66.0128, 91.9211, 132.638, 212.724", \
            "12.7872, 13.6075, 23.1782, 30.0876, 41.3156, 57.5903, 80.5307, 112.477, 157.799, 238.108", \
            "13.9469, 14.8862, 25.8615, 33.8377, 46.8246, 65.7621, 92.5457, 129.805, 181.875, 263.341" \
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.184, 0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "2.01223, 2.13499, 4.36352, 6.82475, 12.2241, 23.0677, 44.7844, 88.2303, 175.131, 348.935", \
            "3.13743, 3.30132, 5.20647, 7.41704, 12.4845, 23.0826, 44.7867, 88.2305, 175.134, 348.935", \
            "4.54044, 4.75276, 7.43492, 9.43273, 14.0086, 23.9494, 44.9691, 88.2308, 175.138, 348.94", \
            "6.92005, 7.22284, 10.7812, 13.4987, 18.2386, 27.2763, 46.9871, 88.7624, 175.177, 348.95", \
            "10.7806, 11.2165, 16.198, 19.842, 25.9857, 35.8523, 53.9325, 93.0698, 176.368, 348.975", \
            "14.0644, 14.6014, 20.774, 25.1828, 32.4854, 43.8478, 62.2617, 99.5749, 180.136, 349.759", \
            "17.0079, 17.6638, 24.861, 29.9472, 38.2931, 51.0099, 71.0022, 107.169, 185.319, 351.412", \
            "22.3644, 23.137, 32.1309, 38.4319, 48.6068, 63.7883, 86.8529, 124.033, 198.511, 359.314", \
            "27.2829, 28.184, 38.671, 46.0402, 57.8365, 75.2007, 101.125, 141.373, 213.855, 369.517" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.184, 0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "1.34991, 1.35822, 1.45246, 1.50241, 1.55114, 1.58423, 1.60271, 1.61047, 1.60985, 1.60013", \
            "1.33974, 1.34361, 1.4006, 1.44433, 1.50118, 1.55079, 1.58303, 1.59974, 1.60421, 1.59722", \
            "1.36071, 1.3611, 1.37964, 1.40369, 1.44842, 1.50386, 1.55168, 1.58126, 1.59419, 1.59203", \
            "1.43315, 1.43049, 1.41334, 1.41306, 1.42696, 1.46269, 1.51169, 1.55445, 1.57821, 1.58337", \
            "1.60383, 1.5981, 1.54408, 1.51712, 1.49021, 1.47916, 1.49444, 1.52876, 1.56055, 1.57236", \
            "1.78446, 1.77687, 1.6995, 1.65491, 1.59964, 1.5507, 1.5262, 1.53307, 1.55611, 1.56903", \
            "1.96918, 1.96026, 1.86523, 1.8069, 1.72899, 1.64831, 1.58614, 1.55958, 1.56254, 1.57362", \
            "2.34486, 2.33395, 2.21226, 2.13254, 2.01857, 1.88561, 1.75572, 1.65921, 1.61021, 1.59377", \
            "2.72524, 2.71282, 2.57079, 2.47427, 2.33144, 2.15534, 1.96641, 1.80141, 1.69063, 1.63345" \
          );
        }
        fall_power (power_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.184, 0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "-0.553537, -0.543538, -0.439113, -0.390777, -0.346981, -0.318628, -0.302391, -0.29372, -0.289251, -0.286997", \
            "-0.576075, -0.570738, -0.497616, -0.448568, -0.391864, -0.346817, -0.318453, -0.302372, -0.293822, -0.289427", \
            "-0.566072, -0.564824, -0.533, -0.499543, -0.446095, -0.389392, -0.344996, -0.317458, -0.301925, -0.293677", \
            "-0.50396, -0.506422, -0.516489, -0.50867, -0.481544, -0.434193, -0.381835, -0.340368, -0.314974, -0.300704", \
            "-0.34493, -0.351114, -0.406099, -0.428961, -0.444748, -0.438403, -0.406834, -0.365357, -0.330508, -0.309658", \
            "-0.171964, -0.180452, -0.264707, -0.309035, -0.356828, -0.388527, -0.390594, -0.366806, -0.336004, -0.312415", \
            "0.00703663, -0.00318024, -0.109918, -0.171532, -0.246139, -0.311435, -0.348465, -0.350308, -0.331681, -0.310446", \
            "0.374443, 0.361619, 0.220449, 0.131318, 0.0119871, -0.112117, -0.215787, -0.277656, -0.297743, -0.295438", \
            "0.748901, 0.734088, 0.566363, 0.4554, 0.298999, 0.123419, -0.0420267, -0.166743, -0.236294, -0.263991" \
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
      capacitance : 1.46942;
      rise_capacitance : 1.46942;
      fall_capacitance : 1.41963;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 1.50557;
      rise_capacitance : 1.50541;
      fall_capacitance : 1.50557;
    }
    pin (Y) {
      direction : output;
      function : "!A | !B";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      output_voltage : default_VDD_VSS_output;
      max_capacitance : 47.9;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 47.9");
          values ( \
            "7.2641, 8.23165, 10.1043, 13.744, 20.8804, 35.0214, 63.2024, 123.946", \
            "8.73006, 9.70043, 11.5858, 15.2462, 22.4116, 36.5793, 64.7795, 125.534", \
            "11.7854, 12.8209, 14.6991, 18.365, 25.5484, 39.7385, 67.9641, 128.736", \
            "16.403, 17.8856, 20.4568, 24.7099, 31.9344, 46.1493, 74.3754, 135.169", \
            "22.9643, 25.0899, 28.7966, 34.8767, 44.3221, 59.0544, 87.3096, 148.08", \
            "27.9844, 30.5949, 35.1849, 42.7371, 54.4324, 71.8263, 100.282, 161.061", \
            "32.2285, 35.2436, 40.5528, 49.34, 62.9937, 83.1884, 113.281, 174.085", \
            "39.4749, 43.105, 49.57, 60.3877, 77.3243, 102.438, 138.555, 200.091", \
            "45.7219, 49.896, 57.2703, 69.7018, 89.3707, 118.682, 160.71, 226.141" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 47.9");
          values ( \
            "7.87773, 9.8064, 13.6736, 21.4199, 36.9577, 68.0432, 130.202, 264.3", \
            "8.20993, 10.0324, 13.7725, 21.4445, 36.9702, 68.0497, 130.205, 264.301", \
            "10.041, 11.6756, 15.0915, 22.2746, 37.2221, 68.0697, 130.213, 264.306", \
            "14.5037, 16.2913, 19.308, 25.7701, 39.6111, 69.0099, 130.265, 264.323", \
            "21.2238, 23.6977, 27.955, 34.9408, 47.4368, 74.5556, 132.853, 264.386", \
            "26.5398, 29.6066, 34.8446, 43.358, 56.6993, 82.2272, 138.068, 266.146", \
            "31.0723, 34.6505, 40.7534, 50.6106, 65.8773, 90.9781, 144.631, 269.935", \
            "38.8711, 43.276, 50.8656, 63.0551, 81.6572, 109.606, 160.411, 280.345", \
            "45.5484, 50.7027, 59.4888, 73.7067, 95.2655, 127.337, 178.053, 293.555" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 47.9");
          values ( \
            "5.96388, 6.75668, 8.29527, 11.3112, 17.2798, 29.1692, 52.9161, 104.142", \
            "7.19318, 7.99575, 9.55215, 12.5954, 18.5889, 30.4903, 54.2464, 105.478", \
            "8.96501, 9.93469, 11.7168, 14.8652, 20.8889, 32.8267, 56.5934, 107.835", \
            "11.4723, 12.7271, 14.9335, 18.7306, 25.3071, 37.2957, 61.1109, 112.357", \
            "14.5037, 16.34, 19.4635, 24.521, 32.6122, 46.036, 70.0572, 121.351", \
            "16.2177, 18.5747, 22.5381, 28.8248, 38.4835, 53.6356, 78.9583, 130.374", \
            "17.2408, 20.0643, 24.7837, 32.2025, 43.3795, 60.2983, 87.4859, 139.346", \
            "18.1979, 21.8179, 27.8452, 37.2467, 51.2172, 71.607, 102.539, 157.201", \
            "18.4429, 22.7037, 29.8115, 40.901, 57.3351, 80.9844, 115.672, 174.396" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 47.9");
          values ( \
            "5.22643, 6.76813, 9.87561, 16.0963, 28.5557, 53.4797, 103.336, 210.926", \
            "5.48169, 6.9695, 9.98017, 16.1268, 28.5699, 53.4876, 103.335, 210.927", \
            "6.6787, 7.9896, 10.8455, 16.7856, 28.9121, 53.5161, 103.351, 210.934", \
            "8.79111, 10.4033, 13.4737, 19.0576, 30.6225, 54.6065, 103.638, 210.93", \
            "12.9448, 14.8483, 18.3639, 24.6507, 36.151, 58.6099, 106.055, 211.534", \
            "16.9641, 19.1587, 23.0903, 29.9627, 42.088, 64.2441, 110.044, 213.782", \
            "20.9288, 23.3675, 27.6469, 35.0811, 47.7847, 70.5688, 114.926, 216.638", \
            "28.7208, 31.5507, 36.4185, 44.7975, 58.7431, 82.7177, 126.679, 224.928", \
            "36.4278, 39.4444, 44.8411, 53.8902, 69.0274, 94.3942, 139.595, 234.57" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 47.9");
          values ( \
            "5.74061, 6.76888, 8.72861, 12.4473, 19.6242, 33.7549, 61.8656, 122.434", \
            "7.20589, 8.19247, 10.1273, 13.8687, 21.1038, 35.2929, 63.4452, 124.039", \
            "9.78366, 11.0778, 13.1839, 16.8871, 24.1408, 38.3837, 66.5962, 127.234", \
            "13.3367, 15.1899, 18.2405, 22.9956, 30.4199, 44.6914, 72.9282, 133.628", \
            "18.3016, 20.9712, 25.3919, 32.2485, 42.3933, 57.4917, 85.7765, 146.461", \
            "22.1052, 25.3751, 30.8307, 39.3595, 51.9582, 70.0712, 98.6769, 159.403", \
            "25.3456, 29.0962, 35.3959, 45.3143, 60.0364, 81.107, 111.606, 172.392", \
            "30.9024, 35.4274, 43.0711, 55.2512, 73.532, 99.7561, 136.668, 198.341", \
            "35.7284, 40.8823, 49.6245, 63.6129, 84.8381, 115.488, 158.483, 224.325" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 47.9");
          values ( \
            "5.757, 7.67729, 11.5219, 19.2198, 34.623, 65.4382, 127.072, 260.08", \
            "6.31078, 8.02665, 11.6382, 19.2323, 34.6285, 65.4426, 127.073, 260.082", \
            "8.63003, 10.0556, 13.2263, 20.1386, 34.8776, 65.4649, 127.075, 260.085", \
            "12.9555, 14.8704, 17.9198, 23.9419, 37.421, 66.4556, 127.087, 260.088", \
            "18.9811, 21.7342, 26.2765, 33.5472, 45.5601, 72.1398, 129.789, 260.232", \
            "23.7314, 27.148, 32.804, 41.6915, 55.1115, 79.9379, 134.927, 262.107", \
            "27.8636, 31.8251, 38.4231, 48.7191, 64.2097, 88.9147, 141.671, 265.768", \
            "35.0231, 39.8849, 48.0062, 60.7933, 79.8055, 107.876, 157.723, 276.113", \
            "41.3471, 46.8851, 56.2962, 71.1552, 93.3211, 125.584, 175.493, 289.554" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 47.9");
          values ( \
            "5.17324, 6.00631, 7.59814, 10.6577, 16.6575, 28.5656, 52.3226, 103.554", \
            "6.50836, 7.33713, 8.93732, 12.0282, 18.0529, 29.9888, 53.7614, 105.002", \
            "8.35729, 9.589, 11.6353, 14.851, 20.9104, 32.865, 56.6574, 107.913", \
            "10.7646, 12.5083, 15.3941, 19.9065, 26.7043, 38.6973, 62.4716, 113.754", \
            "13.7237, 16.1922, 20.3012, 26.736, 36.3444, 50.4058, 74.258, 125.465", \
            "15.6494, 18.6589, 23.6924, 31.6136, 43.4633, 60.6542, 86.0654, 137.289", \
            "17.0471, 20.5096, 26.3124, 35.4761, 49.2253, 69.1515, 97.7513, 149.143", \
            "18.9485, 23.1579, 30.2321, 41.448, 58.3722, 82.9554, 117.98, 172.84", \
            "20.1335, 24.9581, 33.0854, 46.0005, 65.5568, 94.1024, 134.72, 196.339" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 47.9");
          values ( \
            "5.20986, 6.75702, 9.87163, 16.0974, 28.5558, 53.4799, 103.336, 210.926", \
            "5.96866, 7.31599, 10.1772, 16.1639, 28.5636, 53.4792, 103.339, 210.928", \
            "8.48359, 9.51189, 11.9824, 17.4572, 29.1376, 53.4954, 103.35, 210.933", \
            "11.4261, 13.2704, 16.5367, 21.5459, 32.1991, 55.1857, 103.628, 210.961", \
            "16.6042, 18.9444, 22.9632, 29.7296, 40.7287, 61.7842, 107.382, 211.644", \
            "21.0854, 23.9008, 28.618, 36.3982, 49.1052, 70.1521, 113.538, 214.675", \
            "25.1824, 28.3726, 33.7377, 42.4194, 56.4006, 78.9935, 121.057, 219.082", \
            "32.4889, 36.3654, 42.8807, 53.2553, 69.5412, 95.2782, 137.906, 231.669", \
            "39.142, 43.585, 51.1342, 63.0119, 81.2822, 109.83, 155.421, 246.557" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 47.9");
          values ( \
            "0.791413, 0.796718, 0.804037, 0.813369, 0.822964, 0.831231, 0.837907, 0.843213", \
            "0.771785, 0.777324, 0.786177, 0.798946, 0.81266, 0.824393, 0.833392, 0.840109", \
            "0.758989, 0.762631, 0.769583, 0.782362, 0.799027, 0.814976, 0.827458, 0.83658", \
            "0.761318, 0.762067, 0.76455, 0.772088, 0.785892, 0.803359, 0.819466, 0.831786", \
            "0.790172, 0.787737, 0.784503, 0.783031, 0.786926, 0.797097, 0.811927, 0.826509", \
            "0.828113, 0.823633, 0.816725, 0.808406, 0.803555, 0.804382, 0.812502, 0.825408", \
            "0.86967, 0.86368, 0.85396, 0.840436, 0.82756, 0.819549, 0.81919, 0.827005", \
            "0.958304, 0.950034, 0.936014, 0.91471, 0.887945, 0.863482, 0.845542, 0.838798", \
            "1.05117, 1.04107, 1.02362, 0.996201, 0.958491, 0.918674, 0.883703, 0.859727" \
          );
        }
        fall_power (power_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 47.9");
          values ( \
            "-0.0823744, -0.0769297, -0.07073, -0.0652123, -0.0612825, -0.0588885, -0.057559, -0.0568355", \
            "-0.0945034, -0.0886018, -0.0807394, -0.072533, -0.0658925, -0.0615108, -0.0589674, -0.0575424", \
            "-0.104941, -0.100203, -0.0927264, -0.0830664, -0.0735119, -0.0662192, -0.0616153, -0.0589056", \
            "-0.109898, -0.107135, -0.102143, -0.0940868, -0.0836181, -0.0735654, -0.066033, -0.0612869", \
            "-0.102845, -0.102431, -0.101005, -0.0974468, -0.0906351, -0.0811219, -0.0717432, -0.064333", \
            "-0.0856122, -0.0871761, -0.0887795, -0.089321, -0.0871972, -0.0813945, -0.073415, -0.0660096", \
            "-0.0616952, -0.0652296, -0.0698841, -0.0745787, -0.0773855, -0.0763758, -0.071611, -0.0654639", \
            "0.000340774, -0.00722428, -0.018207, -0.0316728, -0.0450488, -0.055068, -0.0595673, -0.0593543", \
            "0.0754843, 0.0639314, 0.0465603, 0.0239779, -0.000698936, -0.02289, -0.0387203, -0.047454" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 47.9");
          values ( \
            "0.569336, 0.586242, 0.609023, 0.631833, 0.649029, 0.659437, 0.664673, 0.666338", \
            "0.547151, 0.559855, 0.580559, 0.607248, 0.632377, 0.650102, 0.660299, 0.664949", \
            "0.535948, 0.542681, 0.555946, 0.578322, 0.606942, 0.632927, 0.650417, 0.660146", \
            "0.541915, 0.543293, 0.547664, 0.558799, 0.580199, 0.608507, 0.633896, 0.650796", \
            "0.574579, 0.571452, 0.567822, 0.566043, 0.571095, 0.587821, 0.612999, 0.636794", \
            "0.614292, 0.608582, 0.600401, 0.591011, 0.584615, 0.588047, 0.604642, 0.628326", \
            "0.656763, 0.649131, 0.63759, 0.622601, 0.607472, 0.599345, 0.605252, 0.623809", \
            "0.74581, 0.735233, 0.718582, 0.695124, 0.666644, 0.639541, 0.624013, 0.626407", \
            "0.837864, 0.824983, 0.804321, 0.774262, 0.735361, 0.692796, 0.657767, 0.640908" \
          );
        }
        fall_power (power_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 47.9");
          values ( \
            "-0.105604, -0.0950775, -0.0828935, -0.0721474, -0.0646585, -0.0601752, -0.0577214, -0.0563924", \
            "-0.123483, -0.113578, -0.0997829, -0.0849093, -0.0727519, -0.0647981, -0.0602011, -0.0576352", \
            "-0.134932, -0.128388, -0.117139, -0.101513, -0.0852884, -0.0725954, -0.0646199, -0.0599092", \
            "-0.132316, -0.130365, -0.125367, -0.115127, -0.0998555, -0.0838988, -0.071551, -0.063712", \
            "-0.10511, -0.108139, -0.111019, -0.111263, -0.105583, -0.0936312, -0.0799773, -0.0686546", \
            "-0.0693103, -0.0756749, -0.0839701, -0.0920566, -0.0959411, -0.0921205, -0.0822104, -0.0710555", \
            "-0.0298357, -0.0388408, -0.05152, -0.0661152, -0.0784558, -0.0834415, -0.0796322, -0.0710627", \
            "0.0547508, 0.0416063, 0.0218605, -0.00361197, -0.0306433, -0.0525973, -0.0637738, -0.0646789", \
            "0.143496, 0.127115, 0.101701, 0.0671363, 0.0272808, -0.0103707, -0.0375477, -0.0512189" \
          );
        }
      }
    }
  }
}
