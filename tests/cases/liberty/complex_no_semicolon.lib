library (garbled) {
  capacitive_load_unit (1, pf)
  cell (probe) {
    area : 1;
  }
}
