.SUBCKT TAP_GOOD VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
