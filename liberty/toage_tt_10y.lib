library (toage_tt_10y) {
  comment : "Written by toage lib from scenario ci, corner tt_10y; run commit 847dbc4, 2026-12-20. ngspice 45 on the kit netlist with aged gate sources. Inputs are straight ramps whose 10 to 90 % time is the slew. 5 expected output transitions separate each measured edge from the last preparing edge. Breakpoints divide each measured edge's window into 200 steps; elsewhere the step is at most a 20th of the expected transition and 10ps.";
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
            "56.3797, 62.1963, 71.6529, 87.3684, 115.546, 170.332, 279.375", \
            "57.9538, 63.7705, 73.2266, 88.943, 117.119, 171.904, 280.952", \
            "61.1339, 66.9506, 76.4068, 92.1231, 120.301, 175.087, 284.122", \
            "67.3431, 73.1602, 82.6165, 98.3327, 126.51, 181.3, 290.347", \
            "77.5199, 83.3393, 92.797, 108.513, 136.689, 191.481, 300.522", \
            "92.3023, 98.1255, 107.581, 123.297, 151.474, 206.262, 315.308", \
            "113.043, 118.872, 128.332, 144.058, 172.235, 227.028, 336.067" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.5426, 28.6643, 43.0209, 70.5974, 126.413, 240.357, 471.679", \
            "20.5319, 28.628, 43.0208, 70.5974, 126.412, 240.357, 471.68", \
            "20.5228, 28.6242, 43.0217, 70.5975, 126.414, 240.357, 471.68", \
            "20.4929, 28.6239, 43.0229, 70.6005, 126.414, 240.359, 471.681", \
            "20.5018, 28.6322, 43.0296, 70.6052, 126.419, 240.361, 471.681", \
            "20.5244, 28.6411, 43.0368, 70.6143, 126.423, 240.366, 471.687", \
            "20.5486, 28.6984, 43.0914, 70.6499, 126.445, 240.378, 471.691" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "54.9972, 61.192, 70.7794, 84.8049, 108.02, 151.002, 235.474", \
            "56.5964, 62.7912, 72.377, 86.4054, 109.619, 152.601, 237.09", \
            "59.8141, 66.0086, 75.5961, 89.6248, 112.84, 155.831, 240.291", \
            "66.1446, 72.342, 81.9333, 95.9653, 119.184, 162.176, 246.656", \
            "76.4804, 82.6764, 92.27, 106.308, 129.535, 172.536, 257.014", \
            "91.6248, 97.8211, 107.426, 121.481, 144.72, 187.727, 272.231", \
            "113.032, 119.207, 128.796, 142.86, 166.117, 209.145, 293.675" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.8979, 28.7757, 39.735, 59.5462, 98.5838, 179.308, 345.742", \
            "21.9064, 28.7767, 39.7355, 59.5459, 98.5841, 179.306, 345.742", \
            "21.8579, 28.7831, 39.742, 59.5487, 98.5866, 179.312, 345.742", \
            "21.8944, 28.8172, 39.7655, 59.5642, 98.5943, 179.314, 345.747", \
            "21.925, 28.8461, 39.7954, 59.5806, 98.6033, 179.311, 345.751", \
            "21.9997, 28.9314, 39.8659, 59.6362, 98.6316, 179.325, 345.749", \
            "22.0317, 28.9541, 39.8936, 59.658, 98.6514, 179.348, 345.763" \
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
      capacitance : 0.46132;
      rise_capacitance : 0.46132;
      fall_capacitance : 0.460667;
    }
    pin (D) {
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_transition : 320;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.528854;
      rise_capacitance : 0.528854;
      fall_capacitance : 0.526202;
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
}
