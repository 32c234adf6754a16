/* written by hand for tests/seqdirect.test: times in ps, loads in fF, every table's corners unequal */
library (seqdirect_units) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.20;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("20, 100, 400");
    index_2 ("1, 10, 100");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("20, 100, 400");
          index_2 ("1, 10, 100");
          values ( \
            "100, 150, 600", \
            "130, 190, 650", \
            "220, 300, 800" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("20, 100, 400");
          index_2 ("1, 10, 100");
          values ( \
            "90, 140, 520", \
            "120, 170, 560", \
            "200, 260, 700" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("20, 100, 400");
          index_2 ("1, 10, 100");
          values ( \
            "20, 50, 400", \
            "21, 52, 405", \
            "25, 57, 410" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("20, 100, 400");
          index_2 ("1, 10, 100");
          values ( \
            "16, 40, 300", \
            "17, 42, 303", \
            "19, 45, 309" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "!CLK";
        sdf_cond : "CLK == 1'b0";
        cell_fall (delay_3x3) {
          index_1 ("20, 100, 400");
          index_2 ("1, 10, 100");
          values ( \
            "240, 290, 660", \
            "280, 330, 700", \
            "380, 430, 810" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("20, 100, 400");
          index_2 ("1, 10, 100");
          values ( \
            "15, 40, 301", \
            "16, 41, 302", \
            "17, 43, 306" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_fall (delay_3x3) {
          index_1 ("20, 100, 400");
          index_2 ("1, 10, 100");
          values ( \
            "250, 300, 670", \
            "290, 340, 710", \
            "390, 440, 820" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("20, 100, 400");
          index_2 ("1, 10, 100");
          values ( \
            "15.5, 40.5, 301.5", \
            "16.5, 41.5, 302.5", \
            "17.5, 43.5, 306.5" \
          );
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
        cell_rise (delay_3x3) {
          index_1 ("20, 100, 400");
          index_2 ("1, 10, 100");
          values ( \
            "110, 160, 610", \
            "140, 200, 660", \
            "230, 310, 810" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("20, 100, 400");
          index_2 ("1, 10, 100");
          values ( \
            "95, 145, 525", \
            "125, 175, 565", \
            "205, 265, 705" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("20, 100, 400");
          index_2 ("1, 10, 100");
          values ( \
            "22, 51, 401", \
            "23, 53, 406", \
            "26, 58, 411" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("20, 100, 400");
          index_2 ("1, 10, 100");
          values ( \
            "17, 41, 301", \
            "18, 43, 304", \
            "20, 46, 310" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "!CLK";
        sdf_cond : "CLK == 1'b0";
        cell_rise (delay_3x3) {
          index_1 ("20, 100, 400");
          index_2 ("1, 10, 100");
          values ( \
            "260, 320, 760", \
            "300, 360, 800", \
            "400, 460, 910" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("20, 100, 400");
          index_2 ("1, 10, 100");
          values ( \
            "21, 52, 402", \
            "22, 53, 404", \
            "24, 56, 409" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_rise (delay_3x3) {
          index_1 ("20, 100, 400");
          index_2 ("1, 10, 100");
          values ( \
            "270, 330, 770", \
            "310, 370, 810", \
            "410, 470, 920" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("20, 100, 400");
          index_2 ("1, 10, 100");
          values ( \
            "21.5, 52.5, 402.5", \
            "22.5, 53.5, 404.5", \
            "24.5, 56.5, 409.5" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 3;
    }
    pin (D) {
      direction : input;
      capacitance : 1.5;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 2;
    }
  }
}
