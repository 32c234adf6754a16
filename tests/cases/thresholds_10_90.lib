/* test case written for tecapa: rising slew thresholds at 10 and 90 %, falling at 20 and 80 % */
library (case_thresholds_10_90) {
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
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 90;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.01, 0.02, 0.03", "0.04, 0.05, 0.06");
        }
      }
    }
  }
}
