/* Made-up cells and numbers for the tests of char/verilog.py */
library (verilog_edge_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 2");
    index_2 ("0.001, 0.03, 0.3");
  }
  lu_table_template (DELAY_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5, 2");
    index_2 ("0.001, 0.01, 0.1, 0.3");
  }
  cell (BUF_X1) {
    area : 5;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (DELAY_3x3) {
          values ("0.05, 0.09, 0.6", "0.07, 0.111, 0.62", "0.2, 0.25, 0.8");
        }
        cell_fall (DELAY_3x3) {
          values ("0.04, 0.08, 0.5", "0.06, 0.099, 0.52", "0.18, 0.22, 0.7");
        }
      }
    }
  }
  cell (INV_EVEN) {
    area : 3;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (DELAY_4x4) {
          values ("0.03, 0.05, 0.2, 0.6", "0.04, 0.06, 0.21, 0.61", \
                  "0.08, 0.1, 0.25, 0.65", "0.2, 0.22, 0.37, 0.77");
        }
        cell_fall (DELAY_4x4) {
          values ("0.02, 0.04, 0.15, 0.4", "0.03, 0.05, 0.16, 0.41", \
                  "0.07, 0.09, 0.2, 0.45", "0.18, 0.2, 0.31, 0.56");
        }
      }
    }
  }
  cell (INV_SHORT_INDEX) {
    area : 3;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "A'";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (DELAY_3x3) {
          index_1 ("0.02, 2");
          values ("0.03, 0.05, 0.2", "0.04, 0.06, 0.21", "0.08, 0.1, 0.25");
        }
        cell_fall (DELAY_3x3) {
          values ("0.02, 0.04, 0.15", "0.03, 0.05, 0.16", "0.07, 0.09, 0.2");
        }
      }
    }
  }
  cell (DFF_SKETCH) {
    area : 20;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
