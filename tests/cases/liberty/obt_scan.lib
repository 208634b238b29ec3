library (obt_scan) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039, 0.0648");
  }
  lu_table_template (constraint_3x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.0186, 0.0966, 0.174, 0.3294");
  }
  lu_table_template (mpw_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.0966, 0.174");
  }
  power_lut_template (power_3x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039, 0.0648");
  }
  cell (SDFFR_X1) {
    area : 84.672;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(D&!SE)|(SI&SE)";
      clear : "!RN";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0016;
      timing () {
        related_pin : "CLK";
        sdf_cond : "SE == 1'b0";
        when : "!SE";
        timing_type : setup_rising;
        rise_constraint (constraint_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "0.0352, 0.0465, 0.0578, 0.0691", \
            "0.0399, 0.0512, 0.0625, 0.0738", \
            "0.0446, 0.0559, 0.0672, 0.0785" \
          );
        }
        fall_constraint (constraint_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "0.0473, 0.0586, 0.0699, 0.0812", \
            "0.052, 0.0633, 0.0746, 0.0859", \
            "0.0567, 0.068, 0.0793, 0.0906" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "SE == 1'b0";
        when : "!SE";
        timing_type : hold_rising;
        rise_constraint (constraint_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "-0.0283, -0.017, -0.0057, 0.0056", \
            "-0.0236, -0.0123, -0.001, 0.0103", \
            "-0.0189, -0.0076, 0.0037, 0.015" \
          );
        }
        fall_constraint (constraint_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "-0.0368, -0.0255, -0.0142, -0.0029", \
            "-0.0321, -0.0208, -0.0095, 0.0018", \
            "-0.0274, -0.0161, -0.0048, 0.0065" \
          );
        }
      }
    }
    pin (SI) {
      direction : input;
      capacitance : 0.0016;
      timing () {
        related_pin : "CLK";
        sdf_cond : "SE == 1'b1";
        when : "SE";
        timing_type : setup_rising;
        rise_constraint (constraint_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "0.0402, 0.0515, 0.0628, 0.0741", \
            "0.0449, 0.0562, 0.0675, 0.0788", \
            "0.0496, 0.0609, 0.0722, 0.0835" \
          );
        }
        fall_constraint (constraint_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "0.0523, 0.0636, 0.0749, 0.0862", \
            "0.057, 0.0683, 0.0796, 0.0909", \
            "0.0617, 0.073, 0.0843, 0.0956" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "SE == 1'b1";
        when : "SE";
        timing_type : hold_rising;
        rise_constraint (constraint_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "-0.0233, -0.012, -0.0007, 0.0106", \
            "-0.0186, -0.0073, 0.004, 0.0153", \
            "-0.0139, -0.0026, 0.0087, 0.02" \
          );
        }
        fall_constraint (constraint_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "-0.0318, -0.0205, -0.0092, 0.0021", \
            "-0.0271, -0.0158, -0.0045, 0.0068", \
            "-0.0224, -0.0111, 0.0002, 0.0115" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      capacitance : 0.0016;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "0.0652, 0.0765, 0.0878, 0.0991", \
            "0.0699, 0.0812, 0.0925, 0.1038", \
            "0.0746, 0.0859, 0.0972, 0.1085" \
          );
        }
        fall_constraint (constraint_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "0.0773, 0.0886, 0.0999, 0.1112", \
            "0.082, 0.0933, 0.1046, 0.1159", \
            "0.0867, 0.098, 0.1093, 0.1206" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "0.0017, 0.013, 0.0243, 0.0356", \
            "0.0064, 0.0177, 0.029, 0.0403", \
            "0.0111, 0.0224, 0.0337, 0.045" \
          );
        }
        fall_constraint (constraint_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "-0.0068, 0.0045, 0.0158, 0.0271", \
            "-0.0021, 0.0092, 0.0205, 0.0318", \
            "0.0026, 0.0139, 0.0252, 0.0365" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0025;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_3) {
          index_1 ("0.0186, 0.0966, 0.174");
          values ("0.065, 0.0711, 0.0772");
        }
        fall_constraint (mpw_3) {
          index_1 ("0.0186, 0.0966, 0.174");
          values ("0.0627, 0.0688, 0.0749");
        }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0019;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "0.0217, 0.033, 0.0443, 0.0556", \
            "0.0264, 0.0377, 0.049, 0.0603", \
            "0.0311, 0.0424, 0.0537, 0.065" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "-0.0019, 0.0094, 0.0207, 0.032", \
            "0.0028, 0.0141, 0.0254, 0.0367", \
            "0.0075, 0.0188, 0.0301, 0.0414" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (mpw_3) {
          index_1 ("0.0186, 0.0966, 0.174");
          values ("0.0761, 0.0822, 0.0883");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.039;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.1074, 0.1187, 0.13, 0.1413", \
            "0.1121, 0.1234, 0.1347, 0.146", \
            "0.1168, 0.1281, 0.1394, 0.1507" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.045, 0.0563, 0.0676, 0.0789", \
            "0.0497, 0.061, 0.0723, 0.0836", \
            "0.0544, 0.0657, 0.077, 0.0883" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.1027, 0.114, 0.1253, 0.1366", \
            "0.1074, 0.1187, 0.13, 0.1413", \
            "0.1121, 0.1234, 0.1347, 0.146" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.036, 0.0473, 0.0586, 0.0699", \
            "0.0407, 0.052, 0.0633, 0.0746", \
            "0.0454, 0.0567, 0.068, 0.0793" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0745, 0.0858, 0.0971, 0.1084", \
            "0.0792, 0.0905, 0.1018, 0.1131", \
            "0.0839, 0.0952, 0.1065, 0.1178" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.033, 0.0443, 0.0556, 0.0669", \
            "0.0377, 0.049, 0.0603, 0.0716", \
            "0.0424, 0.0537, 0.065, 0.0763" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.039;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.1242, 0.1355, 0.1468, 0.1581", \
            "0.1289, 0.1402, 0.1515, 0.1628", \
            "0.1336, 0.1449, 0.1562, 0.1675" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.047, 0.0583, 0.0696, 0.0809", \
            "0.0517, 0.063, 0.0743, 0.0856", \
            "0.0564, 0.0677, 0.079, 0.0903" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.1151, 0.1264, 0.1377, 0.149", \
            "0.1198, 0.1311, 0.1424, 0.1537", \
            "0.1245, 0.1358, 0.1471, 0.1584" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.038, 0.0493, 0.0606, 0.0719", \
            "0.0427, 0.054, 0.0653, 0.0766", \
            "0.0474, 0.0587, 0.07, 0.0813" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0906, 0.1019, 0.1132, 0.1245", \
            "0.0953, 0.1066, 0.1179, 0.1292", \
            "0.1, 0.1113, 0.1226, 0.1339" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.042, 0.0533, 0.0646, 0.0759", \
            "0.0467, 0.058, 0.0693, 0.0806", \
            "0.0514, 0.0627, 0.074, 0.0853" \
          );
        }
      }
    }
  }
  cell (TAP) {
    area : 2.4192;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
}
