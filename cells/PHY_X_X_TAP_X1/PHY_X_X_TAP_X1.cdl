.SUBCKT PHY_X_X_TAP_X1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
