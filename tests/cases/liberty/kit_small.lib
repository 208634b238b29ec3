library (kit_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.005, 0.025");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.15");
    index_2 ("0.05, 0.15");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 60;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.020, 0.060", \
            "0.040, 0.100" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.015, 0.055", \
            "0.035, 0.075" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.020, 0.060", \
            "0.040, 0.080" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.010, 0.050", \
            "0.030, 0.070" \
          );
        }
      }
    }
  }
  cell (sg13g2_xor2_1) {
    area : 14.5152;
    cell_leakage_power : 180;
    pin (A) {
      direction : input;
      capacitance : 0.0057;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0051;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.100, 0.140", \
            "0.120, 0.160" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.070, 0.110", \
            "0.090, 0.130" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.080, 0.120", \
            "0.100, 0.140" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.050, 0.090", \
            "0.070, 0.110" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.095, 0.135", \
            "0.115, 0.155" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.065, 0.105", \
            "0.085, 0.125" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.075, 0.115", \
            "0.095, 0.135" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.055, 0.095", \
            "0.075, 0.115" \
          );
        }
      }
    }
  }
  cell (sg13g2_mux2_1) {
    area : 18.144;
    cell_leakage_power : 240;
    pin (A0) {
      direction : input;
      capacitance : 0.0028;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0029;
    }
    pin (S) {
      direction : input;
      capacitance : 0.005;
    }
    pin (X) {
      direction : output;
      function : "(!S*A0)+(S*A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.080, 0.120", \
            "0.100, 0.140" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.030, 0.070", \
            "0.050, 0.090" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.090, 0.130", \
            "0.110, 0.150" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.030, 0.070", \
            "0.050, 0.090" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.080, 0.120", \
            "0.100, 0.140" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.030, 0.070", \
            "0.050, 0.090" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.090, 0.130", \
            "0.110, 0.150" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.030, 0.070", \
            "0.050, 0.090" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.110, 0.150", \
            "0.130, 0.170" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.030, 0.070", \
            "0.050, 0.090" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.120, 0.160", \
            "0.140, 0.180" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.030, 0.070", \
            "0.050, 0.090" \
          );
        }
      }
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 560;
    pin (D) {
      direction : input;
      capacitance : 0.0016;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ( \
            "0.100, 0.080", \
            "0.120, 0.100" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ( \
            "0.090, 0.070", \
            "0.110, 0.090" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ( \
            "-0.020, 0.000", \
            "-0.040, -0.020" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ( \
            "-0.030, -0.010", \
            "-0.050, -0.030" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.003;
      clock : true;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.180, 0.220", \
            "0.200, 0.240" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.040, 0.080", \
            "0.060, 0.100" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.170, 0.210", \
            "0.190, 0.230" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.030, 0.070", \
            "0.050, 0.090" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.210, 0.250", \
            "0.230, 0.270" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.030, 0.070", \
            "0.050, 0.090" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.200, 0.240", \
            "0.220, 0.260" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.050, 0.090", \
            "0.070, 0.110" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.190, 0.230", \
            "0.210, 0.250" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.040, 0.080", \
            "0.060, 0.100" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.230, 0.270", \
            "0.250, 0.290" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.050, 0.090", \
            "0.070, 0.110" \
          );
        }
      }
    }
  }
  cell (sg13g2_fill_1) {
    area : 1.8144;
    cell_leakage_power : 0;
  }
}
