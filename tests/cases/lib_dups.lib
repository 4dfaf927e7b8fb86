/* DELIBERATE TEST FAULT (lib_dups.lib): cell inv defined twice, pin A defined twice, a misspelt direction: each a warning, the first definition kept */
library (dups) {
  define(my_note, pin, string); // a user-defined attribute
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  default_operating_conditions : typ;
  operating_conditions (typ) {
    process : 1; voltage : 1.8; temperature : 25;
  }
  lu_table_template (d2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (inv) {
    area : 1.5e0;
    pin (A) {
      direction : input;
      capacitance : 2.5e-3;
      rise_capacitance : 0.0026;   /* inline comment */
      fall_capacitance : 2.4E-3;
      my_note : "an attribute ircap does not know";
    }
    pin (A) {
      direction : input;
      capacitance : 9.9;
    }
    pin (Y) {
      direction : ouptut;
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (d2x2) {
          index_1 ("10, 100");
          index_2 ("0.001, 0.01");
          values ("20, 45", \
                  "35, 60");
        }
        cell_fall (d2x2) {
          index_1 ("10, 100");
          index_2 ("0.001, 0.01");
          values ("15, 40", "30, 55");
        }
        rise_transition (d2x2) {
          index_1 ("10, 100");
          index_2 ("0.001, 0.01");
          values ("15, 40", "30, 55");
        }
        fall_transition (d2x2) {
          index_1 ("10, 100");
          index_2 ("0.001, 0.01");
          values ("15, 40", "30, 55");
        }
      }
    }
  }
  cell (inv) {
    area : 9.9;
    pin (A) {
      direction : input;
      capacitance : 2.5e-3;
      rise_capacitance : 0.0026;   /* inline comment */
      fall_capacitance : 2.4E-3;
      my_note : "an attribute ircap does not know";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (d2x2) {
          index_1 ("10, 100");
          index_2 ("0.001, 0.01");
          values ("20, 45", \
                  "35, 60");
        }
        cell_fall (d2x2) {
          index_1 ("10, 100");
          index_2 ("0.001, 0.01");
          values ("15, 40", "30, 55");
        }
        rise_transition (d2x2) {
          index_1 ("10, 100");
          index_2 ("0.001, 0.01");
          values ("15, 40", "30, 55");
        }
        fall_transition (d2x2) {
          index_1 ("10, 100");
          index_2 ("0.001, 0.01");
          values ("15, 40", "30, 55");
        }
      }
    }
  }
}
