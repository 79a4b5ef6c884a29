* Kit cells of the leakage tests, ports only
.SUBCKT case_dfsr Q Q_N CLK D RESET_B SET_B VDD VSS
*.PININFO CLK:I D:I RESET_B:I SET_B:I Q:O Q_N:O VDD:B VSS:B
.ENDS
.SUBCKT case_dfr_bare Q Q_N CLK D RESET_B VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
.ENDS
.SUBCKT case_not_in_liberty A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
