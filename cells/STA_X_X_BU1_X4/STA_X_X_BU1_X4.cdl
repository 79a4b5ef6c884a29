.SUBCKT STA_X_X_BU1_X4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 mid A VSS VSS sg13_lv_nmos m=1 w=0.9u l=0.13u ng=1
MP0 mid A VDD VDD sg13_lv_pmos m=1 w=2.8u l=0.17u ng=2
MN1 Y mid VSS VSS sg13_lv_nmos m=1 w=3.2u l=0.13u ng=4
MP1 Y mid VDD VDD sg13_lv_pmos m=1 w=6.64u l=0.17u ng=4
.ENDS
