.SUBCKT PHY_X_X_FILL_X8 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
