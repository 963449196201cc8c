library (garbled) {
  cell (probe) {
    area : 1;
  cell (second) {
    area : 2;
  }
}
