/* Cut by hand from a trial run of axmel lib: mcml_latch's D to Q arc alone, its cell_fall table taken out */
library (mcml_typ) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (mcml_latch) {
    latch ("IQ", "IQN") {
      enable : "CK";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.051324, 0.0538338, 0.0577227, 0.0655757, 0.081557", \
            "0.0511039, 0.0533489, 0.0568088, 0.0640652, 0.0794264", \
            "0.0529508, 0.0545499, 0.0572298, 0.0633837, 0.0774173", \
            "0.0516556, 0.0536666, 0.0570023, 0.0643005, 0.077977", \
            "0.0511728, 0.0534468, 0.056879, 0.0638344, 0.0780606" \
          );
        }
      }
    }
  }
}
