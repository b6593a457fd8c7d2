/* Liberty with a letter O in a table value */
library (verilog_garbled) {
  time_unit : "1ns";
  cell (dh_case_nand2_1) {
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0412, 0.0835, 0.1127", \
            "0.0654, 0.1O81, 0.1373", \
            "0.0863, 0.1296, 0.1592" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0388, 0.0741, 0.0987", \
            "0.0617, 0.0972, 0.1219", \
            "0.0809, 0.1168, 0.1414" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0437, 0.0862, 0.1151", \
            "0.0679, 0.1104, 0.1398", \
            "0.0886, 0.1323, 0.1617" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0359, 0.0712, 0.0958", \
            "0.0592, 0.0946, 0.1193", \
            "0.0784, 0.1141, 0.1389" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
}
