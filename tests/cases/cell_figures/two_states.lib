library (made_up) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174");
    index_2 ("0.001, 0.039");
  }
  cell (MADE_UP_XOR) {
    area : 10.0;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("FIRST_RISE, FIRST_RISE", "FIRST_RISE, FIRST_RISE"); }
        cell_fall (delay_2x2) { values ("0.1, 0.1", "0.1, 0.1"); }
      }
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("SECOND_RISE, SECOND_RISE", "SECOND_RISE, SECOND_RISE"); }
        cell_fall (delay_2x2) { values ("0.1, 0.1", "0.1, 0.1"); }
      }
    }
  }
}
