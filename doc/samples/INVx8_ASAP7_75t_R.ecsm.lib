/* written by kupole excerpt --cell INVx8_ASAP7_75t_R --output doc/samples/INVx8_ASAP7_75t_R.ecsm.lib from kupole_R_tt.ecsm.lib, itself written by kupole char --config signoff/ci.toml --cells INVx8_ASAP7_75t_R (kupole/char/ecsm.py) */
library (kupole_R_tt_ecsm) {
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
  /* ecsm_waveform_set, in each rise_transition and fall_transition: index_1 holds the fractions of
     the swing that the output has travelled, fraction f at f VDD on a rise and (1 - f) VDD on a fall;
     values holds, for each point of the transition table (slews outer, loads
     inner), the time in the time unit from the input's delay threshold to the output's crossing of
     each fraction. kupole_holding_resistance holds, for each point, the resistance in the pulling
     resistance unit that holds the output to its rail beyond the last fraction: the output's
     small-signal resistance at that rail, by ngspice's tf at the operating point of the inputs after
     the edge with the output free, of the side state whose run the point holds.
     kupole_driver, beside the set of a timing group that has a driver model, one group a slew of that
     model: the current that the cell delivers into its output held at a level during the input edge,
     less an output capacitance C_o(v) times dv/dt. input_edge and output_edge name the edges of the
     arc; supply_voltage is VDD in the voltage unit; input_slew and input_ramp are in the time unit, and
     ramp_share is the slew's share of the ramp; output_levels holds the held levels in the voltage unit
     and sample_times the times in the time unit from the start of the input's ramp; output_current holds
     a row a level of the current into the output in the current unit, one value a time;
     output_capacitance holds the coefficients of C_o in the capacitance unit, a polynomial in
     v / supply_voltage, lowest power first, held at its values at 0 and VDD beyond them. */
  define_group (ecsm_waveform_set, rise_transition);
  define_group (ecsm_waveform_set, fall_transition);
  define (index_1, ecsm_waveform_set, string);
  define (values, ecsm_waveform_set, string);
  define (kupole_holding_resistance, ecsm_waveform_set, string);
  define_group (kupole_driver, rise_transition);
  define_group (kupole_driver, fall_transition);
  define (input_edge, kupole_driver, string);
  define (output_edge, kupole_driver, string);
  define (supply_voltage, kupole_driver, string);
  define (ramp_share, kupole_driver, string);
  define (input_slew, kupole_driver, string);
  define (input_ramp, kupole_driver, string);
  define (output_levels, kupole_driver, string);
  define (sample_times, kupole_driver, string);
  define (output_current, kupole_driver, string);
  define (output_capacitance, kupole_driver, string);
  lu_table_template (ecsm_template_16) {
    variable_1 : normalized_voltage;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 0.995, 0.999");
  }
  lu_table_template (delay_template_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.184, 0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
  }
  power_lut_template (power_template_9x10) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.184, 0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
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
          ecsm_waveform_set (ecsm_template_16) {
            index_1 : "0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 0.995, 0.999";
            values : \
              "2.08696, 2.20839, 2.38895, 2.70023, 2.97471, 3.22231, 3.43648, 3.66327, 3.92783, 4.27836, 4.84954, 5.41008, 6.15319, 6.71685, 7.27649, 8.58296, \
              2.14884, 2.27662, 2.46593, 2.79408, 3.08319, 3.32854, 3.55701, 3.80366, 4.09265, 4.47233, 5.08494, 5.68791, 6.4794, 7.0753, 7.67405, 9.05977, \
              2.68137, 2.90211, 3.21811, 3.70784, 4.17963, 4.6717, 5.1995, 5.78343, 6.46277, 7.33458, 8.70257, 10.0001, 11.6856, 12.9451, 14.2029, 17.1168, \
              2.93814, 3.23093, 3.6178, 4.34408, 5.08624, 5.86954, 6.70979, 7.639, 8.71748, 10.0945, 12.2514, 14.292, 16.9412, 18.9302, 20.9111, 25.4966, \
              3.22734, 3.64256, 4.2794, 5.55749, 6.89005, 8.29512, 9.80362, 11.4692, 13.4012, 15.8648, 19.7144, 23.3804, 28.1298, 31.6839, 35.2292, 43.444, \
              3.55716, 4.27113, 5.44452, 7.85348, 10.3678, 13.0209, 15.8666, 19.0077, 22.6514, 27.2894, 34.5533, 41.4711, 50.4317, 57.152, 63.8571, 79.3891, \
              4.04922, 5.39869, 7.67301, 12.3477, 17.2262, 22.3738, 27.8963, 33.9894, 41.0526, 50.0475, 64.14, 77.5751, 94.9786, 108.037, 121.055, 151.229, \
              4.93846, 7.59022, 12.0685, 21.2741, 30.8822, 41.0194, 51.8957, 63.8933, 77.798, 95.5061, 123.264, 149.732, 184.026, 209.761, 235.418, 294.882, \
              6.67692, 11.9389, 20.8254, 39.0929, 58.1603, 78.2776, 99.8607, 123.668, 151.258, 186.393, 241.482, 294.021, 362.101, 413.189, 464.124, 582.174, \
              10.1361, 20.6185, 38.3216, 74.7132, 112.699, 152.776, 195.773, 243.2, 298.16, 368.152, 477.905, 582.586, 718.238, 820.033, 921.525, 1156.75, \
              2.08332, 2.35032, 2.7059, 3.25839, 3.70766, 4.10281, 4.47118, 4.83653, 5.23522, 5.74507, 6.54302, 7.12049, 7.86378, 8.42581, 8.98737, 10.2909, \
              2.16318, 2.44139, 2.81177, 3.39063, 3.8598, 4.27287, 4.65891, 5.04294, 5.46324, 5.99866, 6.74826, 7.35616, 8.14701, 8.74503, 9.34204, 10.727, \
              2.94888, 3.36194, 3.9214, 4.78461, 5.49545, 6.13294, 6.71535, 7.30639, 7.98596, 8.85996, 10.2247, 11.5264, 13.2102, 14.4721, 15.7301, 18.6419, \
              3.39169, 3.91451, 4.60809, 5.69838, 6.58364, 7.37998, 8.21977, 9.14889, 10.2289, 11.6037, 13.7638, 15.8052, 18.4582, 20.4429, 22.4189, 27.0082, \
              3.92307, 4.66766, 5.61525, 7.07897, 8.41473, 9.82204, 11.3313, 12.9988, 14.9317, 17.3951, 21.2512, 24.8999, 29.6486, 33.2001, 36.7523, 44.9638, \
              4.50085, 5.61925, 6.97972, 9.39351, 11.9082, 14.5631, 17.4134, 20.5507, 24.197, 28.8438, 36.1058, 43.0084, 51.958, 58.6884, 65.3765, 80.8914, \
              5.36188, 6.95736, 9.23741, 13.9132, 18.7925, 23.9401, 29.4615, 35.5549, 42.6227, 51.6159, 65.7046, 79.1394, 96.5403, 109.593, 122.612, 152.775, \
              6.49467, 9.17045, 13.6492, 22.8546, 32.4633, 42.6008, 53.477, 65.4744, 79.3786, 97.0881, 124.847, 151.315, 185.603, 211.339, 236.991, 296.454, \
              8.26654, 13.5284, 22.415, 40.6822, 59.7499, 79.8674, 101.451, 125.258, 152.848, 187.983, 243.072, 295.609, 363.691, 414.777, 465.71, 583.76, \
              11.7302, 22.2126, 39.9158, 76.3075, 114.293, 154.37, 197.368, 244.794, 299.755, 369.747, 479.499, 584.18, 719.832, 821.626, 923.117, 1158.34, \
              1.60462, 2.23147, 2.92924, 3.8907, 4.62704, 5.25281, 5.81582, 6.34754, 6.88606, 7.50983, 8.48414, 9.62823, 12.8044, 13.3957, 13.9578, 15.2595, \
              1.69881, 2.34609, 3.06993, 4.07469, 4.84387, 5.49784, 6.08605, 6.64247, 7.20778, 7.8634, 8.88312, 10.0628, 12.8624, 13.4883, 14.0856, 15.4681, \
              2.76303, 3.63202, 4.65446, 6.10992, 7.2297, 8.19037, 9.06815, 9.92334, 10.8263, 11.9069, 13.4289, 14.7299, 16.4046, 17.6737, 18.9254, 21.8424, \
              3.45671, 4.48609, 5.72036, 7.47602, 8.84416, 10.0264, 11.129, 12.2258, 13.3646, 14.743, 16.8917, 18.9371, 21.5875, 23.5685, 25.5524, 30.1386, \
              4.42455, 5.76109, 7.322, 9.57803, 11.3639, 12.9398, 14.4576, 16.1255, 18.0535, 20.5208, 24.3783, 28.041, 32.7723, 36.3323, 39.8777, 48.0703, \
              5.52916, 7.3235, 9.46731, 12.5193, 15.0597, 17.7123, 20.5636, 23.7069, 27.3499, 31.9909, 39.2485, 46.1721, 55.1075, 61.8318, 68.5052, 84.0022, \
              6.78949, 9.33556, 12.3417, 17.0705, 21.9504, 27.101, 32.6284, 38.7111, 45.7883, 54.7971, 68.8578, 82.3098, 99.6906, 112.733, 125.723, 155.848, \
              8.68796, 12.2904, 16.8269, 26.0316, 35.6421, 45.7797, 56.6568, 68.6529, 82.5691, 100.279, 128.033, 154.495, 188.763, 214.505, 240.156, 299.596, \
              11.2371, 16.7207, 25.6077, 43.8745, 62.9435, 83.0612, 104.645, 128.452, 156.042, 191.176, 246.263, 298.798, 366.88, 417.964, 468.887, 586.933, \
              14.9315, 25.414, 43.1171, 79.5089, 117.495, 157.573, 200.57, 247.997, 302.958, 372.951, 482.704, 587.383, 723.032, 824.825, 926.31, 1161.53, \
              0.1884, 1.65916, 2.99588, 4.59856, 5.75746, 6.72088, 7.57628, 8.3671, 9.13611, 9.96336, 11.1192, 12.2681, 14.6234, 25.2503, 25.8548, 27.1529, \
              0.300567, 1.79843, 3.17681, 4.8466, 6.05723, 7.0663, 7.96098, 8.78904, 9.59557, 10.4657, 11.6776, 12.876, 15.2571, 25.2754, 25.9182, 27.298, \
              1.64532, 3.47207, 5.31058, 7.70723, 9.48476, 10.9728, 12.2954, 13.535, 14.777, 16.1683, 18.1629, 20.0681, 23.2778, 25.9786, 27.2452, 30.1511, \
              2.63279, 4.68356, 6.8486, 9.72934, 11.8716, 13.673, 15.291, 16.8297, 18.4069, 20.2222, 22.8657, 25.371, 28.0524, 30.0253, 32.0075, 36.5814, \
              4.14669, 6.60613, 9.2791, 12.8984, 15.6154, 17.9192, 20.0343, 22.0994, 24.2856, 26.8224, 30.6686, 34.3341, 39.0684, 42.6287, 46.17, 54.3653, \
              6.15399, 9.23439, 12.6442, 17.2897, 20.8637, 23.9748, 26.907, 30.0557, 33.6944, 38.3426, 45.6, 52.5198, 61.4319, 68.1568, 74.8559, 90.3474, \
              8.55223, 12.5358, 17.0385, 23.2982, 28.3399, 33.494, 39.0171, 45.1187, 52.1964, 61.1983, 75.2863, 88.6814, 106.074, 119.062, 132.105, 162.219, \
              11.4605, 16.8883, 22.948, 32.4043, 42.0185, 52.1568, 63.0405, 75.066, 88.9784, 106.679, 134.455, 160.892, 195.152, 220.841, 246.442, 305.835, \
              15.2688, 22.8523, 32.0034, 50.2764, 69.3452, 89.4654, 111.051, 134.866, 162.441, 197.576, 252.659, 305.218, 373.255, 424.341, 475.26, 593.244, \
              20.6843, 31.8242, 49.529, 85.921, 123.907, 163.986, 206.982, 254.415, 309.379, 379.374, 489.124, 593.796, 729.441, 831.222, 932.691, 1167.9, \
              -3.01869, 0.240824, 2.76368, 5.39084, 7.17089, 8.62649, 9.90134, 11.0684, 12.183, 13.3273, 14.8062, 16.1321, 18.2027, 22.3149, 50.2367, 51.5727, \
              -2.89966, 0.408193, 2.9938, 5.71865, 7.57626, 9.09795, 10.4332, 11.6561, 12.8246, 14.025, 15.5802, 16.9612, 19.0854, 22.8988, 50.2605, 51.6949, \
              -1.29136, 2.48182, 5.74392, 9.58974, 12.327, 14.5942, 16.5929, 18.4345, 20.2182, 22.111, 24.6224, 26.8516, 29.9788, 33.5988, 50.5511, 53.5137, \
              -0.0208343, 4.10315, 7.83778, 12.4386, 15.7667, 18.5305, 20.9683, 23.2297, 25.4512, 27.8721, 31.1762, 34.1386, 38.2371, 42.5505, 50.9375, 55.5302, \
              2.12353, 6.79344, 11.2974, 17.0672, 21.2832, 24.7922, 27.914, 30.8561, 33.8209, 37.1631, 41.9218, 46.2646, 51.756, 55.3198, 58.8609, 67.0298, \
              5.16634, 10.7279, 16.3422, 23.6697, 29.0849, 33.644, 37.7883, 41.7981, 45.9921, 50.8842, 58.1458, 65.0478, 73.9844, 80.7173, 87.413, 102.892, \
              9.13479, 16.0467, 23.2101, 32.6807, 39.8048, 45.9907, 51.7783, 57.8712, 64.9642, 73.9494, 88.0626, 101.444, 118.848, 131.879, 144.86, 174.964, \
              13.9534, 22.9219, 32.1622, 44.8543, 54.8888, 65.0267, 75.9095, 87.9071, 101.87, 119.595, 147.284, 173.778, 208.016, 233.649, 259.265, 318.633, \
              19.8055, 31.8122, 44.247, 63.0921, 82.1759, 102.302, 123.879, 147.728, 175.278, 210.523, 265.476, 318.061, 385.966, 437.027, 487.916, 605.687, \
              28.208, 44.067, 62.3621, 98.7609, 136.744, 176.826, 219.84, 267.268, 322.244, 392.247, 501.994, 606.623, 742.251, 843.972, 945.406, 1180.61, \
              -6.34795, -1.27166, 2.36691, 5.87204, 8.15647, 10.0025, 11.6103, 13.0794, 14.4697, 15.8777, 17.6342, 19.1647, 21.4752, 24.95, 47.2725, 76.2789, \
              -6.221, -1.09341, 2.61619, 6.25086, 8.63735, 10.5646, 12.2496, 13.7848, 15.2421, 16.7202, 18.5606, 20.1419, 22.4734, 25.7207, 47.3664, 76.3355, \
              -4.48524, 1.2103, 5.77972, 10.8221, 14.3205, 17.1929, 19.7191, 22.0344, 24.2523, 26.5524, 29.4934, 31.984, 35.3344, 38.579, 49.5263, 77.7521, \
              -3.04393, 3.07218, 8.24317, 14.2384, 18.5047, 22.0225, 25.1157, 27.9648, 30.7221, 33.6414, 37.4723, 40.7872, 45.1481, 49.1759, 57.6413, 79.2094, \
              -0.528745, 6.28322, 12.4002, 19.91, 25.3315, 29.8232, 33.7899, 37.4709, 41.1059, 45.0783, 50.5237, 55.3328, 61.6815, 67.2476, 75.507, 83.7914, \
              3.25356, 11.1018, 18.6008, 28.1646, 35.1347, 40.9439, 46.1366, 51.0566, 56.0721, 61.7867, 69.9673, 77.2596, 86.2038, 92.9082, 99.5774, 115.06, \
              8.47096, 17.8926, 27.2909, 39.5721, 48.663, 56.3502, 63.4001, 70.301, 77.5847, 86.5696, 100.698, 114.116, 131.484, 144.514, 157.503, 187.594, \
              14.9846, 26.8134, 38.8951, 54.9433, 67.1439, 77.8617, 88.7604, 100.771, 114.672, 132.368, 160.179, 186.531, 220.821, 246.424, 272.115, 331.414, \
              22.8524, 38.1363, 54.3157, 75.9947, 95.0998, 115.191, 136.801, 160.598, 188.311, 223.485, 278.523, 330.91, 398.902, 449.935, 500.77, 618.42, \
              33.9331, 53.3804, 75.2078, 111.612, 149.632, 189.7, 232.681, 280.159, 335.136, 405.208, 514.876, 619.505, 755.035, 856.819, 958.221, 1193.09, \
              -9.70334, -2.82371, 1.87684, 6.19635, 8.9259, 11.1148, 13.0202, 14.7472, 16.3814, 18.0256, 20.0398, 21.7911, 24.4812, 28.7297, 43.5801, 101.035, \
              -9.58063, -2.64612, 2.15659, 6.61515, 9.46779, 11.7538, 13.7436, 15.5507, 17.2602, 18.9797, 21.0902, 22.8808, 25.5859, 29.3834, 43.7001, 101.096, \
              -7.77002, -0.172157, 5.63685, 11.7488, 15.9082, 19.2974, 22.2711, 24.9901, 27.5817, 30.2348, 33.5303, 36.281, 39.8701, 43.133, 49.7034, 102.231, \
              -6.21306, 1.86756, 8.36548, 15.6194, 20.6864, 24.8424, 28.4964, 31.8482, 35.0666, 38.4186, 42.7056, 46.3333, 50.9768, 55.0185, 61.4236, 103.412, \
              -3.43913, 5.45211, 13.0559, 22.094, 28.5659, 33.8985, 38.5966, 42.9312, 47.1567, 51.6924, 57.7373, 62.9741, 69.6892, 75.3059, 83.1056, 106.028, \
              0.862975, 10.9338, 20.1751, 31.6811, 40.0318, 46.9469, 53.0752, 58.8203, 64.571, 70.992, 79.9736, 87.9734, 98.286, 105.316, 112.026, 127.518, \
              6.96734, 18.8775, 30.3517, 45.163, 55.9979, 65.053, 73.2576, 81.1575, 89.3779, 98.939, 113.089, 126.478, 143.845, 156.833, 169.868, 199.973, \
              14.9677, 29.6237, 44.2647, 63.3837, 77.6835, 90.0111, 101.516, 113.56, 127.438, 145.183, 172.962, 199.395, 233.578, 259.297, 284.908, 344.168, \
              24.7743, 43.6206, 62.4257, 87.9998, 107.988, 128.144, 149.722, 173.565, 201.227, 236.392, 291.461, 343.804, 411.834, 462.796, 513.715, 631.466, \
              37.4239, 61.5434, 87.0377, 124.541, 162.562, 202.661, 245.663, 293.106, 348.069, 418.23, 527.785, 632.347, 767.811, 869.359, 970.695, 1205.74, \
              -16.4686, -5.99238, 0.790013, 6.57775, 10.107, 12.9091, 15.3194, 17.5098, 19.5741, 21.6312, 24.1469, 26.346, 30.2149, 37.6162, 51.3531, 150.697, \
              -16.3361, -5.7943, 1.09965, 7.0721, 10.7479, 13.6632, 16.1828, 18.4704, 20.6256, 22.7811, 25.3598, 27.5861, 31.3748, 37.9083, 51.4896, 150.744, \
              -14.4251, -3.08363, 5.05192, 13.1152, 18.4081, 22.6904, 26.4288, 29.8376, 33.0671, 36.3279, 40.277, 43.4804, 47.6203, 51.3073, 57.5326, 151.545, \
              -12.7353, -0.811865, 8.2221, 17.6912, 24.1315, 29.3864, 33.9825, 38.1883, 42.1935, 46.2825, 51.3638, 55.5266, 60.7252, 65.0244, 70.8221, 152.226, \
              -9.59785, 3.30149, 13.7011, 25.4482, 33.6831, 40.4478, 46.393, 51.8485, 57.1008, 62.5999, 69.6734, 75.6056, 83.0664, 89.0103, 96.2316, 153.826, \
              -4.53269, 9.82931, 22.2289, 37.1486, 47.8359, 56.6688, 64.4404, 71.6418, 78.712, 86.384, 96.728, 105.738, 117.033, 125.919, 136.135, 159.898, \
              2.98484, 19.5337, 34.7827, 53.9827, 67.8759, 79.4158, 89.6957, 99.4111, 109.27, 120.442, 136.263, 150.389, 167.82, 180.854, 193.79, 223.86, \
              13.4969, 33.2158, 52.4077, 77.1168, 95.2522, 110.611, 124.61, 138.298, 152.697, 170.482, 198.139, 224.554, 258.874, 284.541, 310.127, 369.466, \
              26.6107, 51.2357, 75.8086, 108.014, 132.438, 153.825, 175.478, 199.315, 226.832, 261.986, 317.193, 369.469, 437.551, 488.432, 539.416, 657.194, \
              42.7134, 74.7849, 106.221, 150.316, 188.365, 228.409, 271.466, 318.871, 374.062, 444.129, 553.815, 658.031, 793.455, 895.413, 996.386, 1231.4, \
              -23.2482, -9.16459, -0.392435, 6.75297, 11.0039, 14.3352, 17.2091, 19.811, 22.2625, 24.6982, 27.6447, 30.3129, 36.2049, 47.2781, 62.4475, 200.463, \
              -23.1209, -8.96656, -0.0662561, 7.30382, 11.7246, 15.2007, 18.1919, 20.9055, 23.4572, 26.002, 29.0558, 31.7829, 37.1673, 47.4704, 62.5957, 200.506, \
              -21.1547, -6.13111, 4.26635, 14.0672, 20.377, 25.4384, 29.8414, 33.8489, 37.6299, 41.4195, 45.9524, 49.5728, 54.3251, 58.8053, 66.7867, 200.977, \
              -19.3828, -3.66107, 7.73559, 19.2385, 26.8679, 33.0676, 38.4728, 43.4095, 48.0878, 52.8279, 58.5736, 63.2249, 68.9931, 73.7364, 79.851, 201.428, \
              -16.0216, 0.827903, 13.8695, 28.006, 37.7537, 45.7419, 52.7503, 59.1652, 65.2963, 71.617, 79.5711, 86.1108, 94.2186, 100.504, 107.846, 202.345, \
              -10.395, 8.09936, 23.4469, 41.3608, 54.0664, 64.5376, 73.7388, 82.2147, 90.4433, 99.1902, 110.721, 120.583, 132.795, 142.177, 152.564, 204.372, \
              -1.81023, 19.1748, 37.8802, 60.883, 77.4946, 91.2194, 103.357, 114.699, 126.026, 138.597, 155.965, 171.394, 190.691, 204.716, 217.681, 247.744, \
              10.4957, 35.0734, 58.4924, 88.1276, 109.767, 127.865, 144.171, 159.852, 176.13, 195.003, 222.845, 249.296, 283.483, 309.21, 334.809, 394.059, \
              26.4889, 56.8836, 86.3015, 124.786, 153.507, 178.092, 200.983, 224.899, 252.473, 287.669, 342.736, 395.232, 463.108, 514.161, 564.975, 682.746, \
              46.8742, 84.5082, 123.106, 173.976, 214.163, 254.285, 297.349, 344.79, 399.86, 469.939, 579.471, 684.175, 819.626, 920.946, 1022.54, 1257.12";
            kupole_holding_resistance : \
              "0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, \
              0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, \
              0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, \
              0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, \
              0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, \
              0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, \
              0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, \
              0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, \
              0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556, 0.394556";
          }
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
          ecsm_waveform_set (ecsm_template_16) {
            index_1 : "0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 0.995, 0.999";
            values : \
              "2.02078, 2.12456, 2.28149, 2.55493, 2.79624, 3.01766, 3.22186, 3.40836, 3.61397, 3.8731, 4.29373, 4.72536, 5.30582, 5.7502, 6.1947, 7.22699, \
              2.08095, 2.1908, 2.35561, 2.64531, 2.89938, 3.1334, 3.33526, 3.53334, 3.75579, 4.03733, 4.4906, 4.9478, 5.56327, 6.02931, 6.4974, 7.58396, \
              2.58362, 2.77725, 3.06609, 3.52395, 3.92967, 4.33706, 4.76078, 5.21799, 5.74114, 6.39972, 7.42961, 8.41351, 9.6945, 10.6589, 11.6211, 13.8514, \
              2.80726, 3.0767, 3.44641, 4.08317, 4.71017, 5.35424, 6.02807, 6.75637, 7.58772, 8.63766, 10.2712, 11.8378, 13.8616, 15.3913, 16.9173, 20.4441, \
              3.0538, 3.45605, 4.02433, 5.12491, 6.24539, 7.39946, 8.60837, 9.91648, 11.4101, 13.2964, 16.2485, 19.0553, 22.7232, 25.4805, 28.2309, 34.6005, \
              3.36459, 4.01083, 5.03536, 7.10122, 9.21176, 11.3867, 13.666, 16.1309, 18.9488, 22.5151, 28.1031, 33.4467, 40.4076, 45.6446, 50.8647, 62.9825, \
              3.80438, 4.99601, 6.97303, 10.9777, 15.0694, 19.2869, 23.7077, 28.489, 33.9594, 40.8838, 51.7574, 62.1735, 75.7326, 85.9285, 96.1104, 119.718, \
              4.59113, 6.91243, 10.8035, 18.6861, 26.7402, 35.0436, 43.7486, 53.166, 63.9406, 77.5897, 99.0338, 119.594, 146.352, 166.482, 186.574, 233.18, \
              6.11692, 10.721, 18.4403, 34.0785, 50.058, 66.5333, 83.8075, 102.496, 123.881, 150.978, 193.572, 234.415, 287.576, 327.572, 367.494, 460.09, \
              9.15489, 18.3255, 33.7014, 64.851, 96.6813, 129.501, 163.913, 201.145, 243.751, 297.747, 382.636, 464.048, 570.015, 649.743, 729.324, 913.905, \
              2.05261, 2.26848, 2.56525, 3.03775, 3.42894, 3.77314, 4.08818, 4.38903, 4.69921, 5.07305, 5.70268, 6.45085, 7.06064, 7.50544, 7.95035, 8.98057, \
              2.1297, 2.35467, 2.66441, 3.1609, 3.57061, 3.93147, 4.26191, 4.57816, 4.90583, 5.30142, 5.96573, 6.61273, 7.2406, 7.70982, 8.1774, 9.26428, \
              2.87313, 3.21882, 3.7, 4.46977, 5.10505, 5.66669, 6.1899, 6.68747, 7.21776, 7.87706, 8.90647, 9.89307, 11.174, 12.1371, 13.0951, 15.3268, \
              3.26121, 3.71609, 4.33743, 5.32146, 6.13222, 6.82988, 7.50874, 8.23784, 9.06883, 10.1202, 11.7545, 13.3155, 15.3458, 16.8711, 18.3929, 21.9286, \
              3.74068, 4.3972, 5.26106, 6.61714, 7.75145, 8.90635, 10.1158, 11.4238, 12.9184, 14.8066, 17.7456, 20.5725, 24.2263, 26.9817, 29.7357, 36.099, \
              4.21284, 5.23303, 6.53626, 8.62386, 10.7344, 12.9085, 15.1879, 17.6533, 20.484, 24.0514, 29.6189, 34.9834, 41.9274, 47.1562, 52.3511, 64.4555, \
              4.95333, 6.51186, 8.5121, 12.5171, 16.6086, 20.8265, 25.249, 30.0337, 35.5017, 42.4334, 53.2988, 63.7204, 77.2697, 87.4656, 97.6399, 121.239, \
              6.05231, 8.46309, 12.354, 20.2367, 28.2907, 36.5945, 45.3002, 54.7185, 65.4928, 79.143, 100.584, 121.148, 147.9, 168.026, 188.115, 234.719, \
              7.67309, 12.2778, 19.9972, 35.6353, 51.615, 68.0902, 85.3648, 104.054, 125.439, 152.538, 195.131, 235.973, 289.131, 329.125, 369.047, 461.639, \
              10.7151, 19.8857, 35.2615, 66.4112, 98.2414, 131.061, 165.474, 202.705, 245.312, 299.307, 384.197, 465.607, 571.575, 651.302, 730.883, 915.461, \
              1.66831, 2.17538, 2.76702, 3.59824, 4.23904, 4.78398, 5.27028, 5.71999, 6.15502, 6.62702, 7.30746, 8.04377, 10.2682, 12.9906, 13.4421, 14.4731, \
              1.76429, 2.28663, 2.90189, 3.76762, 4.43736, 5.00611, 5.5144, 5.98487, 6.441, 6.93824, 7.65465, 8.42583, 10.64, 13.0337, 13.5123, 14.5963, \
              2.81376, 3.50939, 4.37135, 5.63869, 6.63156, 7.47792, 8.2396, 8.95813, 9.68743, 10.5291, 11.8063, 13.0183, 14.318, 15.2775, 16.2348, 18.4686, \
              3.45634, 4.29822, 5.34997, 6.90594, 8.12892, 9.17971, 10.1348, 11.0537, 12.0207, 13.14, 14.7827, 16.3497, 18.3773, 19.8967, 21.4258, 24.9513, \
              4.3203, 5.42297, 6.80919, 8.85818, 10.475, 11.88, 13.1723, 14.4847, 15.9809, 17.8649, 20.8178, 23.6351, 27.2922, 30.0462, 32.7947, 39.1615, \
              5.29059, 6.84308, 8.7774, 11.587, 13.8303, 16.0077, 18.2875, 20.7548, 23.5822, 27.1487, 32.7268, 38.0691, 45.0212, 50.2299, 55.4603, 67.5414, \
              6.3997, 8.70621, 11.4657, 15.6191, 19.7145, 23.9357, 28.3614, 33.1525, 38.6268, 45.559, 56.4348, 66.8134, 80.3646, 90.5246, 100.713, 124.274, \
              8.08005, 11.3906, 15.4696, 23.3524, 31.4065, 39.7139, 48.419, 57.8443, 68.6142, 82.279, 103.7, 124.265, 151.001, 171.116, 191.194, 237.794, \
              10.4176, 15.4044, 23.1239, 38.7616, 54.7427, 71.2171, 88.4929, 107.186, 128.569, 155.671, 198.262, 239.099, 292.258, 332.248, 372.165, 464.747, \
              13.8471, 23.0184, 38.3941, 69.5439, 101.374, 134.194, 168.606, 205.839, 248.446, 302.445, 387.334, 468.738, 574.707, 654.431, 734.006, 918.579, \
              0.321723, 1.52542, 2.72306, 4.17558, 5.21587, 6.07253, 6.82411, 7.50743, 8.15162, 8.80353, 9.64311, 10.4206, 11.735, 16.9999, 25.4863, 26.5176, \
              0.445256, 1.67047, 2.90052, 4.40809, 5.49214, 6.38575, 7.17004, 7.88324, 8.55634, 9.23863, 10.1234, 10.9343, 12.2849, 17.1102, 25.5263, 26.6109, \
              1.86271, 3.35107, 4.94767, 7.05322, 8.61809, 9.92453, 11.0748, 12.1301, 13.1472, 14.2367, 15.7288, 17.114, 19.2596, 22.7386, 26.0898, 28.3192, \
              2.8303, 4.51967, 6.37806, 8.90403, 10.8001, 12.3915, 13.8008, 15.1075, 16.3951, 17.8289, 19.8768, 21.8263, 24.7783, 26.5624, 28.0832, 31.6083, \
              4.24705, 6.30338, 8.61087, 11.8137, 14.2465, 16.3059, 18.1465, 19.894, 21.6882, 23.7966, 26.8494, 29.6753, 33.3285, 36.0799, 38.8283, 45.1984, \
              5.99498, 8.63733, 11.6439, 15.8758, 19.118, 21.8933, 24.4458, 26.9502, 29.7758, 33.3443, 38.9202, 44.2663, 51.227, 56.4498, 61.6619, 73.7571, \
              7.99362, 11.6818, 15.7047, 21.488, 25.9798, 30.2048, 34.633, 39.4243, 44.8962, 51.8347, 62.6918, 73.1117, 86.6213, 96.8196, 106.976, 130.54, \
              10.3372, 15.4585, 21.2252, 29.6144, 37.6735, 45.9767, 54.681, 64.1129, 74.9334, 88.598, 109.988, 130.565, 157.276, 177.324, 197.398, 243.928, \
              13.943, 21.1936, 29.3869, 45.0288, 61.0097, 77.4819, 94.7719, 113.464, 134.869, 161.952, 204.564, 245.39, 298.502, 338.473, 378.368, 470.923, \
              19.0072, 29.2909, 44.6682, 75.8184, 107.648, 140.472, 174.888, 212.117, 254.737, 308.733, 393.618, 475.029, 580.972, 660.691, 740.264, 924.819, \
              -2.99399, -0.256971, 2.11315, 4.6316, 6.30262, 7.64172, 8.80021, 9.84152, 10.812, 11.7642, 12.8937, 13.854, 15.2838, 17.3603, 33.0355, 51.0646, \
              -2.84672, -0.0767955, 2.3437, 4.94761, 6.68473, 8.07892, 9.28574, 10.3736, 11.3838, 12.3766, 13.5602, 14.5483, 16.0183, 17.9605, 33.1035, 51.1533, \
              -1.01983, 2.14545, 5.11648, 8.62521, 11.0933, 13.1029, 14.8551, 16.4392, 17.9278, 19.434, 21.3145, 22.9286, 25.1084, 27.2394, 34.8099, 52.3181, \
              0.344181, 3.79609, 7.14229, 11.2723, 14.2336, 16.6671, 18.7955, 20.7288, 22.5661, 24.4785, 26.9843, 29.1953, 32.1602, 34.949, 41.3208, 53.5298, \
              2.49919, 6.44956, 10.4077, 15.5182, 19.2605, 22.3664, 25.0922, 27.5973, 30.0382, 32.6939, 36.3933, 39.7963, 44.3835, 48.5156, 52.1585, 58.5251, \
              5.38801, 10.0924, 15.0121, 21.5579, 26.4188, 30.4924, 34.1134, 37.5193, 40.9855, 44.9762, 50.8644, 56.2296, 63.1759, 68.3705, 73.6079, 85.6883, \
              8.96526, 14.9258, 21.2397, 29.8849, 36.3654, 41.8941, 46.9397, 51.8734, 57.3729, 64.2805, 75.1722, 85.5771, 99.0997, 109.276, 119.434, 142.966, \
              13.2863, 21.0973, 29.5361, 41.2738, 50.2757, 58.5982, 67.308, 76.7384, 87.5511, 101.211, 122.606, 143.157, 169.834, 189.928, 210.023, 256.504, \
              18.3003, 28.9992, 40.7325, 57.6012, 73.5858, 90.0659, 107.364, 126.064, 147.519, 174.642, 217.101, 258.032, 311.079, 350.961, 390.775, 483.249, \
              25.8674, 40.5561, 57.2214, 88.38, 120.216, 153.038, 187.466, 224.689, 267.34, 321.367, 406.196, 487.605, 593.486, 673.174, 752.716, 937.176, \
              -6.54978, -2.22179, 1.27043, 4.72994, 6.92855, 8.66716, 10.1592, 11.495, 12.7343, 13.9375, 15.3349, 16.4848, 18.2569, 21.0946, 30.4988, 75.8123, \
              -6.39027, -2.01858, 1.5422, 5.10532, 7.3894, 9.19753, 10.7522, 12.1423, 13.4331, 14.6866, 16.1436, 17.3327, 19.0985, 21.6001, 30.5904, 75.8602, \
              -4.32781, 0.53117, 4.78774, 9.52581, 12.7432, 15.3306, 17.5716, 19.5874, 21.4674, 23.326, 25.5618, 27.3882, 29.781, 31.9271, 35.7556, 76.7359, \
              -2.70445, 2.50635, 7.24218, 12.7593, 16.5983, 19.7237, 22.4356, 24.8878, 27.1906, 29.5126, 32.425, 34.8838, 38.0642, 40.7812, 44.8451, 77.6402, \
              -0.040276, 5.76093, 11.2572, 18.0037, 22.8348, 26.7936, 30.2556, 33.406, 36.412, 39.5652, 43.7426, 47.4531, 52.2628, 56.2948, 61.7856, 79.6271, \
              3.67784, 10.4143, 17.0506, 25.5569, 31.7867, 36.9406, 41.4824, 45.6739, 49.8003, 54.3924, 60.8984, 66.8585, 74.6672, 80.0295, 85.2266, 97.284, \
              8.46965, 16.626, 24.9722, 36.0274, 44.2394, 51.1291, 57.2853, 63.1537, 69.23, 76.3817, 87.2339, 97.6615, 111.188, 121.384, 131.527, 155.028, \
              14.4493, 24.7531, 35.5942, 50.303, 61.4349, 70.9613, 79.8612, 89.3077, 100.102, 113.774, 135.169, 155.657, 182.44, 202.516, 222.545, 269.052, \
              21.4642, 35.1593, 49.7703, 69.8864, 86.2452, 102.743, 120.046, 138.764, 160.125, 187.204, 229.906, 270.565, 323.677, 363.599, 403.513, 495.909, \
              31.1164, 49.2111, 69.1805, 100.955, 132.8, 165.641, 200.06, 237.359, 279.973, 334.023, 418.939, 500.167, 605.957, 685.638, 765.194, 949.43, \
              -10.181, -4.25279, 0.329308, 4.65953, 7.33243, 9.42474, 11.2083, 12.8064, 14.2835, 15.7133, 17.3372, 18.6781, 20.8853, 25.3497, 35.2268, 100.659, \
              -10.0114, -4.03595, 0.618095, 5.08033, 7.85436, 10.0294, 11.8887, 13.551, 15.0875, 16.577, 18.2819, 19.6639, 21.8257, 25.653, 35.3204, 100.713, \
              -7.79977, -1.25319, 4.23697, 10.097, 13.9821, 17.0768, 19.7456, 22.1407, 24.3664, 26.545, 29.098, 31.1252, 33.7486, 36.1151, 39.9941, 101.358, \
              -5.99615, 0.968454, 7.02242, 13.8067, 18.4257, 22.1568, 25.3826, 28.2881, 31.001, 33.6937, 36.9696, 39.6368, 43.0737, 45.8951, 49.6726, 102.03, \
              -2.94947, 4.70694, 11.6358, 19.8778, 25.6573, 30.3768, 34.4825, 38.201, 41.7133, 45.318, 49.929, 53.906, 58.9762, 63.0814, 68.1376, 103.373, \
              1.43755, 10.1466, 18.3812, 28.6797, 36.108, 42.2342, 47.5928, 52.4958, 57.2441, 62.3631, 69.3912, 75.7337, 83.8527, 90.4002, 98.1474, 111.268, \
              7.31639, 17.5635, 27.7717, 41.0046, 50.7381, 58.8462, 66.0128, 72.7388, 79.5394, 87.3378, 98.7739, 109.253, 122.782, 132.897, 143.102, 166.631, \
              14.5378, 27.3975, 40.3933, 57.8514, 70.8578, 81.8989, 91.9211, 101.703, 112.483, 126.195, 147.562, 168.08, 194.858, 214.94, 234.982, 281.48, \
              23.7091, 39.9213, 57.1871, 80.8173, 98.8543, 115.37, 132.638, 151.339, 172.824, 199.921, 242.507, 283.226, 336.32, 376.162, 416.118, 508.477, \
              33.7915, 56.353, 79.9903, 113.574, 145.41, 178.262, 212.724, 249.986, 292.689, 346.733, 431.402, 512.963, 618.714, 698.176, 777.622, 961.927, \
              -17.5368, -8.39974, -1.69064, 4.24233, 7.77169, 10.4789, 12.7872, 14.8443, 16.7455, 18.5863, 20.6738, 22.3902, 25.9812, 34.8086, 46.8243, 150.364, \
              -17.3591, -8.16524, -1.36995, 4.7483, 8.38728, 11.2158, 13.6075, 15.7464, 17.7236, 19.6281, 21.7671, 23.5706, 26.8707, 34.9322, 46.9222, 150.397, \
              -14.9594, -5.0617, 2.78556, 10.6996, 15.7615, 19.7597, 23.1782, 26.2311, 29.0615, 31.8042, 34.9165, 37.3463, 40.5735, 43.6183, 49.5379, 150.768, \
              -12.9207, -2.51291, 6.06188, 15.1648, 21.1704, 25.9695, 30.0876, 33.7869, 37.2141, 40.5737, 44.4938, 47.6298, 51.5439, 54.7183, 58.9943, 151.113, \
              -9.31586, 1.94641, 11.6278, 22.5668, 30.0423, 36.0831, 41.3156, 46.0256, 50.4289, 54.8408, 60.2346, 64.7296, 70.3146, 74.6356, 79.6737, 151.779, \
              -3.88955, 8.62721, 19.9398, 33.4385, 42.9989, 50.7919, 57.5903, 63.756, 69.6153, 75.7228, 83.7281, 90.6983, 99.4688, 106.23, 113.801, 153.229, \
              3.66731, 18.0446, 31.6918, 48.8559, 61.2793, 71.52, 80.5307, 88.813, 96.9464, 105.907, 118.545, 130.033, 144.631, 155.351, 165.523, 189.032, \
              13.3539, 30.64, 47.7577, 70.067, 86.4962, 100.199, 112.477, 124.115, 136.161, 150.258, 171.79, 192.309, 218.999, 239.027, 259.027, 305.581, \
              25.6052, 47.0943, 69.1619, 98.7744, 121.099, 140.11, 157.799, 176.544, 197.993, 225.103, 267.673, 308.333, 361.53, 401.431, 441.226, 533.623, \
              39.7342, 68.7308, 97.6879, 138.241, 170.79, 203.653, 238.108, 275.414, 318.07, 372.135, 457.002, 538.202, 644.079, 723.345, 803.034, 987.262, \
              -24.9503, -12.5931, -3.84287, 3.63161, 7.90707, 11.1748, 13.9469, 16.4182, 18.7048, 20.9106, 23.44, 25.5087, 31.6585, 44.4629, 59.0613, 200.082, \
              -24.7758, -12.3557, -3.46559, 4.16651, 8.60988, 12.01, 14.8862, 17.4536, 19.8219, 22.1119, 24.7184, 26.8237, 32.1861, 44.5782, 59.1583, 200.093, \
              -22.2526, -9.04878, 1.07958, 10.8846, 17.0001, 21.7892, 25.8615, 29.5078, 32.8661, 36.1147, 39.7506, 42.5976, 46.4411, 50.6771, 60.8563, 200.215, \
              -20.0371, -6.25644, 4.72545, 15.9612, 23.1915, 28.9313, 33.8377, 38.223, 42.2882, 46.2378, 50.7657, 54.3051, 58.747, 62.591, 68.0022, 200.311, \
              -16.0757, -1.29305, 11.0137, 24.4246, 33.4051, 40.6126, 46.8246, 52.4053, 57.6003, 62.7229, 68.8501, 73.7769, 79.8466, 84.631, 89.9779, 200.504, \
              -9.855, 6.37155, 20.5538, 37.0074, 48.4261, 57.7037, 65.7621, 73.0398, 79.8903, 86.883, 95.7545, 103.291, 112.625, 119.721, 127.419, 200.839, \
              -0.992273, 17.4287, 34.2844, 54.964, 69.7684, 81.9254, 92.5457, 102.252, 111.608, 121.671, 135.41, 147.544, 162.981, 174.705, 187.139, 214.786, \
              10.8763, 32.4926, 53.2245, 79.869, 99.3431, 115.494, 129.805, 143.161, 156.62, 172.087, 194.598, 215.205, 241.848, 262.009, 281.91, 328.464, \
              25.5366, 52.2064, 78.7248, 113.73, 139.891, 161.875, 181.875, 201.357, 222.866, 249.936, 292.58, 333.351, 386.255, 426.14, 465.955, 558.436, \
              43.9008, 78.0701, 112.723, 159.735, 195.941, 228.901, 263.341, 300.603, 343.362, 397.358, 482.24, 563.457, 669.172, 748.8, 828.356, 1012.53";
            kupole_holding_resistance : \
              "0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, \
              0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, \
              0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, \
              0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, \
              0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, \
              0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, \
              0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, \
              0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, \
              0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866, 0.309866";
          }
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
  }}
