library (garbled) {
  cell (probe) {
    area : 1;
  }
