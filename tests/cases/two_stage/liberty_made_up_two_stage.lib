library (made_up_two_stage) {
  time_unit : "1ns";
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (SWAPPED_4x4) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (MPW_CONSTRAINT_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (SYNC2RN_X1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.1, 0.2, 0.3, 0.4", \
            "1.1, 1.2, 1.3, 1.4", \
            "2.1, 2.2, 2.3, 2.4", \
            "3.1, 3.2, 3.3, 3.4" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
            "-0.1, -0.2, -0.3, -0.4", \
            "-1.1, -1.2, -1.3, -1.4", \
            "-2.1, -2.2, -2.3, -2.4", \
            "-3.1, -3.2, -3.3, -3.4" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (SWAPPED_4x4) {
          values ( \
            "0.1, 0.2, 0.3, 0.4", \
            "1.1, 1.2, 1.3, 1.4", \
            "2.1, 2.2, 2.3, 2.4", \
            "3.1, 3.2, 3.3, 3.4" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.21, 0.22, 0.23, 0.24");
        }
        fall_constraint (MPW_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.31, 0.32, 0.33");
        }
      }
    }
    pin (RN) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.5163605, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.1, 0.2, 0.3, 0.4", \
            "1.1, 1.2, 1.3, 1.4", \
            "2.1, 2.2, 2.3, 2.4", \
            "3.1, 3.2, 3.3, 3.4" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.516362, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.1, 0.2, 0.3, 0.4", \
            "1.1, 1.2, 1.3, 1.4", \
            "2.1, 2.2, 2.3, 2.4", \
            "3.1, 3.2, 3.3, 3.4" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (MPW_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.41, 0.4x2, 0.43, 0.44");
        }
      }
    }
  }
}
