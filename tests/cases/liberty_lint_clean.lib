/* pisublib test case: a small clean library for the lint rules; the tests garble one item at a time. */
library (case_lint) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  operating_conditions (case_op) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : case_op;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (constraint_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.5");
  }
  cell (case_nand2) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "1, 2, 3", \
            "4, 5, 6" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_fall (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
  cell (case_dff) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2) {
          values ("0.1, 0.2");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}
