/* test case for the specify check: sg13g2_nand2_2 with 3 x 3 tables on the
   first three slews and loads of the kit's index. Each entry 0.KIJ names its table K (1 cell_rise
   and 2 cell_fall of A, 3 and 4 of B), its slew index I and its load index J, counted from 1 */
library (specify_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  cell (sg13g2_nand2_2) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (t) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0468, 0.078");
          values ("0.111, 0.112, 0.113", "0.121, 0.122, 0.123", "0.131, 0.132, 0.133");
        }
        cell_fall (t) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0468, 0.078");
          values ("0.211, 0.212, 0.213", "0.221, 0.222, 0.223", "0.231, 0.232, 0.233");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (t) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0468, 0.078");
          values ("0.311, 0.312, 0.313", "0.321, 0.322, 0.323", "0.331, 0.332, 0.333");
        }
        cell_fall (t) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0468, 0.078");
          values ("0.411, 0.412, 0.413", "0.421, 0.422, 0.423", "0.431, 0.432, 0.433");
        }
      }
    }
  }
}
