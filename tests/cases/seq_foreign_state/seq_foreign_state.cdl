.SUBCKT seq_foreign_state D CLK RN Q QN VDD VSS
*.PININFO D:I CLK:I RN:I Q:O QN:O VDD:B VSS:B
.ENDS
