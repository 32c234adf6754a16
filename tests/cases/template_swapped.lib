/* test case written for tecapa: a delay template indexed by load first and slew second */
library (case_template_swapped) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_3x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2");
  }
  lu_table_template (voltage_3x2) {
    variable_1 : input_voltage;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2");
  }
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_fall (delay_3x2) {
          index_1 ("0.001, 0.01, 0.1");
          index_2 ("0.02, 0.2");
          values ("0.01, 0.04", "0.02, 0.05", "0.03, 0.06");
        }
      }
    }
  }
  cell (sg13g2_nand2_2) {
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        cell_fall (voltage_3x2) {
          values ("0.01, 0.04", "0.02, 0.05", "0.03, 0.06");
        }
      }
    }
  }
}
