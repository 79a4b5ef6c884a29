.SUBCKT seq_falling_clock D CLK RN Q QN VDD VSS
*.PININFO D:I CLK:I RN:I Q:O QN:O VDD:B VSS:B
.ENDS
