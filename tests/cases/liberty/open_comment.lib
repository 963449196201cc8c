library (garbled) {
  /* a comment
     left open
  cell (probe) {
    area : 1;
  }
}
