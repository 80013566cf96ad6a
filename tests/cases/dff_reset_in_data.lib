/* Arc identities of dff_reset_in_data with two planted differences, for the comparison test:
   the clear arc of Q has the wrong sense, and the hold arc of D is missing. No table holds a value. */
library (dff_reset_in_data_arcs) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (dff_reset_in_data) {
    area : 0;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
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
      }
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : negative_unate;
      }
    }
  }
}
