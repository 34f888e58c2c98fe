/* Cut by hand from a trial run of axmel lib: mcml_latch's D to Q arc, with the colon of timing_type lost */
library (mcml_typ) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (mcml_latch) {
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type combinational;
      }
    }
  }
}
