/* Buffer with made-up tables for the SDF test */
library (ifsense_sdf_buffer) {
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
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2");
    index_2 ("0.01, 0.03, 0.06");
  }

  cell (sdf_buffer_cell) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.13, 0.21, 0.33", \
                  "0.16, 0.24, 0.36", \
                  "0.22, 0.30, 0.42");
        }
        rise_transition (delay_3x3) {
          values ("0.04, 0.09, 0.16", \
                  "0.05, 0.10, 0.17", \
                  "0.07, 0.12, 0.19");
        }
        cell_fall (delay_3x3) {
          values ("0.09, 0.15, 0.24", \
                  "0.11, 0.17, 0.26", \
                  "0.15, 0.21, 0.30");
        }
        fall_transition (delay_3x3) {
          values ("0.03, 0.07, 0.12", \
                  "0.04, 0.08, 0.13", \
                  "0.06, 0.10, 0.15");
        }
      }
    }
  }
}
