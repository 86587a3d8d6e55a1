library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  nom_voltage : 1.2;
  cell (other_1) {
    area : 1;
  }
  cell (small_1) {
    area : 7.5;
    cell_leakage_power : 2000;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.021");
          values ("0.10, 0.30", "0.20, 0.40");
        }
      }
    }
  }
}
