library (toage_tt_10y) {
  comment : "Written by toage lib from scenario ci, corner tt_10y; run commit e92f8cc, 2026-12-22. ngspice 45 on the kit netlist with aged gate sources. Inputs are straight ramps whose 10 to 90 % time is the slew. 5 expected output transitions separate each measured edge from the last preparing edge. Breakpoints divide each measured edge's window into 200 steps; elsewhere the step is at most a 20th of the expected transition and 10 ps. The clock-to-Q deck sets chgtol=1e-18 rshunt=1e12 abstol=1e-10. Setup and hold of a data input are the least signed offsets of its edge from the clock edge at which the flop captures the right value with clock-to-Q at most 10 % above that of a reference run with the data edge 200 ps away, judged by the output's level at that time, with the lightest load of the cell's delay tables on the output. One reference run at a 5 ps data slew serves each clock slew. Breakpoints every 3 ps run from the measured edges to that time and every 4 ps along each data ramp outside that window, and elsewhere the step may grow to 10 ps. Each search aims its trials where the margins of the judged level place the crossing, starting from a prediction off the points searched before it, or for an aged table from the fresh value plus the predicted shift. It ends when a failing and a passing trial lie less than 0.1 ps apart, and the value is interpolated between them. A trial passes only where its margin exceeds a guard band of 5 % of the half supply, so that a glitch-judged trial's effective bound is an excursion of 7.5 % of the supply, and the value is the offset beyond which the margin exceeds the guard band for good. Where the margins stay within a detection band 3 % of the half supply wider over more than 2 ps of offset around that value, the point steps towards the passing side in 2 ps steps on a reference run of its own at its own data slew until two steps in a row pass, and takes the exit found there. The other data inputs hold the levels that a timing group's when states, and a group without one takes the largest value of the side states in which its pin decides what the flop captures. Clock-to-Q is that of the slowest side state at each point and output edge. Points that stepped onto their own reference: D_hold_rising_fall_constraint at 160 and 5 ps; D_hold_rising_fall_constraint at 160 and 40 ps; D_hold_rising_fall_constraint at 160 and 80 ps; D_hold_rising_fall_constraint at 320 and 320 ps; D_hold_rising_fall_constraint at 320 and 160 ps; D_hold_rising_fall_constraint at 320 and 80 ps; D_hold_rising_fall_constraint at 320 and 40 ps; D_hold_rising_fall_constraint at 320 and 5 ps; D_setup_rising_fall_constraint at 5 and 5 ps; D_setup_rising_fall_constraint at 40 and 5 ps; D_setup_rising_fall_constraint at 160 and 5 ps.";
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
            "59.7425, 65.7318, 75.3906, 91.3443, 119.844, 175.19, 285.323", \
            "61.4294, 67.4185, 77.0775, 93.0315, 121.532, 176.878, 287.023", \
            "64.8491, 70.8381, 80.4971, 96.4509, 124.952, 180.303, 290.458", \
            "71.7056, 77.695, 87.3537, 103.308, 131.809, 187.159, 297.294", \
            "83.7836, 89.7746, 99.4345, 115.387, 143.889, 199.242, 309.395", \
            "102.514, 108.505, 118.166, 134.12, 162.622, 217.974, 328.137", \
            "130.836, 136.837, 146.501, 162.463, 190.968, 246.317, 356.463" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.1948, 29.4596, 43.9411, 71.7002, 127.849, 242.678, 475.927", \
            "21.2348, 29.4574, 43.9415, 71.7003, 127.848, 242.68, 475.924", \
            "21.2276, 29.4284, 43.9418, 71.7004, 127.849, 242.679, 475.924", \
            "21.2116, 29.4125, 43.9414, 71.7021, 127.851, 242.68, 475.925", \
            "21.1945, 29.4208, 43.9467, 71.7085, 127.855, 242.681, 475.927", \
            "21.2059, 29.4294, 43.9571, 71.7195, 127.865, 242.687, 475.926", \
            "21.2589, 29.4757, 44.0034, 71.7488, 127.889, 242.697, 475.933" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "59.2342, 65.8286, 76.0664, 91.0836, 116.139, 162.904, 255.01", \
            "60.9489, 67.5432, 77.7819, 92.798, 117.859, 164.615, 256.771", \
            "64.4047, 70.9986, 81.2375, 96.2543, 121.318, 168.069, 260.202", \
            "71.3794, 77.9756, 88.217, 103.237, 128.302, 175.058, 267.194", \
            "83.586, 90.1833, 100.429, 115.456, 140.528, 187.291, 279.439", \
            "102.64, 109.241, 119.49, 134.527, 159.61, 206.384, 298.528", \
            "131.547, 138.124, 148.369, 163.42, 188.522, 235.32, 327.5" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "23.0438, 30.4285, 42.1197, 63.3576, 105.321, 192.179, 371.112", \
            "23.0243, 30.467, 42.1199, 63.3568, 105.321, 192.179, 371.108", \
            "23.0445, 30.4287, 42.1237, 63.3599, 105.323, 192.178, 371.106", \
            "23.0375, 30.4406, 42.1454, 63.3714, 105.329, 192.182, 371.111", \
            "23.0694, 30.4821, 42.1804, 63.3917, 105.339, 192.182, 371.112", \
            "23.1422, 30.5549, 42.2395, 63.4333, 105.355, 192.19, 371.116", \
            "23.1741, 30.6083, 42.2839, 63.4656, 105.39, 192.216, 371.138" \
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
      capacitance : 0.458644;
      rise_capacitance : 0.458644;
      fall_capacitance : 0.456138;
    }
    pin (D) {
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_transition : 320;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.521123;
      rise_capacitance : 0.521123;
      fall_capacitance : 0.519283;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x5) {
          index_1 ("5, 40, 160, 320");
          index_2 ("5, 40, 80, 160, 320");
          values ( \
            "-4.8474, 2.81613, 8.72209, 17.7927, 31.3087", \
            "-13.7292, -6.3196, -0.262123, 9.09921, 22.9073", \
            "-32.4665, -23.9833, -17.7344, -8.38573, 5.24431", \
            "-48.4593, -39.7019, -33.046, -23.3433, -9.42" \
          );
        }
        fall_constraint (constraint_template_4x5) {
          index_1 ("5, 40, 160, 320");
          index_2 ("5, 40, 80, 160, 320");
          values ( \
            "14.4505, 26.1963, 37.8001, 55.3882, 81.4084", \
            "4.99344, 16.7287, 28.7589, 46.835, 73.223", \
            "-9.79095, 0.61656, 12.9435, 32.1556, 59.6849", \
            "-21.197, -11.4503, -0.331554, 18.751, 47.8654" \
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
            "13.943, 4.74944, -1.98557, -11.4817, -25.4207", \
            "23.6625, 14.2316, 7.68835, -1.96913, -16.2376", \
            "46.9907, 35.6653, 27.964, 17.8868, 3.46453", \
            "68.1895, 55.9153, 46.905, 35.4867, 20.2255" \
          );
        }
        fall_constraint (constraint_template_4x5) {
          index_1 ("5, 40, 160, 320");
          index_2 ("5, 40, 80, 160, 320");
          values ( \
            "2.95077, -9.64696, -22.4514, -42.1126, -70.5743", \
            "12.5488, 0.0325523, -12.4218, -31.7, -60.1465", \
            "39.4341, 25.9886, 12.8156, -7.38703, -37.9505", \
            "63.0902, 49.4088, 35.8444, 15.0442, -16.4867" \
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
