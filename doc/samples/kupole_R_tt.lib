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
      capacitance : 4.53878;
      rise_capacitance : 4.53878;
      fall_capacitance : 4.53876;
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
            "3.55689, 5.19939, 6.70991, 9.80351, 15.8666, 27.8962, 51.8956, 99.8606, 195.773", \
            "4.65888, 6.71533, 8.22155, 11.3302, 17.4132, 29.4613, 53.4768, 101.45, 197.368", \
            "6.08608, 9.06829, 11.1291, 14.4574, 20.5628, 32.628, 56.6565, 104.645, 200.57", \
            "7.96098, 12.2944, 15.2907, 20.0344, 26.9072, 39.0176, 63.0397, 111.05, 206.981", \
            "10.4325, 16.5943, 20.9694, 27.9155, 37.7855, 51.7789, 75.909, 123.9, 219.838", \
            "12.2488, 19.7178, 25.1151, 33.7882, 46.1342, 63.4012, 88.761, 136.799, 232.679", \
            "13.7436, 22.272, 28.4976, 38.5941, 53.0766, 73.2538, 101.517, 149.728, 245.665", \
            "16.184, 26.4319, 33.9817, 46.3945, 64.4447, 89.6959, 124.61, 175.472, 271.464", \
            "18.1907, 29.8406, 38.4712, 52.7486, 73.7462, 103.353, 144.177, 200.984, 297.352" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "2.61938, 5.48429, 8.63271, 15.435, 29.1088, 56.467, 111.196, 220.657, 439.583", \
            "3.93583, 6.30397, 9.15527, 15.6172, 29.1261, 56.4672, 111.198, 220.657, 439.583", \
            "5.81383, 8.7729, 11.1816, 17.0631, 29.8074, 56.5119, 111.206, 220.655, 439.587", \
            "8.50539, 12.8545, 16.0292, 21.3901, 32.9771, 58.2766, 111.455, 220.655, 439.595", \
            "12.5853, 18.882, 23.3369, 30.6207, 41.8262, 64.892, 115.151, 221.545, 439.574", \
            "15.9318, 23.7035, 29.2399, 38.1119, 51.3821, 73.4169, 121.302, 224.505, 439.669", \
            "18.9398, 27.9027, 34.3365, 44.6609, 59.8154, 82.7003, 128.689, 228.885, 440.835", \
            "24.2918, 35.2148, 43.1553, 55.9588, 74.5036, 101.438, 145.802, 241.454, 447.537", \
            "29.1111, 41.6989, 50.8231, 65.6903, 87.2787, 118.119, 164.45, 256.231, 456.652" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "3.33524, 4.7608, 6.02803, 8.60829, 13.6659, 23.7077, 43.7486, 83.8074, 163.913", \
            "4.26212, 6.18989, 7.50872, 10.1157, 15.188, 25.2489, 45.3001, 85.3648, 165.473", \
            "5.51443, 8.23985, 10.1342, 13.1723, 18.2871, 28.3619, 48.4188, 88.4927, 168.606", \
            "7.16982, 11.0739, 13.8026, 18.148, 24.4462, 34.6333, 54.6814, 94.7715, 174.888", \
            "9.28746, 14.8533, 18.7938, 25.0916, 34.1149, 46.9414, 67.3063, 107.368, 187.476", \
            "10.7515, 17.5702, 22.4368, 30.255, 41.4805, 57.2922, 79.8625, 120.049, 200.054", \
            "11.8878, 19.7478, 25.3822, 34.4834, 47.5948, 66.0229, 91.917, 132.636, 212.759", \
            "13.607, 23.1764, 30.0851, 41.3163, 57.5861, 80.5206, 112.466, 157.8, 238.109", \
            "14.8841, 25.8622, 33.8368, 46.8243, 65.7569, 92.5423, 129.797, 181.867, 263.341" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "2.13482, 4.36251, 6.82645, 12.2241, 23.0677, 44.7844, 88.2303, 175.132, 348.935", \
            "3.30114, 5.20558, 7.4144, 12.4797, 23.0831, 44.7867, 88.2305, 175.134, 348.935", \
            "4.75307, 7.43227, 9.4341, 14.006, 23.9644, 45.0091, 88.2308, 175.138, 348.94", \
            "7.22134, 10.7829, 13.492, 18.2462, 27.2698, 46.9908, 88.8136, 175.177, 348.95", \
            "11.2157, 16.2098, 19.8321, 25.9973, 35.8544, 53.9229, 93.0644, 176.254, 349.028", \
            "14.6082, 20.7679, 25.1835, 32.5023, 43.8405, 62.2471, 99.5407, 180.155, 349.614", \
            "17.6587, 24.8583, 29.9383, 38.3118, 51.0028, 71.0214, 107.18, 185.211, 351.621", \
            "23.167, 32.1382, 38.452, 48.631, 63.7779, 86.8579, 124.059, 198.461, 359.333", \
            "28.2141, 38.6918, 46.0397, 57.8393, 75.1959, 101.111, 141.287, 213.736, 369.551" \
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
            "1.3582, 1.4524, 1.50228, 1.55096, 1.58406, 1.60255, 1.61032, 1.60969, 1.59998", \
            "1.34359, 1.40057, 1.4443, 1.50114, 1.55054, 1.5828, 1.59952, 1.604, 1.59701", \
            "1.3611, 1.37967, 1.40357, 1.44835, 1.50369, 1.55136, 1.58095, 1.59389, 1.59173", \
            "1.43049, 1.41333, 1.41304, 1.42701, 1.4626, 1.51148, 1.55407, 1.57783, 1.583", \
            "1.5981, 1.54407, 1.51711, 1.49019, 1.47912, 1.49434, 1.52849, 1.56006, 1.57193", \
            "1.77688, 1.6995, 1.6549, 1.59963, 1.55067, 1.52613, 1.53289, 1.55596, 1.56885", \
            "1.96026, 1.86522, 1.80689, 1.72898, 1.64829, 1.58609, 1.55945, 1.56347, 1.57353", \
            "2.33395, 2.21226, 2.13253, 2.01857, 1.88557, 1.75568, 1.65913, 1.61014, 1.59369", \
            "2.71285, 2.57078, 2.47427, 2.33143, 2.15533, 1.96638, 1.80135, 1.69058, 1.63338" \
          );
        }
        fall_power (power_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
            "-0.543512, -0.439017, -0.390578, -0.346503, -0.318148, -0.301902, -0.293226, -0.288753, -0.286497", \
            "-0.57072, -0.497558, -0.448455, -0.391596, -0.346142, -0.317681, -0.301595, -0.293041, -0.288645", \
            "-0.564809, -0.532962, -0.499474, -0.445943, -0.389014, -0.344651, -0.316348, -0.300813, -0.292563", \
            "-0.506406, -0.516482, -0.508623, -0.481451, -0.433981, -0.381325, -0.339084, -0.313506, -0.299237", \
            "-0.351099, -0.406075, -0.428923, -0.444683, -0.438274, -0.406548, -0.364695, -0.329608, -0.308526", \
            "-0.180422, -0.264678, -0.308997, -0.356772, -0.388424, -0.390384, -0.366342, -0.335525, -0.311887", \
            "-0.00315811, -0.109886, -0.171494, -0.246085, -0.311345, -0.348292, -0.349937, -0.331236, -0.309824", \
            "0.361655, 0.220486, 0.131359, 0.0120406, -0.112038, -0.215649, -0.277386, -0.297437, -0.295133", \
            "0.73413, 0.566406, 0.455446, 0.299055, 0.123489, -0.041906, -0.166523, -0.236114, -0.263798" \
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
      capacitance : 1.46886;
      rise_capacitance : 1.46886;
      fall_capacitance : 1.41769;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 1.50484;
      rise_capacitance : 1.50481;
      fall_capacitance : 1.50484;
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
            "7.26411, 8.23172, 10.1041, 13.7439, 20.8803, 35.0213, 63.2023", \
            "8.73006, 9.70041, 11.5859, 15.2458, 22.4113, 36.5791, 64.7793", \
            "11.7835, 12.8208, 14.699, 18.3652, 25.548, 39.7381, 67.9637", \
            "16.4054, 17.8813, 20.4588, 24.7121, 31.9343, 46.1487, 74.3747", \
            "22.9691, 25.091, 28.7964, 34.8777, 44.3159, 59.0578, 87.3178", \
            "27.9791, 30.5977, 35.1836, 42.7317, 54.4253, 71.8196, 100.284", \
            "32.2246, 35.2376, 40.5575, 49.343, 62.9954, 83.1881, 113.272", \
            "39.4624, 43.1163, 49.5804, 60.3906, 77.3214, 102.437, 138.548", \
            "45.7282, 49.8772, 57.2631, 69.7016, 89.3645, 118.686, 160.702" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.87763, 9.80634, 13.6736, 21.4199, 36.9577, 68.0432, 130.202", \
            "8.20547, 10.0359, 13.7714, 21.4438, 36.9702, 68.0497, 130.205", \
            "10.0393, 11.6803, 15.1023, 22.2659, 37.2539, 68.0697, 130.213", \
            "14.5096, 16.2922, 19.3061, 25.7555, 39.6281, 69.0796, 130.265", \
            "21.2209, 23.6714, 27.9522, 34.9363, 47.3896, 74.5888, 132.913", \
            "26.5408, 29.5939, 34.8331, 43.3434, 56.7173, 82.2142, 137.968", \
            "31.0925, 34.6683, 40.7795, 50.6354, 65.8231, 90.9801, 144.519", \
            "38.835, 43.2462, 50.8354, 62.9969, 81.6843, 109.572, 160.259", \
            "45.5506, 50.721, 59.4583, 73.6486, 95.3067, 127.423, 178.046" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.96391, 6.75666, 8.29388, 11.3086, 17.2772, 29.1666, 52.9135", \
            "7.19322, 7.99572, 9.55214, 12.596, 18.5935, 30.4949, 54.2528", \
            "8.96523, 9.93577, 11.7152, 14.865, 20.8882, 32.8262, 56.6092", \
            "11.4723, 12.7261, 14.9332, 18.7291, 25.3064, 37.2992, 61.1064", \
            "14.5031, 16.3404, 19.4633, 24.5213, 32.6126, 46.0343, 70.0516", \
            "16.2158, 18.5747, 22.538, 28.8248, 38.4814, 53.6363, 78.9597", \
            "17.2398, 20.064, 24.7836, 32.2009, 43.3825, 60.299, 87.4915", \
            "18.1973, 21.8207, 27.8455, 37.246, 51.2147, 71.6118, 102.541", \
            "18.4396, 22.708, 29.8109, 40.8997, 57.3301, 80.9818, 115.666" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.22643, 6.76796, 9.8757, 16.0964, 28.5557, 53.4797, 103.336", \
            "5.48142, 6.97006, 9.98289, 16.1265, 28.5698, 53.4877, 103.335", \
            "6.68089, 7.98981, 10.8427, 16.7796, 28.9146, 53.5163, 103.335", \
            "8.79459, 10.402, 13.4772, 19.0637, 30.6193, 54.621, 103.696", \
            "12.9419, 14.8671, 18.3503, 24.6631, 36.1445, 58.6726, 106.155", \
            "16.9697, 19.175, 23.0976, 29.9644, 42.0725, 64.2528, 109.928", \
            "20.9219, 23.3645, 27.6615, 35.0522, 47.7972, 70.5992, 114.84", \
            "28.7365, 31.509, 36.4601, 44.783, 58.7419, 82.7203, 126.694", \
            "36.4185, 39.4687, 44.8276, 53.9394, 69.0399, 94.485, 139.472" \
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
            "5.74064, 6.76876, 8.72861, 12.4471, 19.624, 33.7548, 61.8655", \
            "7.20575, 8.19306, 10.1275, 13.8689, 21.1035, 35.2927, 63.445", \
            "9.7838, 11.0778, 13.184, 16.8874, 24.1422, 38.3833, 66.5958", \
            "13.3367, 15.1894, 18.2417, 22.9947, 30.4198, 44.6861, 72.9274", \
            "18.3012, 20.9729, 25.3912, 32.2494, 42.3926, 57.492, 85.7875", \
            "22.1073, 25.3738, 30.8329, 39.3555, 51.9568, 70.0665, 98.6913", \
            "25.3471, 29.0953, 35.3951, 45.315, 60.0396, 81.1057, 111.605", \
            "30.9012, 35.4245, 43.0717, 55.2502, 73.541, 99.7589, 136.667", \
            "35.7258, 40.8793, 49.6206, 63.6147, 84.8372, 115.478, 158.494" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.75693, 7.67735, 11.522, 19.2198, 34.623, 65.4382, 127.072", \
            "6.31451, 8.02191, 11.6383, 19.232, 34.6285, 65.4427, 127.073", \
            "8.63229, 10.0547, 13.225, 20.1361, 34.8923, 65.4649, 127.075", \
            "12.9547, 14.8734, 17.9157, 23.9479, 37.3928, 66.432, 127.087", \
            "18.971, 21.7175, 26.2684, 33.5458, 45.571, 72.1333, 129.612", \
            "23.7451, 27.164, 32.8164, 41.6843, 55.1411, 79.9916, 134.814", \
            "27.8388, 31.8042, 38.4147, 48.7477, 64.1971, 88.8596, 141.746", \
            "35.0115, 39.8782, 47.9746, 60.7811, 79.7954, 107.884, 157.694", \
            "41.3537, 46.8879, 56.2952, 71.1485, 93.3247, 125.592, 175.689" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.17322, 6.00631, 7.59818, 10.6576, 16.6575, 28.5655, 52.3226", \
            "6.50844, 7.33709, 8.93733, 12.0281, 18.0528, 29.9887, 53.7613", \
            "8.35705, 9.58954, 11.6357, 14.8507, 20.9095, 32.8647, 56.6572", \
            "10.7648, 12.5068, 15.3931, 19.9066, 26.705, 38.6946, 62.4711", \
            "13.7234, 16.1904, 20.3005, 26.7337, 36.349, 50.4058, 74.2653", \
            "15.6482, 18.6612, 23.6964, 31.6131, 43.4654, 60.6507, 86.0482", \
            "17.0468, 20.5105, 26.3142, 35.4749, 49.2239, 69.1531, 97.7567", \
            "18.9497, 23.1613, 30.2296, 41.4421, 58.3617, 82.9658, 117.975", \
            "20.138, 24.9558, 33.0871, 45.9983, 65.5668, 94.0914, 134.702" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.20987, 6.75709, 9.87161, 16.0974, 28.5558, 53.4799, 103.336", \
            "5.967, 7.31846, 10.1746, 16.1597, 28.5636, 53.4792, 103.339", \
            "8.48351, 9.51128, 11.9877, 17.4452, 29.1231, 53.4952, 103.35", \
            "11.431, 13.2643, 16.518, 21.5536, 32.2038, 55.2011, 103.578", \
            "16.6118, 18.9431, 22.9739, 29.7417, 40.7371, 61.7457, 107.432", \
            "21.0946, 23.8983, 28.6214, 36.3741, 49.1122, 70.205, 113.635", \
            "25.1618, 28.3481, 33.7012, 42.4018, 56.3634, 79.0169, 121.076", \
            "32.4743, 36.3909, 42.8931, 53.2944, 69.5535, 95.272, 138.034", \
            "39.1191, 43.597, 51.1525, 63.0016, 81.3465, 109.863, 155.434" \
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
            "0.791365, 0.796652, 0.803954, 0.813286, 0.822883, 0.831153, 0.83783", \
            "0.771695, 0.777289, 0.786124, 0.798862, 0.812561, 0.824297, 0.833299", \
            "0.758973, 0.762611, 0.76963, 0.782317, 0.798942, 0.814868, 0.827353", \
            "0.761307, 0.762055, 0.764536, 0.77206, 0.785853, 0.803276, 0.819356", \
            "0.790164, 0.787729, 0.784493, 0.783015, 0.786939, 0.797063, 0.811895", \
            "0.828105, 0.823633, 0.816683, 0.808401, 0.803546, 0.804382, 0.812503", \
            "0.869677, 0.86367, 0.85395, 0.84043, 0.827479, 0.819555, 0.819221", \
            "0.95829, 0.95, 0.936005, 0.914702, 0.887955, 0.863511, 0.845608", \
            "1.05117, 1.04107, 1.02361, 0.996201, 0.958493, 0.918706, 0.883862" \
          );
        }
        fall_power (power_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0823108, -0.07684, -0.0707302, -0.0649782, -0.0610477, -0.0586529, -0.0573229", \
            "-0.0944665, -0.0885488, -0.0806483, -0.0723631, -0.0655724, -0.0611924, -0.0589827", \
            "-0.104918, -0.100171, -0.0926741, -0.0829676, -0.0733256, -0.0658616, -0.0614092", \
            "-0.10988, -0.107112, -0.102109, -0.0940305, -0.0835513, -0.0733753, -0.0656523", \
            "-0.102845, -0.102412, -0.100981, -0.0974473, -0.0905706, -0.0809947, -0.0715628", \
            "-0.0855968, -0.0871582, -0.0887579, -0.0892936, -0.0871498, -0.0813115, -0.0732753", \
            "-0.0616792, -0.0652211, -0.0698573, -0.0745515, -0.0773413, -0.0763079, -0.0714988", \
            "0.000358016, -0.00720749, -0.0181864, -0.031653, -0.0450303, -0.055004, -0.0594426", \
            "0.0754989, 0.0639461, 0.0465793, 0.0239838, -0.000665633, -0.0228678, -0.0386157" \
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
            "0.569301, 0.586192, 0.608937, 0.631745, 0.648943, 0.659353, 0.664592", \
            "0.547101, 0.559863, 0.580517, 0.607169, 0.632272, 0.650003, 0.660205", \
            "0.535937, 0.542684, 0.555924, 0.578285, 0.606865, 0.632815, 0.650311", \
            "0.541906, 0.543283, 0.547651, 0.558776, 0.580163, 0.608452, 0.633782", \
            "0.574555, 0.571445, 0.567814, 0.566032, 0.571082, 0.587684, 0.612793", \
            "0.614285, 0.608576, 0.600395, 0.591005, 0.58461, 0.58805, 0.604649", \
            "0.656759, 0.649126, 0.637585, 0.622598, 0.607468, 0.599362, 0.605136", \
            "0.745805, 0.735228, 0.718578, 0.695125, 0.666656, 0.639579, 0.62411", \
            "0.837859, 0.824977, 0.804329, 0.774261, 0.73537, 0.692833, 0.657909" \
          );
        }
        fall_power (power_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.10554, -0.0949841, -0.0827351, -0.0719266, -0.0644359, -0.059951, -0.0574962", \
            "-0.123446, -0.113525, -0.0996952, -0.084748, -0.0724614, -0.0645085, -0.0599112", \
            "-0.134922, -0.128356, -0.117088, -0.10142, -0.0851066, -0.0722481, -0.0642747", \
            "-0.132317, -0.130342, -0.125334, -0.115071, -0.0997493, -0.0837098, -0.0711737", \
            "-0.105094, -0.10812, -0.110996, -0.111224, -0.105548, -0.0935147, -0.0797566", \
            "-0.0692935, -0.0756568, -0.0839469, -0.0920242, -0.0958872, -0.0920237, -0.0820027", \
            "-0.02982, -0.0388231, -0.0514987, -0.0660854, -0.0784097, -0.0833537, -0.0794608", \
            "0.0547686, 0.0416251, 0.0218822, -0.00358349, -0.0305989, -0.0525151, -0.0636118", \
            "0.143512, 0.127133, 0.101722, 0.0671678, 0.0273279, -0.0102901, -0.0373668" \
          );
        }
      }
    }
  }
}
