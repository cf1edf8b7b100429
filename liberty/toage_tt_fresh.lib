library (toage_tt_fresh) {
  comment : "Written by toage lib from scenario ci, corner tt_fresh; run commit 847dbc4, 2026-12-20. ngspice 45 on the kit netlist. Inputs are straight ramps whose 10 to 90 % time is the slew. 5 expected output transitions separate each measured edge from the last preparing edge. Breakpoints divide each measured edge's window into 200 steps; elsewhere the step is at most a 20th of the expected transition and 10ps.";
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
            "48.9181, 53.9867, 62.211, 75.867, 100.143, 147.079, 240.413", \
            "50.3856, 55.4542, 63.6786, 77.3346, 101.611, 148.547, 241.883", \
            "53.3758, 58.4448, 66.6695, 80.3257, 104.602, 151.541, 244.878", \
            "59.0205, 64.0905, 72.3159, 85.9719, 110.249, 157.189, 250.528", \
            "67.7679, 72.8413, 81.0691, 94.7259, 119.003, 165.945, 259.295", \
            "80.134, 85.2119, 93.4414, 107.099, 131.377, 178.314, 271.662", \
            "97.2759, 102.357, 110.588, 124.255, 148.538, 195.477, 288.809" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.4333, 25.5237, 38.1108, 62.2011, 110.985, 210.637, 413.06", \
            "18.4338, 25.5239, 38.1119, 62.2002, 110.983, 210.637, 413.059", \
            "18.4349, 25.5245, 38.1116, 62.1996, 110.983, 210.636, 413.06", \
            "18.4381, 25.5259, 38.113, 62.2026, 110.986, 210.638, 413.067", \
            "18.4511, 25.5377, 38.1244, 62.2138, 110.993, 210.64, 413.063", \
            "18.4636, 25.553, 38.1355, 62.2224, 110.996, 210.64, 413.063", \
            "18.5251, 25.5826, 38.1928, 62.2531, 111.026, 210.658, 413.07" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.2041, 53.7238, 62.4348, 75.3917, 96.9691, 137.017, 215.772", \
            "49.69, 55.2097, 63.9216, 76.8801, 98.4528, 138.507, 217.255", \
            "52.6997, 58.2195, 66.9322, 79.8925, 101.47, 141.523, 220.275", \
            "58.433, 63.9551, 72.6711, 85.6367, 107.218, 147.269, 226.023", \
            "67.3846, 72.9011, 81.616, 94.5887, 116.18, 156.244, 235.025", \
            "80.0996, 85.6134, 94.3333, 107.321, 128.933, 169.015, 247.805", \
            "97.933, 103.425, 112.13, 125.123, 146.745, 186.842, 265.654" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.6272, 26.0439, 36.386, 55.1898, 92.3327, 168.871, 326.368", \
            "19.6282, 26.045, 36.387, 55.191, 92.3329, 168.873, 326.375", \
            "19.6368, 26.0526, 36.3929, 55.1946, 92.3342, 168.875, 326.369", \
            "19.6641, 26.0799, 36.4148, 55.2104, 92.3418, 168.875, 326.372", \
            "19.6792, 26.098, 36.4336, 55.2224, 92.3503, 168.88, 326.373", \
            "19.7381, 26.1639, 36.5028, 55.2716, 92.3872, 168.904, 326.388", \
            "19.8144, 26.2158, 36.5374, 55.3053, 92.3938, 168.907, 326.386" \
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
      capacitance : 0.469504;
      rise_capacitance : 0.469444;
      fall_capacitance : 0.469504;
    }
    pin (D) {
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_transition : 320;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.547315;
      rise_capacitance : 0.547315;
      fall_capacitance : 0.546958;
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
}
