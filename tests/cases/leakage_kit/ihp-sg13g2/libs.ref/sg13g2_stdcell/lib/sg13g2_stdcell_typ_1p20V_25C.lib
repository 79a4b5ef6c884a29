/* Kit cells of the leakage tests, pins and ff groups only */
library (case_kit) {
  cell (case_dfsr) {
    ff (IQ,IQN) {
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : L;
      clear_preset_var2 : H;
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
  }
  cell (case_dfr_bare) {
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
    }
  }
}
