module block_spares (clk, rn, din, dout);
  input clk;
  input rn;
  input din;
  output dout;

  wire dclk;
  wire [1:0] chain_q;
  wire first_y;
  wire second_y;
  wire tie_hi;
  wire tie_lo;

  STA_X_X_IN1_X2 dclk_inverter (.A(clk), .Y(dclk));
  STA_X_X_DFR_X1 chain_0 (.D(din), .CLK(clk), .RN(rn), .Q(chain_q[0]), .QN());
  STA_X_X_DFR_X1 chain_1 (.D(chain_q[0]), .CLK(clk), .RN(rn), .Q(chain_q[1]), .QN());
  DOM_N_F_AN2_X1 first_0 (.A(chain_q[0]), .B(chain_q[1]), .CLK(dclk), .Y(first_y));
  DOM_N_F_AN2_X1 second_0 (.A(first_y), .B(first_y), .CLK(dclk), .Y(second_y));
  STA_X_X_DFR_X1 capture_0 (.D(second_y), .CLK(clk), .RN(rn), .Q(dout), .QN());
  STA_X_X_TIE_X1 tie_0 (.HI(tie_hi), .LO(tie_lo));
  STA_X_X_DFR_X1 spare_flop (.D(tie_lo), .CLK(tie_lo), .RN(tie_hi), .Q(), .QN());
  DOM_N_F_AN2_X1 spare_domino (.A(tie_lo), .B(tie_lo), .CLK(tie_lo), .Y());
endmodule
