library (garbled) {
  time_unit : "1ns";
  cell (probe) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
