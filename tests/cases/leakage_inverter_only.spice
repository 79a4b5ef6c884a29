* STA_X_X_IN1_X2 without its kit neighbour
.subckt STA_X_X_IN1_X2 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=3.12u l=0.17u ng=2
X1 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
.ends STA_X_X_IN1_X2
