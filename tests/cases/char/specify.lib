/* liberty written for the specify tests */
library (specify_cases) {
  time_unit : "1ps";
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("5, 10");
  }
  cell (buffer_2) {
    pin (A) { direction : input; capacitance : 4; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("5, 10");
          index_2 ("5, 10");
          values ("1.0, 2.0", \
                  "3.0, 4.0");
        }
        cell_fall (delay) {
          index_1 ("5, 10");
          index_2 ("5, 10");
          values ("5.0, 6.0", "7.0, 8.0");
        }
      }
    }
  }
  cell (store_2) {
    latch (IQ, IQN) { enable : "EN"; data_in : "D"; }
    pin (EN) { direction : input; clock : true; capacitance : 20; }
    pin (D) {
      direction : input;
      capacitance : 10;
      timing () {
        related_pin : "EN";
        timing_type : setup_falling;
        rise_constraint (constraint) { index_1 ("20"); index_2 ("20"); values ("2.5"); }
        fall_constraint (constraint) { index_1 ("20"); index_2 ("20"); values ("3.5"); }
      }
      timing () {
        related_pin : "EN";
        timing_type : hold_falling;
        rise_constraint (constraint) { index_1 ("20"); index_2 ("20"); values ("-0.5"); }
        fall_constraint (constraint) { index_1 ("20"); index_2 ("20"); values ("-1.5"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "EN";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay) { index_1 ("5, 10"); index_2 ("5, 10"); values ("11, 12", "13, 14"); }
        cell_fall (delay) { index_1 ("5, 10"); index_2 ("5, 10"); values ("15, 16", "17, 18"); }
      }
    }
  }
}
