library (jedom_ragged) {
  cell (STA_X_X_IN1_X2) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.03");
          index_2 ("0.0005, 0.004");
          values ("0.014, 0.019", "0.021");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.03");
          index_2 ("0.0005, 0.004");
          values ("0.012, 0.017", "0.020, 0.026");
        }
      }
    }
  }
}
