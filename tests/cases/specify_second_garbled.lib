/* Written for tests/test_specify.py: mcml_latch as in specify_cells.lib, trimmed from a trial run of axmel lib,
   then an mcml_latch_split whose D to Q cell_fall table lost one value of its third row */
library (mcml_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
    index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.08");
    index_2 ("0.02, 0.08");
  }
  lu_table_template (pulse_1) {
    variable_1 : related_pin_transition;
    index_1 ("0.05");
  }
  cell (mcml_latch) {
    area : 145.152;
    latch ("IQ", "IQN") {
      enable : "CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0121086;
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.02, 0.08");
          values ( \
            "0.00820313, 0.0107031", \
            "0.0119531, 0.0325781" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.02, 0.08");
          values ( \
            "0.00820313, 0.0113281", \
            "0.0125781, 0.0332031" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.02, 0.08");
          values ( \
            "0.0416016, 0.0503516", \
            "0.0678516, 0.0547266" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.02, 0.08");
          values ( \
            "0.0416016, 0.0497266", \
            "0.0678516, 0.0541016" \
          );
        }
      }
    }
    pin (DB) {
      direction : input;
      capacitance : 0.0120513;
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.0136964;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_1) {
          index_1 ("0.05");
          values ( \
            "0.0884375" \
          );
        }
      }
    }
    pin (CKB) {
      direction : input;
      capacitance : 0.0130283;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.024;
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
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.0433676, 0.0463098, 0.0506265, 0.0592011, 0.076051", \
            "0.0391347, 0.0420039, 0.0462467, 0.0547385, 0.071606", \
            "0.038527, 0.0406171, 0.0439606, 0.0509102, 0.0661525", \
            "0.0466247, 0.0487863, 0.0518819, 0.0576965, 0.0684361", \
            "0.0547904, 0.057429, 0.0612789, 0.0686306, 0.0822657" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.0637835, 0.066604, 0.0709002, 0.0795427, 0.0967904", \
            "0.0632032, 0.0658578, 0.0699968, 0.0784406, 0.0954063", \
            "0.0634115, 0.0658323, 0.069655, 0.0776413, 0.0941142", \
            "0.0631727, 0.0657472, 0.0695512, 0.0773988, 0.0934853", \
            "0.0593601, 0.0622104, 0.066503, 0.0751008, 0.0921868" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.0858428, 0.0889596, 0.0934868, 0.10219, 0.119061", \
            "0.0835818, 0.0867277, 0.0912411, 0.100052, 0.117049", \
            "0.0804493, 0.0836114, 0.0882231, 0.0971398, 0.114333", \
            "0.078774, 0.0817471, 0.0861627, 0.0947818, 0.111807", \
            "0.0815456, 0.0846594, 0.0891878, 0.0978965, 0.114368" \
          );
        }
      }
    }
    pin (QB) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.024;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.0520094, 0.0545424, 0.0584115, 0.0662493, 0.0821966", \
            "0.0517743, 0.053989, 0.0574532, 0.0647446, 0.0800664", \
            "0.0535338, 0.0551514, 0.0578475, 0.0640061, 0.07802", \
            "0.0524679, 0.0544758, 0.0577512, 0.0650181, 0.0785293", \
            "0.0517245, 0.0540002, 0.0574345, 0.0643963, 0.0786744" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.0439256, 0.0468815, 0.0511668, 0.0596185, 0.0763881", \
            "0.0396586, 0.0425394, 0.0467709, 0.0551612, 0.0719656", \
            "0.0388853, 0.0409762, 0.0442949, 0.0513454, 0.0665217", \
            "0.0469659, 0.0491145, 0.0521978, 0.0579889, 0.0686747", \
            "0.0552367, 0.05786, 0.0616877, 0.0689947, 0.0825511" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.0654657, 0.0682435, 0.0724709, 0.0810331, 0.0981742", \
            "0.0648698, 0.0675224, 0.071566, 0.07991, 0.096816", \
            "0.0651363, 0.0675001, 0.0712656, 0.0791445, 0.095508", \
            "0.0651333, 0.0675561, 0.0712245, 0.0789501, 0.0948994", \
            "0.0610174, 0.0638361, 0.0680883, 0.0766191, 0.0936224" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.0858088, 0.0888992, 0.093386, 0.102085, 0.118876", \
            "0.0835557, 0.0866406, 0.0911974, 0.099932, 0.116868", \
            "0.0804252, 0.0835764, 0.0881714, 0.09703, 0.114172", \
            "0.0787807, 0.0817762, 0.0861391, 0.0947674, 0.111687", \
            "0.0815178, 0.0846243, 0.0891505, 0.0978304, 0.114256" \
          );
        }
      }
    }
  }
  cell (mcml_latch_split) {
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
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.0433676, 0.0463098, 0.0506265, 0.0592011, 0.076051", \
            "0.0391347, 0.0420039, 0.0462467, 0.0547385, 0.071606", \
            "0.038527, 0.0406171, 0.0439606, 0.0509102", \
            "0.0466247, 0.0487863, 0.0518819, 0.0576965, 0.0684361", \
            "0.0547904, 0.057429, 0.0612789, 0.0686306, 0.0822657" \
          );
        }
      }
    }
  }
}
