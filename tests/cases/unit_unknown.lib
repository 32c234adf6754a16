/* test case written for tecapa: a time unit that Liberty does not know */
library (case_unit_unknown) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1us";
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
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : "input";
      capacitance : 3.1;
      rise_capacitance : 3.2;
      fall_capacitance : 3.0;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("20, 200");
          index_2 ("1, 10, 100");
          values ("10, 20, 30", "40, 50, 60");
        }
      }
    }
  }
}
