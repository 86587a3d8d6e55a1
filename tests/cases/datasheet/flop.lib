library (flop) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  nom_voltage : 1.2;
  cell (flop_1) {
    area : 50;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw) {
          index_1 ("0.01, 0.03");
          values ("0.080, 0.120");
        }
        fall_constraint (mpw) {
          index_1 ("0.01, 0.03");
          values ("0.060, 0.100");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (setup) {
          index_1 ("0.01, 0.03");
          index_2 ("0.01, 0.03");
          values ("0.040, 0.060", "0.050, 0.070");
        }
        fall_constraint (setup) {
          index_1 ("0.01, 0.03");
          index_2 ("0.01, 0.03");
          values ("0.020, 0.040", "0.030, 0.050");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.021");
          values ("0.10, 0.30", "0.20, 0.40");
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.021");
          values ("0.12, 0.32", "0.22, 0.42");
        }
      }
    }
  }
}
