/* test case written for tecapa: sg13g2_nand2_2 garbled into a NOR, the others as in the kit's spelling */
library (case_functions) {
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
  cell (sg13g2_nand2_2) {
    pin (Y) {
      direction : "output";
      function : "!(A+B)";
    }
  }
  cell (sg13g2_mux2_1) {
    pin (X) {
      direction : "output";
      function : "(!S*A0)+(S*A1)";
    }
  }
  cell (sg13g2_ebufn_2) {
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "!TE_B";
    }
  }
  cell (sg13g2_xor2_1) {
    pin (X) {
      direction : "output";
      function : "(A^C)";
    }
  }
}
