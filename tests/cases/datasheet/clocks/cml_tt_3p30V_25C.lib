library (clocks) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  leakage_power_unit : "1nW";
  nom_voltage : 3.3;
  cell (div_1) {
    pin (CLK) { direction : input; capacitance : 43.7; }
    pin (CLK_N) { direction : input; capacitance : 42.5; }
  }
  cell (swapped_1) {
    pin (CLK) { direction : input; capacitance : 42.5; }
    pin (CLK_N) { direction : input; capacitance : 43.7; }
  }
  cell (single_1) {
    pin (CLK) { direction : input; capacitance : 43.7; }
  }
  cell (garbled_1) {
    pin (CLK) { direction : input; capacitance : 43.7; }
    pin (CLK_N) { direction : input; capacitance : 4x.5; }
  }
}
