library (clock_to_q_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.1");
    index_2 ("0.001, 0.009, 0.017");
  }
  cell (sg13g2_dfrbpq_2) {
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.06, 0.1");
          index_2 ("0.001, 0.009, 0.017");
          values ( \
            "0.9, 0.9, 0.9", \
            "0.9, 0.9, 0.9", \
            "0.9, 0.9, 0.9" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.06, 0.1");
          index_2 ("0.001, 0.009, 0.017");
          values ( \
            "0.9, 0.9, 0.9", \
            "0.9, 0.9, 0.9", \
            "0.9, 0.9, 0.9" \
          );
        }
      }
    }
  }
  cell (sg13g2_dfrbpq_1) {
    pin (D) {
      direction : "input";
    }
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.06, 0.1");
          index_2 ("0.001, 0.009, 0.017");
          values ( \
            "0.8, 0.8, 0.8", \
            "0.8, 0.8, 0.8", \
            "0.8, 0.8, 0.8" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.06, 0.1");
          index_2 ("0.001, 0.009, 0.017");
          values ( \
            "0.1, 0.2, 0.3", \
            "0.3, 0.5, 0.7", \
            "0.5, 0.8, 1.1" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.06, 0.1");
          index_2 ("0.001, 0.009, 0.017");
          values ( \
            "0.2, 0.3, 0.4", \
            "0.4, 0.4, 0.4", \
            "0.6, 0.5, 0.4" \
          );
        }
      }
    }
  }
}
