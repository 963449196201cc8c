library (garbled) {
  cell (probe) {
    area : 1
    cell_footprint : "probe";
  }
}
