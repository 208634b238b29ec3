library (obt_small) {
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
  cell (INV_X1) {
    area : 3.6288;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.039;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.015246, 0.026546, 0.037846, 0.049146", \
            "0.019946, 0.031246, 0.042546, 0.053846", \
            "0.024646, 0.035946, 0.047246, 0.058546" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.02462, 0.03592, 0.04722, 0.05852", \
            "0.02932, 0.04062, 0.05192, 0.06322", \
            "0.03402, 0.04532, 0.05662, 0.06792" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0097, 0.021, 0.0323, 0.0436", \
            "0.0144, 0.0257, 0.037, 0.0483", \
            "0.0191, 0.0304, 0.0417, 0.053" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.01741, 0.02871, 0.04001, 0.05131", \
            "0.02211, 0.03341, 0.04471, 0.05601", \
            "0.02681, 0.03811, 0.04941, 0.06071" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0006, 0.0008, 0.001, 0.0012", \
            "0.0007, 0.0009, 0.0011, 0.0013", \
            "0.0008, 0.001, 0.0012, 0.0014" \
          );
        }
        fall_power (power_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0008, 0.001, 0.0012, 0.0014", \
            "0.0009, 0.0011, 0.0013, 0.0015", \
            "0.001, 0.0012, 0.0014, 0.0016" \
          );
        }
      }
    }
  }
  cell (DFFR_X1) {
    area : 29.0304;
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
      next_state : "D";
      clear : "!RN";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0016;
      timing () {
        related_pin : "CLK";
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
