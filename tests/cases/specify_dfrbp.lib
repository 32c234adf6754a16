/* test case for the specify check: sg13g2_dfrbp_1 with 3 x 3 tables on the first three slews
   and loads of the kit's index. Each entry 0.KIJ names its table K (1 cell_rise and 2 cell_fall
   of the clock on Q, 3 and 4 cell_fall of clear on Q with CLK at 0 and 1, 5 to 8 the same on Q_N
   with cell_rise of preset), its slew index I and its load index J, counted from 1 */
library (specify_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  cell (sg13g2_dfrbp_1) {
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
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (t) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.111, 0.112, 0.113", "0.121, 0.122, 0.123", "0.131, 0.132, 0.133");
        }
        cell_fall (t) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.211, 0.212, 0.213", "0.221, 0.222, 0.223", "0.231, 0.232, 0.233");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "!CLK";
        sdf_cond : "CLK == 1'b0";
        cell_fall (t) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.311, 0.312, 0.313", "0.321, 0.322, 0.323", "0.331, 0.332, 0.333");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_fall (t) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.411, 0.412, 0.413", "0.421, 0.422, 0.423", "0.431, 0.432, 0.433");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (t) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.511, 0.512, 0.513", "0.521, 0.522, 0.523", "0.531, 0.532, 0.533");
        }
        cell_fall (t) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.611, 0.612, 0.613", "0.621, 0.622, 0.623", "0.631, 0.632, 0.633");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "!CLK";
        sdf_cond : "CLK == 1'b0";
        cell_rise (t) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.711, 0.712, 0.713", "0.721, 0.722, 0.723", "0.731, 0.732, 0.733");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_rise (t) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.811, 0.812, 0.813", "0.821, 0.822, 0.823", "0.831, 0.832, 0.833");
        }
      }
    }
  }
}
