library (jedom_garbled) {
  time_unit : "1ns";
  cell (STA_X_X_IN1_X2) {
    area : 8.8704;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.03");
