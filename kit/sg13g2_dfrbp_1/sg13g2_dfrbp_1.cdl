.SUBCKT sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
*.PININFO Q:O Q_N:O CLK:I D:I RESET_B:I VDD:B VSS:B
.ENDS
