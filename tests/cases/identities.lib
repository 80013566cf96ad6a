/* Cells for the Liberty reader tests */

library (ifsense_identities) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;

  cell (ident_dfrs) {
    area : 40.0;
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clear_preset_var1 : L;
      clear_preset_var2 : "H";
      clocked_on : "CLK";
      next_state : "D";
      preset : "!SET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "RESET_B";
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
      }
      timing () {
        related_pin : "RESET_B SET_B";
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
      }
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
      }
    }
    pin (SET_B) {
      direction : input;
    }
  }

  cell (ident_dlhr) {
    area : 27.0;
    latch (IQ,IQN) {
      clear : "!RESET_B";
      data_in : "D";
      enable : "GATE";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
      }
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
  }

  cell (ident_lgcp) {
    area : 30.0;
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    statetable ("CLK GATE SCE", "int_GATE") {
      table : "L L L : - : L,\
               L L H : - : H,\
               L H L : - : H,\
               L H H : - : H,\
               H - - : - : N";
    }
    pin (int_GATE) {
      direction : "internal";
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : "output";
      state_function : "CLK * int_GATE";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
      }
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : "input";
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
      }
    }
    pin (SCE) {
      clock_gate_test_pin : "true";
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!GATE";
      }
    }
  }
}
