library (toage_tt_10y) {
  comment : "Written by toage lib from scenario ci, corner tt_10y; run commit 0033d1a, 2026-12-20. ngspice 45 on the kit netlist with aged gate sources. Inputs are straight ramps whose 10 to 90 % time is the slew. 5 expected output transitions separate each measured edge from the last preparing edge. Breakpoints divide each measured edge's window into 200 steps; elsewhere the step is at most a 20th of the expected transition and 10 ps. The clock-to-Q deck sets chgtol=1e-18 rshunt=1e12 abstol=1e-10. Setup and hold of D are the least signed offsets of the data edge from the clock edge at which the flop captures the right value with clock-to-Q at most 10 % above that of a reference run with the data edge 200 ps away, judged by the output's level at that time, with the lightest load of the cell's delay tables on the output. Breakpoints every 2 ps run from the measured edges to that time. Each search starts from the neighbouring point's value plus and minus 10 ps, the first of a table from plus and minus 200 ps, doubles its bracket at most 4 times and halves it until it is narrower than 0.1 ps, and the value is interpolated between the last failing and passing trials.";
  date : "2026-12-20";
  revision : "1.0";
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (constraint_template_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 40, 160, 320");
    index_2 ("5, 40, 160, 320");
  }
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
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      power_down_function : "(!VDD) + (VSS)";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 46.08;
      output_voltage : default_VDD_VSS_output;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "56.3794, 62.1963, 71.6523, 87.368, 115.546, 170.328, 279.363", \
            "57.9537, 63.7704, 73.2266, 88.9432, 117.118, 171.901, 280.959", \
            "61.1338, 66.9504, 76.4066, 92.1228, 120.3, 175.086, 284.117", \
            "67.3431, 73.1602, 82.6164, 98.3324, 126.509, 181.298, 290.344", \
            "77.5199, 83.3393, 92.7968, 108.512, 136.688, 191.48, 300.514", \
            "92.3023, 98.1252, 107.581, 123.296, 151.474, 206.261, 315.305", \
            "113.043, 118.872, 128.332, 144.058, 172.235, 227.025, 336.066" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.5424, 28.6641, 43.0207, 70.5969, 126.412, 240.355, 471.675", \
            "20.5317, 28.6278, 43.0205, 70.5969, 126.411, 240.356, 471.676", \
            "20.5226, 28.624, 43.0215, 70.5971, 126.413, 240.355, 471.675", \
            "20.4928, 28.6238, 43.0227, 70.6, 126.413, 240.357, 471.678", \
            "20.5018, 28.6321, 43.0294, 70.6048, 126.418, 240.359, 471.677", \
            "20.5243, 28.6429, 43.0366, 70.6156, 126.419, 240.364, 471.685", \
            "20.5485, 28.6983, 43.0978, 70.6497, 126.444, 240.376, 471.688" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "54.9973, 61.1919, 70.7782, 84.8022, 108.015, 151.013, 235.475", \
            "56.5964, 62.7911, 72.3778, 86.4038, 109.616, 152.602, 237.084", \
            "59.8141, 66.0086, 75.5959, 89.6236, 112.838, 155.83, 240.29", \
            "66.1447, 72.342, 81.9329, 95.9642, 119.182, 162.176, 246.65", \
            "76.4805, 82.6764, 92.2695, 106.308, 129.533, 172.534, 257.014", \
            "91.625, 97.8213, 107.427, 121.48, 144.719, 187.725, 272.228", \
            "113.033, 119.208, 128.795, 142.86, 166.117, 209.144, 293.668" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.8977, 28.7756, 39.7344, 59.5451, 98.5826, 179.306, 345.745", \
            "21.9062, 28.7764, 39.7352, 59.545, 98.5829, 179.304, 345.737", \
            "21.8577, 28.7829, 39.7416, 59.548, 98.5856, 179.31, 345.743", \
            "21.8943, 28.8171, 39.7652, 59.5635, 98.5913, 179.312, 345.742", \
            "21.925, 28.846, 39.7951, 59.5801, 98.6021, 179.31, 345.749", \
            "22.0002, 28.9314, 39.8658, 59.6358, 98.6307, 179.323, 345.745", \
            "22.0317, 28.9607, 39.894, 59.6616, 98.6507, 179.347, 345.76" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_transition : 320;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.462188;
      rise_capacitance : 0.462188;
      fall_capacitance : 0.461409;
    }
    pin (D) {
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_transition : 320;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.529253;
      rise_capacitance : 0.529253;
      fall_capacitance : 0.526205;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("5, 40, 160, 320");
          index_2 ("5, 40, 160, 320");
          values ( \
            "-4.47391, 1.84603, 12.0131, 19.362", \
            "-11.9574, -5.68902, 4.78027, 12.3661", \
            "-25.5032, -18.1123, -7.17551, 0.222924", \
            "-35.1644, -27.4865, -15.7817, -7.95594" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("5, 40, 160, 320");
          index_2 ("5, 40, 160, 320");
          values ( \
            "12.8364, 23.6401, 46.9699, 65.5219", \
            "3.57643, 14.4248, 38.6026, 57.5088", \
            "-11.8163, -2.01361, 24.5054, 44.6903", \
            "-24.834, -15.8975, 10.2467, 32.4662" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("5, 40, 160, 320");
          index_2 ("5, 40, 160, 320");
          values ( \
            "12.2171, 3.84915, -7.93066, -16.0221", \
            "20.4775, 11.7889, -0.290433, -8.69738", \
            "37.823, 27.4813, 13.5402, 4.82722", \
            "51.7152, 40.4894, 24.3087, 14.5904" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("5, 40, 160, 320");
          index_2 ("5, 40, 160, 320");
          values ( \
            "2.60257, -8.72861, -34.9951, -55.534", \
            "12.0725, 0.865692, -25.0378, -45.7742", \
            "38.2971, 26.1077, -1.08447, -24.0886", \
            "61.8816, 49.4125, 21.5205, -2.25045" \
          );
        }
      }
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
}
