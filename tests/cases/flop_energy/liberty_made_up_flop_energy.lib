library (made_up_flop_energy) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  power_lut_template (PASSIVE_POWER_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  power_lut_template (SWAPPED_POWER_7) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (SYNC2RN_X1) {
    pin (D) {
      direction : input;
      internal_power () {
        when : "!CLK&RN";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
        }
        fall_power (NO_SUCH_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
        }
      }
    }
    pin (CLK) {
      direction : input;
      internal_power () {
        when : "D&RN&Q";
        rise_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01, 0.12, 0.03, 0.04, 0.05, 0.06, 0.07");
        }
        fall_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01, -0.22, 0.03, 0.04, 0.05, 0.06, 0.07");
        }
      }
      internal_power () {
        when : "!D&RN&!Q";
        rise_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01, 0.0x2, 0.03, 0.04, 0.05, 0.06, 0.07");
        }
        fall_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01", "0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
        }
      }
    }
    pin (RN) {
      direction : input;
      internal_power () {
        when : "CLK&D&!Q";
        rise_power (SWAPPED_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01, 0.42, 0.03, 0.04, 0.05, 0.06, 0.07");
        }
      }
    }
  }
  cell (RSTSYNC_X1) {
    pin (CLK) {
      direction : input;
      internal_power () {
        when : "RN&Q";
        rise_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.0966005, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01, 0.32, 0.03, 0.04, 0.05, 0.06, 0.07");
        }
        fall_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01, 0.5, 0.03, 0.04, 0.05, 0.06, 0.07");
        }
      }
      internal_power () {
        when : "!RN&!Q";
        rise_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.096602, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01, 0.62, 0.03, 0.04, 0.05, 0.06, 0.07");
        }
      }
    }
    pin (RN) {
      direction : input;
      internal_power () {
        when : "!CLK&!Q";
        rise_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01, -0.72, 0.03, 0.04, 0.05, 0.06, 0.07");
        }
      }
    }
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7", \
            "1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6", \
            "2.1, 2.2, 2.3, 2.4, 2.5, 2.6, 2.7", \
            "3.1, 3.2, 3.3, 3.4, 3.5, 3.6, 3.7", \
            "4.1, 4.2, 4.3, 4.4, 4.5, 4.6, 4.7", \
            "5.1, 5.2, 5.3, 5.4, 5.5, 5.6, 5.7", \
            "6.1, 6.2, 6.3, 6.4, 6.5, 6.6, 6.7" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.023402, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7", \
            "1.0, 2.1, 1.2, 1.3, 1.4, 1.5, 1.6", \
            "2.1, 2.2, 2.3, 2.4, 2.5, 2.6, 2.7", \
            "3.1, 3.2, 3.3, 3.4, 3.5, 3.6, 3.7", \
            "4.1, 4.2, 4.3, 4.4, 4.5, 4.6, 4.7", \
            "5.1, 5.2, 5.3, 5.4, 5.5, 5.6, 5.7", \
            "6.1, 6.2, 6.3, 6.4, 6.5, 6.6, 6.7" \
          );
        }
      }
    }
  }
}
