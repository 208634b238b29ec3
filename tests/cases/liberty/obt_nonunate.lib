/* XOR2_X1 has no arc without when: the larger rise of A to Y is in its first group and the larger fall
   in its second, and the other way round for B to Y */
library (obt_nonunate) {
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
  cell (XOR2_X1) {
    area : 8.4672;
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
      capacitance : 0.0031;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0029;
    }
    pin (Y) {
      direction : output;
      function : "(A^B)";
      max_capacitance : 0.039;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0401, 0.0514, 0.0627, 0.074", \
            "0.0448, 0.0561, 0.0674, 0.0787", \
            "0.0495, 0.0608, 0.0721, 0.0834" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.05693, 0.06823, 0.07953, 0.09083", \
            "0.06163, 0.07293, 0.08423, 0.09553", \
            "0.06633, 0.07763, 0.08893, 0.10023" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0312, 0.0425, 0.0538, 0.0651", \
            "0.0359, 0.0472, 0.0585, 0.0698", \
            "0.0406, 0.0519, 0.0632, 0.0745" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.04536, 0.05666, 0.06796, 0.07926", \
            "0.05006, 0.06136, 0.07266, 0.08396", \
            "0.05476, 0.06606, 0.07736, 0.08866" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0358, 0.0471, 0.0584, 0.0697", \
            "0.0405, 0.0518, 0.0631, 0.0744", \
            "0.0452, 0.0565, 0.0678, 0.0791" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.05134, 0.06264, 0.07394, 0.08524", \
            "0.05604, 0.06734, 0.07864, 0.08994", \
            "0.06074, 0.07204, 0.08334, 0.09464" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0349, 0.0462, 0.0575, 0.0688", \
            "0.0396, 0.0509, 0.0622, 0.0735", \
            "0.0443, 0.0556, 0.0669, 0.0782" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.05017, 0.06147, 0.07277, 0.08407", \
            "0.05487, 0.06617, 0.07747, 0.08877", \
            "0.05957, 0.07087, 0.08217, 0.09347" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0338, 0.0451, 0.0564, 0.0677", \
            "0.0385, 0.0498, 0.0611, 0.0724", \
            "0.0432, 0.0545, 0.0658, 0.0771" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.04874, 0.06004, 0.07134, 0.08264", \
            "0.05344, 0.06474, 0.07604, 0.08734", \
            "0.05814, 0.06944, 0.08074, 0.09204" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0384, 0.0497, 0.061, 0.0723", \
            "0.0431, 0.0544, 0.0657, 0.077", \
            "0.0478, 0.0591, 0.0704, 0.0817" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.05472, 0.06602, 0.07732, 0.08862", \
            "0.05942, 0.07072, 0.08202, 0.09332", \
            "0.06412, 0.07542, 0.08672, 0.09802" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0377, 0.049, 0.0603, 0.0716", \
            "0.0424, 0.0537, 0.065, 0.0763", \
            "0.0471, 0.0584, 0.0697, 0.081" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.05381, 0.06511, 0.07641, 0.08771", \
            "0.05851, 0.06981, 0.08111, 0.09241", \
            "0.06321, 0.07451, 0.08581, 0.09711" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0306, 0.0419, 0.0532, 0.0645", \
            "0.0353, 0.0466, 0.0579, 0.0692", \
            "0.04, 0.0513, 0.0626, 0.0739" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.04458, 0.05588, 0.06718, 0.07848", \
            "0.04928, 0.06058, 0.07188, 0.08318", \
            "0.05398, 0.06528, 0.07658, 0.08788" \
          );
        }
      }
    }
  }
  cell (MUX2_X1) {
    area : 9.6768;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A0) {
      direction : input;
      capacitance : 0.0018;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0018;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0034;
    }
    pin (Y) {
      direction : output;
      function : "(!S&A0)|(S&A1)";
      max_capacitance : 0.039;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0484, 0.0597, 0.071, 0.0823", \
            "0.0531, 0.0644, 0.0757, 0.087", \
            "0.0578, 0.0691, 0.0804, 0.0917" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.06772, 0.07902, 0.09032, 0.10162", \
            "0.07242, 0.08372, 0.09502, 0.10632", \
            "0.07712, 0.08842, 0.09972, 0.11102" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0441, 0.0554, 0.0667, 0.078", \
            "0.0488, 0.0601, 0.0714, 0.0827", \
            "0.0535, 0.0648, 0.0761, 0.0874" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.06213, 0.07343, 0.08473, 0.09603", \
            "0.06683, 0.07813, 0.08943, 0.10073", \
            "0.07153, 0.08283, 0.09413, 0.10543" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0492, 0.0605, 0.0718, 0.0831", \
            "0.0539, 0.0652, 0.0765, 0.0878", \
            "0.0586, 0.0699, 0.0812, 0.0925" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.06876, 0.08006, 0.09136, 0.10266", \
            "0.07346, 0.08476, 0.09606, 0.10736", \
            "0.07816, 0.08946, 0.10076, 0.11206" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.045, 0.0563, 0.0676, 0.0789", \
            "0.0497, 0.061, 0.0723, 0.0836", \
            "0.0544, 0.0657, 0.077, 0.0883" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0633, 0.0746, 0.0859, 0.0972", \
            "0.068, 0.0793, 0.0906, 0.1019", \
            "0.0727, 0.084, 0.0953, 0.1066" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0541, 0.0654, 0.0767, 0.088", \
            "0.0588, 0.0701, 0.0814, 0.0927", \
            "0.0635, 0.0748, 0.0861, 0.0974" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.07513, 0.08643, 0.09773, 0.10903", \
            "0.07983, 0.09113, 0.10243, 0.11373", \
            "0.08453, 0.09583, 0.10713, 0.11843" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0528, 0.0641, 0.0754, 0.0867", \
            "0.0575, 0.0688, 0.0801, 0.0914", \
            "0.0622, 0.0735, 0.0848, 0.0961" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.07344, 0.08474, 0.09604, 0.10734", \
            "0.07814, 0.08944, 0.10074, 0.11204", \
            "0.08284, 0.09414, 0.10544, 0.11674" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0559, 0.0672, 0.0785, 0.0898", \
            "0.0606, 0.0719, 0.0832, 0.0945", \
            "0.0653, 0.0766, 0.0879, 0.0992" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.07747, 0.08877, 0.10007, 0.11137", \
            "0.08217, 0.09347, 0.10477, 0.11607", \
            "0.08687, 0.09817, 0.10947, 0.12077" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0515, 0.0628, 0.0741, 0.0854", \
            "0.0562, 0.0675, 0.0788, 0.0901", \
            "0.0609, 0.0722, 0.0835, 0.0948" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.07175, 0.08305, 0.09435, 0.10565", \
            "0.07645, 0.08775, 0.09905, 0.11035", \
            "0.08115, 0.09245, 0.10375, 0.11505" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0571, 0.0684, 0.0797, 0.091", \
            "0.0618, 0.0731, 0.0844, 0.0957", \
            "0.0665, 0.0778, 0.0891, 0.1004" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.07903, 0.09033, 0.10163, 0.11293", \
            "0.08373, 0.09503, 0.10633, 0.11763", \
            "0.08843, 0.09973, 0.11103, 0.12233" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0542, 0.0655, 0.0768, 0.0881", \
            "0.0589, 0.0702, 0.0815, 0.0928", \
            "0.0636, 0.0749, 0.0862, 0.0975" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.07526, 0.08656, 0.09786, 0.10916", \
            "0.07996, 0.09126, 0.10256, 0.11386", \
            "0.08466, 0.09596, 0.10726, 0.11856" \
          );
        }
      }
    }
  }
}
