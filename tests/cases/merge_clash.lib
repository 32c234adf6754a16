/* a made-up cell for the test of the merge of libraries */
library (tecapa_merge_c_ff) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  operating_conditions (ff) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : ff;
  lu_table_template (tecapa_delay_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.5");
    index_2 ("0.001, 0.01");
  }
  cell (merge_c) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
