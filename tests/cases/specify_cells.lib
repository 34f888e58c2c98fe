/* Cut by hand from a trial run of axmel lib: mcml_typ.lib with mcml_latch and mcml_msff only, their delays
   and constraints kept and their power, transitions and ground pins left out */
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
  cell (mcml_msff) {
    area : 290.304;
    ff ("IQ", "IQN") {
      clocked_on : "CK";
      next_state : "D";
    }
    latch ("IM", "IMN") {
      enable : "!CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0121133;
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.02, 0.08");
          values ( \
            "0.0205078, 0.0280078", \
            "0.0292578, 0.0323828" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.02, 0.08");
          values ( \
            "0.0213867, 0.0282617", \
            "0.0301367, 0.0326367" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.02, 0.08");
          values ( \
            "0.109277, 0.0967773", \
            "0.118652, 0.107402" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.02, 0.08");
          values ( \
            "0.108398, 0.0965234", \
            "0.118398, 0.106523" \
          );
        }
      }
    }
    pin (DB) {
      direction : input;
      capacitance : 0.0121035;
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.0271303;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_1) {
          index_1 ("0.05");
          values ( \
            "0.0840918" \
          );
        }
        fall_constraint (pulse_1) {
          index_1 ("0.05");
          values ( \
            "0.131895" \
          );
        }
      }
    }
    pin (CKB) {
      direction : input;
      capacitance : 0.0284322;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.024;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.063368, 0.0666957, 0.0715559, 0.0809877, 0.0990451", \
            "0.0627026, 0.0659315, 0.0706786, 0.0799194, 0.0977043", \
            "0.0630394, 0.066064, 0.0705062, 0.0793343, 0.096558", \
            "0.0642872, 0.067219, 0.0714443, 0.079814, 0.0963783", \
            "0.0633242, 0.0661876, 0.0704861, 0.0790507, 0.0960263" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.0967602, 0.0996072, 0.103799, 0.111859, 0.127532", \
            "0.0949412, 0.0977574, 0.101886, 0.109918, 0.125603", \
            "0.0926794, 0.0954222, 0.0994613, 0.107408, 0.123076", \
            "0.0905904, 0.0932605, 0.0972123, 0.105006, 0.120601", \
            "0.0899208, 0.0928324, 0.0970937, 0.105376, 0.121238" \
          );
        }
      }
    }
    pin (QB) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.024;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.0645946, 0.0678532, 0.0726252, 0.0819926, 0.0999434", \
            "0.0639299, 0.0670767, 0.0717616, 0.0809321, 0.0985895", \
            "0.0642982, 0.0672547, 0.0716635, 0.0803398, 0.0974965", \
            "0.0656885, 0.0684939, 0.0726202, 0.0808567, 0.097297", \
            "0.0644691, 0.0672962, 0.071545, 0.080044, 0.0969319" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.0973175, 0.100174, 0.104339, 0.112377, 0.127991", \
            "0.095503, 0.0983259, 0.102458, 0.110445, 0.126051", \
            "0.0932494, 0.0960034, 0.0999985, 0.107913, 0.123535", \
            "0.0911893, 0.0938458, 0.0977721, 0.10555, 0.12106", \
            "0.0904164, 0.0933155, 0.0975608, 0.105823, 0.121662" \
          );
        }
      }
    }
    pin (M) {
      direction : output;
      function : "IM";
      max_capacitance : 0.024;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.0620827, 0.0647292, 0.0686938, 0.0767202, 0.0928869", \
            "0.0610192, 0.0634544, 0.0671721, 0.0748115, 0.0905206", \
            "0.0612508, 0.063267, 0.0664794, 0.0732797, 0.087957", \
            "0.062703, 0.0650068, 0.0683466, 0.0746109, 0.0879124", \
            "0.0616982, 0.0639632, 0.067394, 0.0743541, 0.0886323" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.0548509, 0.0577417, 0.0620718, 0.0706161, 0.087537", \
            "0.0500113, 0.0528572, 0.0571976, 0.0657543, 0.082875", \
            "0.0465663, 0.0489387, 0.0525529, 0.0602248, 0.0763929", \
            "0.0541696, 0.0561265, 0.0589726, 0.0644526, 0.0754522", \
            "0.0645102, 0.0669655, 0.0705567, 0.0774799, 0.0905323" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.0754809, 0.0783181, 0.0826515, 0.0912822, 0.108448", \
            "0.0747327, 0.0774627, 0.0816409, 0.0900774, 0.107016", \
            "0.0750078, 0.0775236, 0.0813947, 0.0893746, 0.105755", \
            "0.0770865, 0.0792994, 0.0827788, 0.0901301, 0.105641", \
            "0.0755916, 0.0781242, 0.0820056, 0.0899321, 0.106129" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.10389, 0.106968, 0.111477, 0.120235, 0.137271", \
            "0.101507, 0.10456, 0.109132, 0.117975, 0.135124", \
            "0.0980527, 0.101171, 0.105767, 0.114787, 0.132191", \
            "0.0943768, 0.0975281, 0.102133, 0.111213, 0.128875", \
            "0.0966125, 0.0996424, 0.104083, 0.112682, 0.129194" \
          );
        }
      }
    }
    pin (MB) {
      direction : output;
      function : "IMN";
      max_capacitance : 0.024;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.0632277, 0.0658861, 0.069852, 0.077892, 0.0940648", \
            "0.0620876, 0.064558, 0.0683077, 0.0759464, 0.0916792", \
            "0.0621628, 0.0642478, 0.0674724, 0.0743612, 0.0890753", \
            "0.0639773, 0.0662924, 0.0694266, 0.0756547, 0.0889825", \
            "0.0628131, 0.0650773, 0.0685165, 0.0754961, 0.0898607" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.0559182, 0.058764, 0.0630381, 0.0715337, 0.0883617", \
            "0.0509878, 0.0538327, 0.0581523, 0.0666824, 0.0837009", \
            "0.0473409, 0.0497597, 0.0533859, 0.061095, 0.0772384", \
            "0.0548584, 0.0567976, 0.0596151, 0.0650446, 0.0760385", \
            "0.0654307, 0.0678569, 0.0714068, 0.0782481, 0.0911717" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.0772262, 0.0800296, 0.0842694, 0.0928295, 0.109881", \
            "0.0764856, 0.079161, 0.083293, 0.0916156, 0.108459", \
            "0.0767384, 0.0791973, 0.0830234, 0.0908985, 0.107184", \
            "0.0787947, 0.0809648, 0.0843935, 0.0916628, 0.107085", \
            "0.0772756, 0.0797832, 0.0836234, 0.0914874, 0.10761" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.003, 0.006, 0.012, 0.024");
          values ( \
            "0.104745, 0.107797, 0.112308, 0.121044, 0.138006", \
            "0.102339, 0.105451, 0.109972, 0.118786, 0.135868", \
            "0.0989164, 0.10202, 0.106635, 0.115578, 0.132945", \
            "0.0952624, 0.0983768, 0.102994, 0.112018, 0.129627", \
            "0.0974205, 0.100439, 0.104855, 0.113428, 0.129892" \
          );
        }
      }
    }
  }
}
