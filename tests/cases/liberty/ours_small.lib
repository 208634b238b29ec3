library (ours_small) {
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
  cell (INV_X1) {
    area : 2.4192;
    cell_leakage_power : 50;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.030, 0.070", \
            "0.050, 0.110" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.020, 0.060", \
            "0.040, 0.080" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.025, 0.065", \
            "0.045, 0.085" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.015, 0.055", \
            "0.035, 0.075" \
          );
        }
      }
    }
  }
  cell (XOR2_X1) {
    area : 6.7738;
    cell_leakage_power : 120;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0042;
    }
    pin (Y) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.060, 0.100", \
            "0.080, 0.140" \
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
            "0.050, 0.090", \
            "0.070, 0.110" \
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
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.070, 0.110", \
            "0.090, 0.150" \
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
            "0.060, 0.100", \
            "0.080, 0.120" \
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
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.065, 0.105", \
            "0.085, 0.125" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.035, 0.075", \
            "0.055, 0.095" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.055, 0.095", \
            "0.075, 0.115" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.035, 0.075", \
            "0.055, 0.095" \
          );
        }
      }
    }
  }
  cell (MUX2_X1) {
    area : 8.7091;
    leakage_power () {
      when : "!S&!A0&!A1";
      value : 100;
    }
    leakage_power () {
      when : "S&A0&A1";
      value : 300;
    }
    pin (A0) {
      direction : input;
      capacitance : 0.0022;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0022;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0035;
    }
    pin (Y) {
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
            "0.070, 0.110", \
            "0.090, 0.130" \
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
            "0.075, 0.115", \
            "0.095, 0.135" \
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
            "0.070, 0.110", \
            "0.090, 0.130" \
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
            "0.075, 0.115", \
            "0.095, 0.135" \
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
            "0.090, 0.130", \
            "0.110, 0.150" \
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
            "0.095, 0.135", \
            "0.115, 0.155" \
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
  cell (DFFR_X1) {
    area : 29.0304;
    cell_leakage_power : 400;
    pin (D) {
      direction : input;
      capacitance : 0.007;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ( \
            "0.060, 0.040", \
            "0.080, 0.060" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ( \
            "0.070, 0.050", \
            "0.090, 0.070" \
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
            "-0.010, 0.010", \
            "-0.030, -0.010" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ( \
            "0.005, 0.025", \
            "-0.015, 0.005" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.003;
      clock : true;
    }
    pin (RN) {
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
            "0.200, 0.240", \
            "0.220, 0.260" \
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
            "0.190, 0.230", \
            "0.210, 0.250" \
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
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.230, 0.270", \
            "0.250, 0.290" \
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
    pin (QN) {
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
            "0.220, 0.260", \
            "0.240, 0.280" \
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
            "0.210, 0.250", \
            "0.230, 0.270" \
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
        related_pin : "RN";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.250, 0.290", \
            "0.270, 0.310" \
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
  cell (TAP) {
    area : 2.4192;
    pg_pin (VDD) {
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
    }
  }
}
