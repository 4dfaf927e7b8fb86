/* DELIBERATE TEST FAULT: a small library with a CCS vector without its values (an error)
   (output_current_rise) in the library's units (ps, uA, pf), read into SI. */
library (ccs_vectors) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  lu_table_template (d1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("20");
    index_2 ("0.01");
  }
  output_current_template (oc3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
  cell (buf) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (d1) { values ("30"); }
        cell_fall (d1) { values ("30"); }
        rise_transition (d1) { values ("40"); }
        fall_transition (d1) { values ("40"); }
        output_current_rise () {
          vector (oc3) {
            reference_time : 5;
            index_1 ("20");
            index_2 ("0.01");
            index_3 ("10, 20, 40");

          }
        }
      }
    }
  }
}
