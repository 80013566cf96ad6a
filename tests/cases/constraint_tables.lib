library (ifsense_constraint_tables) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.5");
    index_2 ("0.02, 0.8");
  }
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.1");
  }
  cell (constraint_cell) {
    area : 10;
    ff (IQ, IQN) {
      next_state : "(D * !SE) + (SI * SE)";
      clocked_on : "CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("0.11, 0.12", "0.13, 0.14");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("0.21, 0.22", "0.23, 0.24");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE & SI";
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.5, 1.25");
          index_2 ("0.02, 0.8");
          values ("0.31, 0.32", "0.33, 0.34", "0.35, 0.36");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("-0.11, -0.12", "-0.13, -0.14");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("-0.21, -0.22", "-0.23, -0.24");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("-0.41, -0.42", "-0.43, -0.44");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("-0.51, -0.52", "-0.53, -0.54");
        }
      }
    }
    pin (SE) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("0.11, abc", "0.13, 0.14");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("0.21, nan", "0.23, 0.24");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("-0.11, -0.12", "-0.13, -0.14", "-0.15, -0.16");
        }
        fall_constraint (CONSTRAINT_2x2) {
        }
      }
    }
    pin (SI) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (NO_SUCH_TEMPLATE) {
          values ("0.11, 0.12", "0.13, 0.14");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("0.21, 0.22, 0.25", "0.23, 0.24, 0.26");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (DELAY_2x2) {
          values ("0.05, 0.06", "0.07, 0.08");
        }
      }
    }
  }
}
