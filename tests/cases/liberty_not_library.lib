/* Written for tests/test_liberty.py: a cell group at the top, where the library group belongs */
cell (mcml_latch) {
  area : 145.152;
  pin (D) {
    direction : input;
    capacitance : 0.0121086;
  }
}
