library (toage_tt_fresh) {
  comment : "Written by toage lib from scenario ci, corner tt_fresh; run commit e92f8cc, 2026-12-22. ngspice 45 on the kit netlist. Inputs are straight ramps whose 10 to 90 % time is the slew. 5 expected output transitions separate each measured edge from the last preparing edge. Breakpoints divide each measured edge's window into 200 steps; elsewhere the step is at most a 20th of the expected transition and 10 ps. The clock-to-Q deck sets chgtol=1e-18 rshunt=1e12 abstol=1e-10. Setup and hold of a data input are the least signed offsets of its edge from the clock edge at which the flop captures the right value with clock-to-Q at most 10 % above that of a reference run with the data edge 200 ps away, judged by the output's level at that time, with the lightest load of the cell's delay tables on the output. One reference run at a 5 ps data slew serves each clock slew. Breakpoints every 3 ps run from the measured edges to that time and every 4 ps along each data ramp outside that window, and elsewhere the step may grow to 10 ps. Each search aims its trials where the margins of the judged level place the crossing, starting from a prediction off the points searched before it, or for an aged table from the fresh value plus the predicted shift. It ends when a failing and a passing trial lie less than 0.1 ps apart, and the value is interpolated between them. A trial passes only where its margin exceeds a guard band of 5 % of the half supply, so that a glitch-judged trial's effective bound is an excursion of 7.5 % of the supply, and the value is the offset beyond which the margin exceeds the guard band for good. Where the margins stay within a detection band 3 % of the half supply wider over more than 2 ps of offset around that value, the point steps towards the passing side in 2 ps steps on a reference run of its own at its own data slew until two steps in a row pass, and takes the exit found there. The other data inputs hold the levels that a timing group's when states, and a group without one takes the largest value of the side states in which its pin decides what the flop captures. Clock-to-Q is that of the slowest side state at each point and output edge. Points that stepped onto their own reference: D_hold_rising_fall_constraint at 160 and 5 ps; D_hold_rising_fall_constraint at 160 and 40 ps; D_hold_rising_fall_constraint at 160 and 80 ps; D_hold_rising_fall_constraint at 160 and 160 ps; D_hold_rising_fall_constraint at 320 and 320 ps; D_hold_rising_fall_constraint at 320 and 160 ps; D_hold_rising_fall_constraint at 320 and 80 ps; D_hold_rising_fall_constraint at 320 and 40 ps; D_hold_rising_fall_constraint at 320 and 5 ps; D_setup_rising_fall_constraint at 5 and 5 ps; D_setup_rising_fall_constraint at 40 and 320 ps; D_setup_rising_fall_constraint at 40 and 5 ps; D_setup_rising_fall_constraint at 320 and 320 ps.";
  date : "2026-12-22";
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
  lu_table_template (constraint_template_4x5) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 40, 160, 320");
    index_2 ("5, 40, 80, 160, 320");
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
            "48.9193, 53.9874, 62.211, 75.8655, 100.141, 147.077, 240.407", \
            "50.3862, 55.4545, 63.6784, 77.333, 101.61, 148.541, 241.875", \
            "53.3767, 58.4452, 66.669, 80.3243, 104.6, 151.539, 244.882", \
            "59.0208, 64.0906, 72.3151, 85.97, 110.248, 157.186, 250.526", \
            "67.7674, 72.8407, 81.0685, 94.7242, 119.001, 165.943, 259.293", \
            "80.134, 85.2111, 93.4402, 107.097, 131.373, 178.309, 271.665", \
            "97.2762, 102.358, 110.588, 124.253, 148.532, 195.474, 288.816" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.4323, 25.522, 38.1073, 62.1958, 110.978, 210.63, 413.049", \
            "18.4328, 25.522, 38.1083, 62.1949, 110.976, 210.629, 413.047", \
            "18.4336, 25.5228, 38.1079, 62.1942, 110.975, 210.627, 413.052", \
            "18.4364, 25.5244, 38.1092, 62.1967, 110.979, 210.629, 413.054", \
            "18.4497, 25.5361, 38.1211, 62.2076, 110.983, 210.629, 413.052", \
            "18.4629, 25.5504, 38.1315, 62.2161, 110.985, 210.627, 413.048", \
            "18.525, 25.5819, 38.1901, 62.2426, 111.012, 210.642, 413.05" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.2055, 53.7246, 62.4336, 75.3887, 96.9644, 137.014, 215.754", \
            "49.6916, 55.2113, 63.9209, 76.8757, 98.4501, 138.494, 217.256", \
            "52.7009, 58.2201, 66.9308, 79.8892, 101.464, 141.518, 220.254", \
            "58.4342, 63.9561, 72.67, 85.6322, 107.214, 147.265, 226.016", \
            "67.3858, 72.9016, 81.6146, 94.5842, 116.175, 156.238, 235.016", \
            "80.1005, 85.6139, 94.332, 107.318, 128.929, 169.005, 247.799", \
            "97.9346, 103.427, 112.133, 125.119, 146.741, 186.838, 265.65" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.6272, 26.042, 36.3813, 55.183, 92.3226, 168.859, 326.349", \
            "19.6279, 26.0432, 36.3824, 55.1833, 92.3232, 168.858, 326.352", \
            "19.6363, 26.0507, 36.388, 55.1883, 92.3216, 168.862, 326.351", \
            "19.6639, 26.0782, 36.4102, 55.2025, 92.3312, 168.858, 326.352", \
            "19.6789, 26.0956, 36.4285, 55.2139, 92.3381, 168.859, 326.352", \
            "19.7381, 26.1617, 36.4972, 55.2647, 92.3754, 168.884, 326.365", \
            "19.8142, 26.2147, 36.5287, 55.2906, 92.3695, 168.886, 326.357" \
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
      capacitance : 0.469743;
      rise_capacitance : 0.469743;
      fall_capacitance : 0.469501;
    }
    pin (D) {
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_transition : 320;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.552053;
      rise_capacitance : 0.547321;
      fall_capacitance : 0.552053;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x5) {
          index_1 ("5, 40, 160, 320");
          index_2 ("5, 40, 80, 160, 320");
          values ( \
            "-4.04315, 1.16657, 4.57594, 9.29023, 15.5283", \
            "-10.2441, -4.86557, -1.44531, 3.2859, 9.62535", \
            "-20.2115, -13.7057, -9.85987, -4.89369, 1.31737", \
            "-27.7893, -21.0819, -17.0233, -11.7239, -5.04546" \
          );
        }
        fall_constraint (constraint_template_4x5) {
          index_1 ("5, 40, 160, 320");
          index_2 ("5, 40, 80, 160, 320");
          values ( \
            "11.6877, 21.5487, 29.6357, 40.8336, 55.6753", \
            "5.92542, 15.907, 24.2237, 35.6604, 50.74", \
            "-1.07724, 8.91395, 18.4315, 31.1675, 47.1581", \
            "-7.00084, 1.9658, 12.2522, 26.6501, 44.2862" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_4x5) {
          index_1 ("5, 40, 160, 320");
          index_2 ("5, 40, 80, 160, 320");
          values ( \
            "10.9674, 3.99122, 0.055292, -5.09067, -11.9104", \
            "18.3661, 10.7021, 6.62261, 1.44446, -5.46208", \
            "32.1262, 22.6115, 17.1906, 11.1072, 3.81854", \
            "42.944, 32.6233, 26.2396, 19.0028, 10.592" \
          );
        }
        fall_constraint (constraint_template_4x5) {
          index_1 ("5, 40, 160, 320");
          index_2 ("5, 40, 80, 160, 320");
          values ( \
            "3.16094, -8.0978, -17.6989, -30.5376, -47.2662", \
            "10.6893, -0.272015, -9.92158, -23.2969, -40.7264", \
            "28.2967, 16.959, 7.20062, -7.101, -27.1135", \
            "42.9455, 31.3322, 21.4221, 6.98144, -13.8855" \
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
