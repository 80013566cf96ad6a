/* Written by the project for the COND tests of tests/test_paths.py. A flip-flop whose clear arcs are split
   by when CLK and !CLK, with setup and hold of D when !SE and setup of SE when D and SI differ, each
   timing group with the sdf_cond of ifsense/liberty/cell.py */
library (ifsense_sdf_cond) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions (nominal) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : nominal;

  cell (sdf_cond_flop) {
    area : 1;
    ff (IQ, IQN) {
      next_state : "D&!SE | SI&SE";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE";
        sdf_cond : "SE == 1'b0";
        rise_constraint (scalar) {
          values ("0.05");
        }
        fall_constraint (scalar) {
          values ("0.07");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SE";
        sdf_cond : "SE == 1'b0";
        rise_constraint (scalar) {
          values ("0.02");
        }
        fall_constraint (scalar) {
          values ("0.03");
        }
      }
    }
    pin (SE) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "D&!SI | !D&SI";
        sdf_cond : "D == 1'b1 && SI == 1'b0 || D == 1'b0 && SI == 1'b1";
        rise_constraint (scalar) {
          values ("0.06");
        }
        fall_constraint (scalar) {
          values ("0.06");
        }
      }
    }
    pin (SI) {
      direction : input;
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) {
          values ("0.15");
        }
        rise_transition (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0.13");
        }
        fall_transition (scalar) {
          values ("0.04");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_fall (scalar) {
          values ("0.11");
        }
        fall_transition (scalar) {
          values ("0.04");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK";
        sdf_cond : "CLK == 1'b0";
        cell_fall (scalar) {
          values ("0.12");
        }
        fall_transition (scalar) {
          values ("0.04");
        }
      }
    }
  }
}
